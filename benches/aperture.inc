* Stated aperture delay
* The input is taken this long after the falling clock edge at the clk pin that ends tracking. It is a
* datasheet figure, typical from the sampling_ramp bench at tt, and it changes only with the datasheet.
.param aperture_delay=1.25n
