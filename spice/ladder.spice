* Reference ladder

.subckt ladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss

* Segments
* Each segment is eight 800 ohm strips in parallel, which gives 100 ohm at 0.18% sigma(R)/R. The low
* segment resistance keeps the taps stiff against the arrays' charge when they leave their taps.
xr1a vrefn tap1 vss rppd w=2u l=5.9u
xr1b vrefn tap1 vss rppd w=2u l=5.9u
xr1c vrefn tap1 vss rppd w=2u l=5.9u
xr1d vrefn tap1 vss rppd w=2u l=5.9u
xr1e vrefn tap1 vss rppd w=2u l=5.9u
xr1f vrefn tap1 vss rppd w=2u l=5.9u
xr1g vrefn tap1 vss rppd w=2u l=5.9u
xr1h vrefn tap1 vss rppd w=2u l=5.9u

xr2a tap1 tap2 vss rppd w=2u l=5.9u
xr2b tap1 tap2 vss rppd w=2u l=5.9u
xr2c tap1 tap2 vss rppd w=2u l=5.9u
xr2d tap1 tap2 vss rppd w=2u l=5.9u
xr2e tap1 tap2 vss rppd w=2u l=5.9u
xr2f tap1 tap2 vss rppd w=2u l=5.9u
xr2g tap1 tap2 vss rppd w=2u l=5.9u
xr2h tap1 tap2 vss rppd w=2u l=5.9u

xr3a tap2 tap3 vss rppd w=2u l=5.9u
xr3b tap2 tap3 vss rppd w=2u l=5.9u
xr3c tap2 tap3 vss rppd w=2u l=5.9u
xr3d tap2 tap3 vss rppd w=2u l=5.9u
xr3e tap2 tap3 vss rppd w=2u l=5.9u
xr3f tap2 tap3 vss rppd w=2u l=5.9u
xr3g tap2 tap3 vss rppd w=2u l=5.9u
xr3h tap2 tap3 vss rppd w=2u l=5.9u

xr4a tap3 tap4 vss rppd w=2u l=5.9u
xr4b tap3 tap4 vss rppd w=2u l=5.9u
xr4c tap3 tap4 vss rppd w=2u l=5.9u
xr4d tap3 tap4 vss rppd w=2u l=5.9u
xr4e tap3 tap4 vss rppd w=2u l=5.9u
xr4f tap3 tap4 vss rppd w=2u l=5.9u
xr4g tap3 tap4 vss rppd w=2u l=5.9u
xr4h tap3 tap4 vss rppd w=2u l=5.9u

xr5a tap4 tap5 vss rppd w=2u l=5.9u
xr5b tap4 tap5 vss rppd w=2u l=5.9u
xr5c tap4 tap5 vss rppd w=2u l=5.9u
xr5d tap4 tap5 vss rppd w=2u l=5.9u
xr5e tap4 tap5 vss rppd w=2u l=5.9u
xr5f tap4 tap5 vss rppd w=2u l=5.9u
xr5g tap4 tap5 vss rppd w=2u l=5.9u
xr5h tap4 tap5 vss rppd w=2u l=5.9u

xr6a tap5 tap6 vss rppd w=2u l=5.9u
xr6b tap5 tap6 vss rppd w=2u l=5.9u
xr6c tap5 tap6 vss rppd w=2u l=5.9u
xr6d tap5 tap6 vss rppd w=2u l=5.9u
xr6e tap5 tap6 vss rppd w=2u l=5.9u
xr6f tap5 tap6 vss rppd w=2u l=5.9u
xr6g tap5 tap6 vss rppd w=2u l=5.9u
xr6h tap5 tap6 vss rppd w=2u l=5.9u

xr7a tap6 tap7 vss rppd w=2u l=5.9u
xr7b tap6 tap7 vss rppd w=2u l=5.9u
xr7c tap6 tap7 vss rppd w=2u l=5.9u
xr7d tap6 tap7 vss rppd w=2u l=5.9u
xr7e tap6 tap7 vss rppd w=2u l=5.9u
xr7f tap6 tap7 vss rppd w=2u l=5.9u
xr7g tap6 tap7 vss rppd w=2u l=5.9u
xr7h tap6 tap7 vss rppd w=2u l=5.9u

xr8a tap7 vrefp vss rppd w=2u l=5.9u
xr8b tap7 vrefp vss rppd w=2u l=5.9u
xr8c tap7 vrefp vss rppd w=2u l=5.9u
xr8d tap7 vrefp vss rppd w=2u l=5.9u
xr8e tap7 vrefp vss rppd w=2u l=5.9u
xr8f tap7 vrefp vss rppd w=2u l=5.9u
xr8g tap7 vrefp vss rppd w=2u l=5.9u
xr8h tap7 vrefp vss rppd w=2u l=5.9u

* End dummies
* Both ends of each dummy sit on the same reference, so no current flows in it.
xdummy_low_a vrefn vrefn vss rppd w=2u l=5.9u
xdummy_low_b vrefn vrefn vss rppd w=2u l=5.9u
xdummy_low_c vrefn vrefn vss rppd w=2u l=5.9u
xdummy_low_d vrefn vrefn vss rppd w=2u l=5.9u
xdummy_low_e vrefn vrefn vss rppd w=2u l=5.9u
xdummy_low_f vrefn vrefn vss rppd w=2u l=5.9u
xdummy_low_g vrefn vrefn vss rppd w=2u l=5.9u
xdummy_low_h vrefn vrefn vss rppd w=2u l=5.9u

xdummy_high_a vrefp vrefp vss rppd w=2u l=5.9u
xdummy_high_b vrefp vrefp vss rppd w=2u l=5.9u
xdummy_high_c vrefp vrefp vss rppd w=2u l=5.9u
xdummy_high_d vrefp vrefp vss rppd w=2u l=5.9u
xdummy_high_e vrefp vrefp vss rppd w=2u l=5.9u
xdummy_high_f vrefp vrefp vss rppd w=2u l=5.9u
xdummy_high_g vrefp vrefp vss rppd w=2u l=5.9u
xdummy_high_h vrefp vrefp vss rppd w=2u l=5.9u

.ends ladder
