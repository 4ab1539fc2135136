* Reference ladder

.subckt ladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss

* Segments
* Each segment is four 800 ohm strips in parallel, which gives 200 ohm at 0.25% sigma(R)/R.
xr1a vrefn tap1 vss rppd w=2u l=5.9u
xr1b vrefn tap1 vss rppd w=2u l=5.9u
xr1c vrefn tap1 vss rppd w=2u l=5.9u
xr1d vrefn tap1 vss rppd w=2u l=5.9u

xr2a tap1 tap2 vss rppd w=2u l=5.9u
xr2b tap1 tap2 vss rppd w=2u l=5.9u
xr2c tap1 tap2 vss rppd w=2u l=5.9u
xr2d tap1 tap2 vss rppd w=2u l=5.9u

xr3a tap2 tap3 vss rppd w=2u l=5.9u
xr3b tap2 tap3 vss rppd w=2u l=5.9u
xr3c tap2 tap3 vss rppd w=2u l=5.9u
xr3d tap2 tap3 vss rppd w=2u l=5.9u

xr4a tap3 tap4 vss rppd w=2u l=5.9u
xr4b tap3 tap4 vss rppd w=2u l=5.9u
xr4c tap3 tap4 vss rppd w=2u l=5.9u
xr4d tap3 tap4 vss rppd w=2u l=5.9u

xr5a tap4 tap5 vss rppd w=2u l=5.9u
xr5b tap4 tap5 vss rppd w=2u l=5.9u
xr5c tap4 tap5 vss rppd w=2u l=5.9u
xr5d tap4 tap5 vss rppd w=2u l=5.9u

xr6a tap5 tap6 vss rppd w=2u l=5.9u
xr6b tap5 tap6 vss rppd w=2u l=5.9u
xr6c tap5 tap6 vss rppd w=2u l=5.9u
xr6d tap5 tap6 vss rppd w=2u l=5.9u

xr7a tap6 tap7 vss rppd w=2u l=5.9u
xr7b tap6 tap7 vss rppd w=2u l=5.9u
xr7c tap6 tap7 vss rppd w=2u l=5.9u
xr7d tap6 tap7 vss rppd w=2u l=5.9u

xr8a tap7 vrefp vss rppd w=2u l=5.9u
xr8b tap7 vrefp vss rppd w=2u l=5.9u
xr8c tap7 vrefp vss rppd w=2u l=5.9u
xr8d tap7 vrefp vss rppd w=2u l=5.9u

* End dummies
* Both ends of each dummy sit on the same reference, so no current flows in it.
xdummy_low_a vrefn vrefn vss rppd w=2u l=5.9u
xdummy_low_b vrefn vrefn vss rppd w=2u l=5.9u
xdummy_low_c vrefn vrefn vss rppd w=2u l=5.9u
xdummy_low_d vrefn vrefn vss rppd w=2u l=5.9u

xdummy_high_a vrefp vrefp vss rppd w=2u l=5.9u
xdummy_high_b vrefp vrefp vss rppd w=2u l=5.9u
xdummy_high_c vrefp vrefp vss rppd w=2u l=5.9u
xdummy_high_d vrefp vrefp vss rppd w=2u l=5.9u

.ends ladder
