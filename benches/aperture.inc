* Stated aperture delay
* The input is taken this long after the falling clock edge at the clk pin that ends tracking. It is a
* datasheet figure, the mean of the sampling_ramp bench at tt (1.2175 ns on the extracted slice of
* this delivery, signoff sim), and it changes only with the datasheet.
.param aperture_delay=1.22n
