Design notes
============

Each failure met while the converter was built is kept here with its cause and its fix. Figures
name the bench, corner and view that gave them. Up to the first delivery every view is the
schematic; from the second delivery on, every bench that holds a comparator slice simulates the
drawn slice extracted (capacitance only) and the other blocks from their schematics.

Comparator slice
----------------

Systematic offset from the SR hold
   The offset bench at tt gave +1.12 mV with no mismatch, and 30 seeds had a mean of +1.8 mV.
   The NAND hold gates loaded the two latch outputs unequally, and the difference depended on the
   stored state. Each latch output now drives an equal inverter and the hold is a NOR pair behind
   them. The offset bench then gave +2.4 uV and, after later changes, -9.8 uV (offset, tt).

Tail mirror ratio off by a quarter
   A tail of one 8 um device against the 2 um bias reference carried 50 uA instead of 40 uA at tt,
   and the injection sources were off the other way. Narrow devices in this kit have a different
   threshold, so a width ratio is no current ratio. The tail is now five fingers and each
   injection source two fingers of the reference device itself.

Tail out of saturation at ss_cold
   The first sizes left 0.07 V across the tail at ss_cold (1.08 V, -40 C) in autozero, because
   the input common mode equals the output common mode, which sits a load VGS below vdd. Wider,
   longer loads (4 um by 0.5 um at about 0.6 uA a square) raised it to 0.19 V with a 10 uA
   reference, and the bias gives only 6 uA there, which helps. The output common mode is then
   0.9 V at ff_hot, at the top of its window. This is a hand run of one stage, not yet a bench.

Stage gain below the budget
   With the first sizes the loop bench gave A1 = 4.6 and A2 = 4.2, and the offset bench
   alpha = 0.70 and beta2 = 0.76 (both tt). The product, 8.5 from the array input to the latch,
   is about half of the budget's 15. The pair's output conductance (33 uS against a 60 uS load)
   costs a fifth of each stage's gain, and the gate of the 8 um first-stage pair, with its Miller
   part, takes alpha below 0.73. The faster first stage below lowered A1 to 3.7 and the smaller
   coupling capacitor lowered beta2 to 0.59, so the product is now 6.1 (offset, tt). This is the
   main reason the offset row is missed.

Input taken 1.4 ns before the az2 edge
   The sine bench at tt gave a worst error of 2 LSB (sine, tt, schematic, gear and trapezoidal
   alike). Fitting a delay to its 64 conversions put the effective sampling instant 1.4 ns before
   the measured az2 edge. Between the az1 and az2 edges, stage 1 must carry each input change
   through its output pole, loaded by the 50 fF coupling capacitors, and stage 2's autozero loop
   must store it through its long, narrow feedback switches. Both were slow. Stage 1 now runs at
   three times stage 2's current, the coupling capacitors are 25 fF and stage 2's feedback
   switches are 1 um by 0.13 um. A ramp of 13.7 mV/ns on one slice (a hand run with ideal
   phases, bisection of the ramp's crossing time at tt) then gives a lag of 0.66 ns, against
   1.35 ns before. Narrower stage 2 switches (0.3/0.5 um and 0.5/0.25 um) left the loop bench
   below 60 degrees at ss_cold with the smaller coupling capacitor. The wider switch leaks more
   into stage 2's floating input at ff_hot, which the held-charge case has yet to check.

Preset decode
   The first slice decoded the preset with an AND gate for each bit and polarity, 42 transistors
   a slice, which made the converter's run 20% slower. The preset is static, so each group now
   reaches vr1 or vr2 through a static select, twice as wide as its fine switch because the two
   are in series. The slice keeps its preset pins and decodes them itself.

Reference, mux and bias
-----------------------

Mid-range mux gates at ss_cold
   A 10/20 um gate measured 16 kohm at 0.6 V at ss_cold, where both devices sit at threshold and
   the NMOS also has body effect. Each gate is now sized for the tap that it passes, and the PMOS
   wells of taps 3 to 8 are tied to their own tap (2.9 kohm for the same gate). A well junction is
   forward biased by at most 0.31 V there, which passes negligible current.

Slew of large vr steps
   vr1n falling to tap 1 took 6.7 ns at ss_cold, limited by the NMOS saturation current at a
   fixed gate drive. Taps 0 to 2 have wider NMOS and taps 6 to 8 wider PMOS, and the select
   inverters are stronger (vrsettle, ss_cold: 3.2 ns for the step from code 0 to 7).

String-limited settling
   Mid-range code steps settle in up to 4.8 ns at ss_cold in hand runs, against 2.8 ns with ideal
   taps, because the 200 ohm string carries the charge of all four buses. Wider switches made it
   slower. It still fits in the 6 ns from the select change to the fine strobe. It is open until
   the string impedance is revisited.

Bias start-up
   The first start-up device injected from vbp into vbn as a source follower, whose drive faded
   as vbn rose and left the loop in a slow weak state (1.82 us at ss_cold). It now pulls vbp to
   vss directly (startup, ss_cold: 1.05 us). The first pull-up drew 1.8 uA and was made weaker.

Bias current over corners
   The beta multiplier gives 6.1 uA at ss_cold and 15.1 uA at ff_hot against 10 uA at tt
   (startup bench). This keeps gm roughly constant, as intended, but see the phase driver below.

Phase driver
------------

Delays that follow the bias current
   The first phase driver's current-starved delays followed the bias current, which moves by -40%
   and +55% over the corners. At ss_cold the coarse strobe chain ran past the next state edge, so
   the strobe never fired inside the frame (phase, ss_cold, first design). Even with a flat 10 uA
   reference the delays were 30% slow there, because the small output inverters trip late on a
   slow ramp. The frame is now timed by the clock's own edges. The strobe and equalise windows are
   the buffered clock gated by an enable held in a latch, tracking runs through a flip-flop on the
   falling edge, and a flip-flop on the rising edge moves the arrays from taps to references. Each
   window edge now lands 0.23 ns to 0.59 ns after its clock edge over the three corners, and
   moving the duty cycle to 45% or 55% changes no edge by more than 2 ps (phase, all corners).

Operating point of the latched phase driver
   The clock-gated phase driver had no operating point at ss_cold. Gmin stepping, source stepping
   and the transient fallback all failed with NaN node voltages, even with rshunt=1e12, because
   the enable latches and flip-flops are bistable and subthreshold leakage leaves their stored
   nodes almost floating. Every bench now starts as the chip does, from a 10 ns supply ramp with
   uic, and holds reset while the bias and the autozero loops settle.

Wasted stages in the line drivers
   The four-stage line drivers put the strobe and equalise edges 0.62 ns to 0.76 ns after their
   clock edge at ss_cold, because the first stage drove a gate only about its own size. The
   drivers now taper by about 4 in two stages (three for the complement), and the window gates
   drive them directly, so every strobe and equalise edge lands within 0.59 ns of its clock edge
   at ss_cold (phase, ss_cold).

Complement skew after the shorter drivers
   The shorter line pair gave 0.11 ns between each line and its complement at ss_cold. The pass
   gate that stands in for the complement's extra inverter was too strong. It is now a tenth of
   the driver's NMOS width for both devices, and the skew is 20 ps or less at every corner
   (phase, all corners).

Gap chain on the az1 gate
   The az2 gap chain hung on the az1 gate's output, which slowed az1's opening to 0.72 ns after
   the falling edge at ss_cold. A small copy of the gate now drives the chain, and az1 opens
   0.67 ns after the edge (phase, ss_cold).

Operating point at ss_cold
   The phase driver's operating point failed at ss_cold, because subthreshold leakage left inner
   gate nodes almost floating. Its own bench sets rshunt=1e12. The same option made the whole
   converter's operating point fail at tt with NaN node voltages, so it is not a global option.

Wide single fingers
   A single-finger device much wider than 10 um lost drive in the kit model (a 30 um PMOS gave
   2.75 mA against 5.0 mA as six fingers), so the 500 fF edges stuck at 0.40 ns at ss_cold. The
   driver inverters are split into fingers of 5 um or less, with a four-stage taper of about 3.5.

Control and co-simulation
-------------------------

vlnggen and SystemVerilog
   vlnggen names its output after the first argument that ends in .v and skips .sv files, and
   exits 0 when it fails. The Makefile passes the wrapper through a .v link and checks that the
   library exists. Verilator stops on a timescale in one file only, so --timescale 1ns/1ps is
   passed and the synthesisable file has none.

Reset at time zero
   The Verilated model starts with every input at 0, so it never sees rst_n fall when rst_n is
   low from time zero, and the reset takes effect only at the first rising clock edge. Benches
   hold rst_n low over at least one clock edge.

Code after reset
   The code register loaded the count of dout in the state 0 that follows reset, where no
   conversion has ended and dout is still unknown. The Icarus reset test, with dout unknown until
   the first coarse strobe, found code[2:0] unknown after release. The code now waits for the
   first coarse decision, as valid does.

Coarse decision against the control's setup
   With the count of ones between dout and the select registers, the routed control missed setup
   by 0.51 ns at the flow's slow corner (flow bench, before the change), because the coarse
   decision may reach dout 9 ns after the rising edge. A 1 ns target for ABC changed nothing. A
   one-hot count built from pairs missed by 0.34 ns. The control now registers the pair counts
   and the top slice, and decodes sel from those registers, which gives 0.090 ns of setup slack
   and 1.91 ns of clock to output on sel at the slow corner.

Simulation
----------

XSPICE truncation tolerance
   With the d_cosim instance present, ngspice cuts trtol to 1. Over the first 70 ns of the codes
   bench at tt this took 146 s of CPU against 82 s with trtol at 7, while stage 2's output in
   slice 4 agreed within 1 uV and the first code was the same. The configuration sets xtrtol to 7,
   SPICE's own default, for every run.

Solver stalls in the converter
   The codes bench stopped with 'timestep too small' (cause unrecorded) at the fine strobe of
   frame 5 with gear integration and at a coarse strobe with reltol 1e-3, and the sine bench
   stopped at 1.06 us with trapezoidal integration, each with a 200 ps step limit. Every stop fell
   at a strobe edge, where seven latches regenerate at once. A cshunt of 10 aF on every node and a
   reltol of 5e-5 each stopped it at the first time point, and rshunt gave NaN node voltages in
   the operating point. A 50 ps step limit carried the same stretch through at about the same CPU
   time, and the clock's first rising edge was moved half a period in, so that no control event
   falls on the initial time point. This is a workaround of the solver, not a change of the
   circuit.

Code-centre staircase at the first time point
   After the stage change, the codes bench stopped with 'timestep too small' at the initial time
   point, while the sine bench, with the same converter, ran on. The same deck with a constant
   input went through, so the input staircase, a B-source built with floor(), was the cause. The
   staircase is now a pulsed current integrated on a capacitor, and the whole codes bench then
   ran at tt and ff_hot with every code right.

Offset bench stalls near the threshold
   In the offset bisection 2 of 30 seeds stopped with 'timestep too small' (trouble with node vdd)
   when the input lay within about 40 uV of the threshold, while the latch was close to
   metastable. The same deck with a 10 mohm supply, a 1 nF decoupling capacitor or trapezoidal
   integration went through, so the stall is numerical and comes and goes with small changes.

Run time of the converter
   About 1,330 PSP devices are evaluated some 4.7 times a time point, and the 50 ps step limit
   gives about 85,000 time points a run. One codes run at ss_cold took 2,884 s of CPU (a run by
   hand of the design before the stage change, trapezoidal integration, 50 ps step limit, with
   63 of 64 codes wrong because of the phase driver). With the present design the codes run at
   ss_cold stops in its operating point after 29 s, and the runs at tt and ff_hot took 3,462 s
   and 3,251 s, the sine run at tt 3,429 s (one whole signoff run). KLU failed the operating
   point of the whole converter, so the default solver is used.

ngspice control language
   In a .control block, each run opens a new plot, so vectors made before it are gone after it,
   and '>' in a let is taken as output redirection. Loop state is kept in variables (set) and
   comparisons use gt, lt and ne.

Second delivery
---------------

Figures in this section come from `signoff sim` runs of single benches at one corner, from hand
runs of a deck that signoff wrote, or from a whole run, as each one says. "The whole run of
2026-12-22" is the first whole run of that day (`signoff run signoff/espsub.toml`, 3,735 s of wall
time for its spec group on 8 cores), whose converter benches ran with a bias that had not started
(see "Bias not started in the converter benches"). "The whole run of commit e0c48fc" is the CI run
on a clean clone of that commit, described at the end of these notes.

Load share lost at ss_cold
   The tail fingers at 0.1 V to 0.2 V of drain voltage carried 12% less than the reference at
   ss_cold and 4% more at ff_hot, while the injection copies held their current, so the diode
   loads took 2% of the current at ss_cold and 22% at ff_hot. vbp now comes from a replica of one
   preamplifier half, and the load shares stay at 13% to 15% in stage 1 and 9% to 10% in stage 2
   (loop, all corners).

Tail out of saturation at ss_cold
   With a 2u/1u reference the stage-1 tail had 0.10 V against a 0.13 V saturation voltage at
   ss_cold. The reference finger is now 8u/1u and the stage-1 pair has a 0.3u channel, which gives
   +0.012 V of margin at ss_cold (loop, ss_cold). With passives at bcs the margin is -0.010 V
   (loop, ss_passive_bcs), which is listed as open.

Latch offset
   The first latch alone measured 23 mV of sigma (hand deck, 10 seeds, tt). Its input pair is now
   48u by 0.25u in eight fingers and its cross-coupled pairs 8u by 0.25u, for 2.6 mV (tt) and
   3.1 mV (ff_hot) of sigma alone (hand deck, 30 seeds).

G limited by the input nodes
   Over about 250 sizes in the loop bench, alpha A1 stayed near 2.5 and beta2 A2 near 2.4 at
   ff_hot, because a pair sized for more gain adds gate and Miller capacitance to its own input
   node. G is 5.1 at ff_hot and 6.9 at tt, against 12 and 18 in the budget. The offset row closes
   at ff_hot on the measured latch sigma instead (2.93 mV, offset, ff_hot, 30 seeds).

Offset seeds after reset
   With the first two frames after reset in the bisection, about a third of the seeds stopped at
   exactly 2.52 mV. Leaving both frames out brought this to 2 of 30 at ff_hot. At tt 3 of 30 seeds
   still stop with 'timestep too small' at a strobe.

Sampling lag of the resized slice
   The sine bench at tt gave 2 LSB of worst error in part 0 with the resized slice, against 1 LSB
   with the first-delivery slice. Fitting a delay to its conversions places the effective sampling
   instant 1.2 ns to 1.45 ns before the az2 edge, against 0.55 ns to 0.95 ns before. The slice
   alone lags 0.77 ns at tt (sampling_ramp). Doubling stage 1's or stage 2's current, three times
   wider stage-2 switches and a shorter az2 gap each moved it by 0.07 ns or less. A 20 ohm source
   took the sine's worst distance from 1.55 LSB to 1.24 LSB, and a longer reset changed nothing,
   so the source resistance with seven slices' arrays adds part of the lag. With the slice drawn,
   the whole run of 2026-12-22 gave 1.42 ns at tt, 2.73 ns at ss_cold and 0.73 ns at ff_hot
   (sampling_ramp, extracted slice), and the sine at tt 2 LSB in seven of eight parts with a worst
   distance of 1.45 to 1.99 LSB. The three attempts above are the ones recorded for the
   sampling_lag row, which stays open with its best figures.

Estimated top-plate loads in a drawn slice
   LVS failed on the committed schematic because its estimated top-plate wire capacitors are ideal
   elements. They were removed once the slice was drawn, and the extracted netlist carries about
   40 fF on each top plate.

Layout offset from an asymmetric floorplan
   The first floorplan placed stage 1, stage 2 and the latch side by side, and the extracted slice
   had about +8 mV of offset, from unequal wiring on second2p and second2n and unequal coupling
   from az1 and az2. The blocks are now stacked on the slice axis, each right half is the mirror
   of the left, and each sensitive pair swaps tracks at the axis.

Latch output wiring
   With the cross pairs outside the input pair, each latch output carried 24 fF of wiring. The
   cross pairs, sense inverters and resets now sit at the axis, for 18.3 fF a side and 3.36 ns of
   decision time at ss_cold on the extracted slice (decision, ss_cold, extracted).

Fine step unsettled at ss_cold on the extracted slice
   The whole run of 2026-12-22 gave every code right at tt and ff_hot, and 2 to 6 wrong codes in
   every part at ss_cold (codes, extracted slice). Each wrong code is one or two LSB off in the fine
   step, towards the sign that the slice had in the coarse step. Part 6 at ss_cold, run by hand
   from the deck that signoff wrote (about 600 s of CPU each), gave 6 wrong codes extracted and
   none with the schematic slice. Saving the slice nodes showed why: the top plates still move
   by about 1 mV/ns at the fine strobe, because the vr buses and bottom plates settle with a time
   constant of about 2.8 ns after the arrays reach the references (1.5 ns to 2 ns on the
   schematic); stage 1 follows, and stage 2, whose output pole is slow at ss_cold, integrates a
   stage-2 input that keeps the coarse sign for most of the 5 ns between the equaliser opening and
   the fine strobe. The equaliser does not hold stage 2's output at zero either: with 11 mV on
   stage 2's input it leaves 50 mV across the output. Attempts on part 6 at ss_cold, each a copy
   of the extracted netlist changed by hand:

   - equalisers four times wider in both stages: 5 wrong (stage 2's output 19 mV at the
     equaliser's opening, against 53 mV);
   - every tap-mux gate twice as wide: 4 wrong;
   - the wiring capacitance on the vr buses and bottom plates left out: 5 wrong;
   - the wiring capacitance on stage 1's outputs left out: 4 wrong; on stage 2's outputs: 2 wrong;
     the coupling inside each twisted output pair alone: 4 wrong; stage 1's output-to-input
     coupling alone: 5 wrong;
   - the wiring capacitance on both stages' outputs and stage 2's inputs left out: every code
     right, with 0.2 mV on stage 2's output at the strobe, so no margin.

   The reading above, that the wiring leaves too little settling margin, was wrong in its main
   part: the bias had not started in any converter bench (next note). With the bias started and
   the wider feedback switches of the note after it, part 6 at ss_cold still gave 4 wrong codes
   and part 1 gave 5 (signoff sim, extracted slice), each one LSB off, towards the coarse sign.
   Saving the slice nodes in part 6 (hand run of the deck that signoff wrote) showed the cause that
   remains: when the equaliser opens, 5 ns after the arrays go to their references, the vr buses
   are still 9 mV to 14 mV from their taps (1.7 mV at the fine strobe) and the top plates 20 mV
   from their final difference, so both stages first swing the wrong way. Stage 2's output reaches
   150 mV and, with its low-side load diode cut off at 9% of the tail current, comes back too
   slowly: with 5.5 mV of the right sign on its input it still holds 135 mV of the wrong sign at
   the strobe. Three attempts on part 6 at ss_cold (signoff sim, extracted slice), each with the
   started bias and the wider feedback switches:

   - every tap-mux gate twice as wide: 3 wrong;
   - the same with 1 pF of decoupling on each string tap: 3 wrong (part 1: 3 wrong);
   - the same with twice stage 2's load share (2 load fingers, 7 injection fingers a side): 3
     wrong.

   The remaining fix is in the frame or in stage 2's large-signal recovery: the references need
   to be settled when the equaliser opens, or stage 2 needs a clamp or load that brings a wrong
   excursion back within the 5 ns before the strobe. It is open (codes_every_corner in
   signoff/pending).

Bias not started in the converter benches
   The same hand runs showed stage 1 with a gain of 1.35 from the top plates to its output,
   against about 5 in the offset bench. vbp was still at 0.96 V to 1.0 V at the sixth conversion
   at ss_cold, against 0.54 V when settled: the supply ramp couples vbp up to vdd through the gates
   of the 350 injection fingers of seven slices (about 14 pF), and the one-finger replica pulled
   it down at its own 4 uA. In a bias-only deck with those gates and a 10 ns ramp, vbp was still
   0.1 V to 0.5 V above its value 120 ns after the ramp at ss_cold, tt and ff_hot, and vbn was
   5% low at 80 ns. So in every converter bench, at every corner, the injection was off and the
   loads carried the whole tail current; the codes, sine and power figures of the whole run of
   2026-12-22 came from a bias that had not started (its power, 1.23 mW, among them). Part 6 at
   ss_cold with reset released 400 ns and 1 us later gave every code right on the extracted slice
   (hand runs), which had given 6 wrong.

   The bias now has sixteen reference fingers and a 32-finger replica: vbp is within 2 mV and vbn
   within 1 mV 80 ns after a 10 ns ramp at ss_cold, tt, ff_hot and at ff, -40 C, 1.32 V and
   ss, 85 C, 1.08 V (bias-only deck), approaching from above, so the stage outputs reach their
   common mode from below. The start-up pull-up is stronger, so kick rises within the ramp; kick
   still ends within 35 mV of vss at every corner. A pull-down of vbp from kick was tried first:
   it drove every stage output to vdd, whose common mode then took 200 ns to come down through
   the feedback switches, and it was removed. The bias draws about 0.4 mA at tt; the converter
   draws 4.41 mW at tt (sine, tt, part 0, signoff sim), within the 5 mW of the specification.

Tracking after a full-scale conversion at ss_cold
   With the bias started, the S4 case of the decision bench (3.9 mV after a full-scale conversion
   of the other sign) gave a wrong coarse bit at ss_cold (signoff sim, extracted slice). Stage 1's
   0.3u by 0.5u feedback switches and stage 2's 1u by 0.13u, both near threshold at the 0.6 V
   common mode, did not clear the top plates and coupling capacitors within the 10 ns of
   tracking. Stage 1's switches are now 1u by 0.25u and stage 2's 2u by 0.13u (2u by 0.13u and
   4u by 0.13u also served): decision at ss_cold gives no wrong bit and 1.67 ns, and held charge at
   ff_hot stays at 0.0075 LSB (signoff sim). Stage 1's larger switch charge is stored by stage 2,
   which still autozeroes when az1 opens.

Offset at ss_cold on the extracted slice
   The whole run of 2026-12-22 gave 5.56 mV at ss_cold (\|mean\| 0.77 mV, sigma 1.60 mV over 30 seeds), against
   3.03 mV at tt and 2.83 mV at ff_hot, although G is 12.4 at ss_cold against 6.1 and 4.4. The
   larger sigma at ss_cold is not explained yet. The bench bisects the coarse decision, so the
   unsettled fine step above does not enter it. With the bias started and the wider feedback
   switches, ss_cold gives 1.64 mV (sigma 0.53 mV over 30 seeds, signoff sim, extracted slice).
   In the one-slice bench vbp holds one slice's injection gates, so by the same estimate the old
   replica needed about 250 ns, into the bisection's first frames, and the narrow feedback
   switches carried part of each frame into the next. Which of the two changes removed the spread
   was not run separately.

Third delivery
--------------

Start-up bench loads
   The startup bench loaded vbn with 2 um tail fingers where the slices have 8 um ones, and never
   looked at vbp. It passed while the real bias needed over 300 ns to start in the converter. It
   now holds the slices' 392 tail fingers at 8 um and their 350 injection fingers, and it reports
   vbp's last exit from a 2 mV band beside the settling of the reference current: 0.96 to 0.97 us at tt,
   ss_cold and ff_hot for the current and 1.00 us for vbp, which follows the 1 us ramp to its end
   (startup, signoff sim).

Offset seeds stall at the strobe
   With a 0.2 ns step limit, ff_hot seed 22 stopped with 'timestep too small' at 445 ns, 0.5 ns
   after a coarse strobe rose near the bisection's threshold (offset, whole run of commit
   e0c48fc). A 0.1 ns limit carried seed 22 through, but then tt seed 15 stopped the same way at
   366 ns. reltol of 1e-4 with 0.2 ns also carried seed 15 (186 s of CPU). The converter benches'
   50 ps limit carried both (141 s), and a run of all 90 samples with it converged at every seed:
   2.06 mV at tt, 1.67 mV at ss_cold and 3.17 mV at ff_hot, the magnitude of the mean plus 3 sigma (offset, signoff
   sim of the three corners, 111 s to 168 s of CPU a sample beside other work). The offset bench
   now uses 50 ps.

Offset gain from the model's block run
   The model's operating-point run gives G = 5.65 at tt, 7.91 at ss_cold and 4.13 at ff_hot from
   the small-signal gain of the .noise run, which agrees with the offset bench's 5.3 to 5.8, 6.0 to
   6.8 and 4.0 to 4.2. The plan's product alpha A1 beta2 A2 from node capacitances gives 7.7 at tt,
   because it leaves out the switches' junctions. Its offset sigma, from each device's gain to the
   array input times the kit's Pelgrom coefficients, is 0.945 mV at tt and 1.29 mV at ff_hot
   against 0.69 mV and 1.06 mV from the 30 seeds, so the model is on the safe side.

Held charge and the offset budget at ff_hot
   With the whole 0.1 LSB of held charge that the budget allows and ff_hot's offset sigma, the
   model gives a linearity yield of 97%. With the held-charge bench's own 0.0075 LSB, which the
   model bench reruns at its corner, it gives 100%. The budget's two figures do not hold together
   at ff_hot, and the measured one is used.

vr settling at 40 MS/s
   At a 160 MHz clock and ss_cold the vr buses are still 1.66 LSB from their taps at the fine
   strobe after a select step from code 0 to code 7 with the fourteen arrays switching onto them,
   against 0.06 LSB at 100 MHz (model bench block run). The model's SNDR at 40 MS/s is then
   34.9 dB at ss_cold, while its linearity yield, taken at DC, stays at 100%. The stretch SNDR row
   is judged at 25 MS/s. The design bench vrsettle loads the buses with 0.35 pF and no switching
   arrays, so it misses the arrays' charge.

Fourth delivery
---------------

Sampling instant taken at the az2 edge
   The sine bench judged each conversion against the input at the falling edge of az2, while the
   converter takes the input about 1 ns before that edge, because stage 1's output pole and stage
   2's autozero loop lag the input. Three of eight parts at tt gave 2 LSB of worst error (whole run
   of commit 9219f76). The instant is now stated as an aperture delay from the falling clock edge
   at the clk pin that ends tracking, typical 1.25 ns at tt, written once in
   `benches/aperture.inc`, and the sine bench judges every conversion at that edge plus the stated
   delay. Part 0 at tt then gives 1 LSB of worst error and 0.77 LSB of worst distance from the
   code centre, against 2 LSB and 1.58 LSB at the az2 edge (sine, tt, part 0, signoff sim, with the
   routed control's 1.91 ns delay).

Sampling-ramp bench by Newton steps
   The sampling-ramp bench now holds slices 1 and 4 (extracted) and the arrays of the other five
   slices (schematic, their top plates held at the common mode, as their own autozeroing stage 1
   holds them), all on one 200 ohm input as in the converter, and it finds ten thresholds (still,
   and ramps of 6.85 and 13.7 mV/ns of both signs, at each slice). Bisection would need about 80
   frames. Stage 2's output at the coarse strobe is linear within a few millivolts of the
   threshold, so each frame gives a Newton step instead, and a case ends at the frame whose step is
   under 0.5 mV: 15 frames at tt and ff_hot, 21 at ss_cold. The first version took one frame a
   ramp with the gain of the still case. At ss_cold its first ramp frame was 29 mV from the
   threshold, where stage 2 clips at 0.15 V, and the first frame at slice 1's threshold, after a
   375 mV step of the input, read 4.5 mV lower than the next at the same level, so each case now
   iterates, and that frame is repeated.

Aperture delay at ss_cold
   The aperture delay is 1.22 ns to 1.29 ns at tt (spread 0.075 ns, signoff sim) and 1.16 ns to
   1.17 ns at ff_hot (spread 0.011 ns), but at ss_cold it is -0.07 ns to 0.17 ns at slice 4 and
   1.15 ns to 1.27 ns at slice 1, a spread of 1.34 ns (sampling_ramp, signoff sim, before the
   slice changes of this delivery). The spread follows the input level, not the slope. At slice
   4 both inputs sit near 0.6 V, where the arrays' input transmission gates conduct least at
   1.08 V and -40 C (the NMOS has 0.48 V of gate drive and the PMOS 0.6 V, both near threshold), so
   the bottom plates lag the input by about 1.3 ns more than at slice 1, where each side has one
   strong device. Twice wider gates would halve that lag. Only gate drive above the supply (a
   bootstrapped input switch) would bring it within 0.1 ns, and that is not built, so
   sampling_spread and sampling_lag stay open at ss_cold.

Input switch gate boost, tried and taken out
   One generator a side (a 2 pF cap_cmim charged to vdd while the input is held, and placed
   between the input and the gate line of that side's NMOS input switches while it is tracked)
   kept the gates 0.84 vdd to 0.99 vdd above the input with no oxide above vdd. The bottom plates
   then followed the input within 0.02 ns at both slices' thresholds at ss_cold (hand run,
   schematic). The whole CI run of commit 2c5e5d3 gave sampling_spread 0.916 ns and sampling_lag
   -0.686 ns at ss_cold with the extracted slice, against 1.36 ns and -1.33 ns before, so what is
   left does not come from the input switches: on the schematic slice 4 takes the input at
   1.20 ns to 1.25 ns and slice 1 at 1.42 ns to 1.46 ns after the clock edge, and neither four
   times wider tap switches nor NMOS-only input switches moved that (hand runs). The same run
   failed three rows that were met before it: offset at ss_cold (4.41 mV against 4 mV), agreement
   at ss_cold (0.531 LSB against 0.25 LSB) and fine_margin at ss_cold part 5 (20.29 mV against
   22.47 mV, slice 1 after the select step from code 39). Neither the offset nor the agreement
   bench had been run at ss_cold with the boost before that run, and there was no time to find
   which of the boost's changes moved them, so the boost was taken out again and the input
   switches are transmission gates on sample and sample_b as before. This is the first recorded
   attempt on the sampling rows; the two hand-run variants above are not counted as attempts.

Coarse threshold held the plates' fine reference at ss_cold
   The landing CI of commit fdcec75 gave 0.281 LSB of agreement at ss_cold against 0.25 LSB, all
   of it at slice 5's coarse transition (4.4 mV high, with every other transition within
   0.031 LSB in a signoff sim of the same commit). Halving the bias's injection replica had moved
   it from 0.219 LSB (signoff sim with the former replica), but it was not the cause. A copy of
   the agreement deck with every input held at its coarse threshold and segment 4 on the mux put
   stage 2 of slice 5 at -29.5 mV at the coarse strobe, against -2.8 mV to -6.1 mV for slices 3,
   4 and 6. Slice 5's n array steps back from vr1n (0.600 V) to its input (0.5375 V) at every
   tracking, and at mid-range at ss_cold both devices of each input switch sit in weak inversion.
   Its plates followed the 62 mV step with time constants of about 4 ns (group 4) to 6 ns (group
   t) and were 1.3 mV to 11.4 mV from the input when az1 opened.

   Each variant below was a copy of a deck that signoff wrote, with the switches widened through
   their multiplier or width in the merged netlist. The figures are stage 2 of slice 5 at the
   coarse strobe and the fine margin of codes part 2 at ss_cold, which was 25.20 mV as built:

   - input switches twice as wide: +3.3 mV, but slice 3 went to -30.0 mV, because its plates then
     came back to the tap too slowly after the larger injection; fine margin 22.96 mV;
   - input, tap and fine switches twice as wide: -16.1 mV; fine margin 22.87 mV;
   - input and tap switches and preset selects twice as wide: -14.1 mV; fine margin 20.93 mV;
   - every array switch twice as wide: -15.8 mV; fine margin 25.78 mV, and 24.73 mV at 55% duty.

   Every array switch at twice its width, drawn and extracted, gave 0.031 LSB of agreement at
   ss_cold, but codes part 5 at ss_cold fell to 5.31 mV of fine margin (signoff sim of commit
   1bfd6f2). Its first conversion, code 40 after code 39, moves the select by one segment onto the
   mid-range taps, and slice 1 then decides with the buses and plates carrying the larger
   junctions. The same part as built gave 42.2 mV there. At 1.5 times every switch the part gave
   22.49 mV, and with the preset selects kept at their former width, whose off halves load the
   vr buses, it gave 27.0 mV. The input, tap and fine switches are now 1.5 times their former
   width, the preset selects are as they were, and the phase driver's sample, coarse and fine
   line drivers and their gates are 1.5 times wider for the larger loads, so the phase bench's
   edges at ss_cold moved by under 10 ps. The slice is 196.4 um wide, against 191.3 um. In signoff
   sims of commit f7b1e81, agreement at ss_cold is 0.094 LSB and the codes parts at ss_cold
   return every code with fine margins of 27.0 mV to 34.6 mV, where the smallest as built was
   25.20 mV (whole run of commit 55399de). With the selects also at 1.5 times, power at tt was 4.914 mW in sine part 3, against
   4.849 mW, because the switch gates and their drivers are charged at every conversion.

   This is the second recorded attempt on the sampling rows. With every switch at twice its
   width, sampling_ramp at ss_cold gave a lag of -0.978 ns and a spread of 1.142 ns (signoff sim
   of commit 1bfd6f2), against -1.267 ns and 1.477 ns, so both rows stay open.

Fine step at ss_cold: the reference path
   Hand runs of codes part 6 at ss_cold (code 48, slice 1, one-segment select step, extracted
   slice, control delay 1.91 ns) put slice 1's top plates 26.3 mV from their final difference
   when equalise opened and 3.4 mV at 18 ns, with stage 2 284 mV of the wrong sign at the fine
   strobe. The fine switches closed 1.91 ns after the rising edge in state 2, because the fine
   gate waited for the whole coarse line. The taps of the mid-range mux gates measured 864 ohm and
   1,115 ohm at ss_cold, with the string's 330 ohm to 435 ohm on top, and the n-side bottom plate
   sat 16 mV behind vr1n through the fine switch and preset select in series. Each change below
   was added to the ones before it (hand runs, top plates at equalise opening and at 18 ns, stage 2
   at the fine strobe, positive when wrong):

   - reference window opened straight off the clock and the fine gate started from the coarse
     line's input (fine switches close 1.12 ns after the edge): -19.8 mV, +211 mV;
   - mux gates of taps 1 to 5 wider: -13.3 mV and -1.08 mV, +114 mV;
   - eight rppd strips a segment (100 ohm): -8.45 mV and -0.50 mV, +58 mV;
   - fine switches and preset selects twice as wide: -7.42 mV and -0.49 mV, +38 mV (three times
     as wide was worse, -11.1 mV, because the off selects load the buses);
   - mux gates of taps 0, 1, 7 and 8 wider for the slew of the step from code 0 to code 7:
     -4.43 mV and -0.19 mV, -2.7 mV (right, but small).

   Codes parts 6 and 1 at ss_cold then returned every code (signoff sim, extracted slice, before
   the slice changes below), against 4 wrong in part 6. The vrsettle bench now holds the string,
   mux, phase driver and the fourteen arrays, and gives 0.36 mV for the arrays' own kick at
   equalise opening and 0.22 mV at 18 ns after the step from code 0 to code 7 (schematic, hand
   run), against 4.71 mV and 3.55 mV before. Line drivers of 16u/48u alone made the fine switch
   later (1.13 ns to 1.24 ns), because they overloaded the NOR3 gates, which were widened with
   them. The string now draws twice its former current.

Fine step at ss_cold: the preamplifiers
   When the coarse strobe falls the latch reset lifts stage 2's common mode by about 0.4 V at
   ss_cold, and the overloaded side of each stage has its diode load cut off. Each stage now has
   two NMOS diodes from its outputs to a node switched to vss while equalise is closed (8u in stage
   1, whose 68u of injection needs more than 2u, and 4u in stage 2), so no load stays cut off while
   the stages are equalised (stage 1 at least 7.3 uA, stage 2 at least 1.4 uA, spliced hand run of
   part 6). The latch's tail and resets are driven by a local strobe buffer. Charge dummies on the
   latch inputs, half the input pair's area, took the reset kick on stage 2's common mode down to
   about 27 mV (decision, ss_cold, schematic), but they load stage 2, and its autozero loop then
   had 56.1 deg of phase margin at ss_cold (58.2 deg with half-size dummies, 61.7 deg without;
   loop, ss_cold). The loop row is locked, so the dummies are left out, and the kick condition
   stays open. On their own, in spliced hand runs of part 6 at ss_cold before the reference
   changes, the sinks moved stage 2 at the fine strobe from -289 mV to -47 mV (negative wrong) and
   the dummies to -40 mV; the top plates, still 33 mV off at equalise opening, set the rest, which
   the reference path above addressed.

Loop bench sizes
   The loop bench carried stage 1's feedback switches at 0.3u by 0.5u and stage 2's at 1u, while
   the slice has 1u by 0.25u and 2u by 0.13u since the second delivery. With the slice's own sizes
   the phase margin of stage 2 at ss_cold is lower, 61.7 deg with the sinks. The bench's load shares
   (12.6% and 9.1% at ss_cold) still come from its own DC operating point, while in a converter run
   stage 2's common mode sits about 54 mV higher at the end of tracking and its loads carry 0.6 uA
   to 0.9 uA, because its common mode settles with a 5 ns to 8 ns time constant at that current.
   The loop bench does not yet sit at the converter's operating point.

Fewer, wider fingers
   The tails are now 9.71u fingers (32 in stage 1, 14 in stage 2, 13 in the bias reference) and the
   injection 8u fingers, with the widths and ratios kept, so the extracted slice holds 278 MOS
   before the other changes of this delivery, against 312. A shortened copy of codes part 0 at tt
   (reset, lead-in and two conversions, run side by side before and after) took 247.5 s against
   269.8 s of CPU, 8.3% less, in line with the 9% fewer devices. The loop bench's load shares moved
   by under 2% and its gains by under 1% at every corner.

Offset bench search
   The offset bench spent 12 frames on a sample. It now reads stage 2's output at the strobe, which
   brackets the latch's own switching level between two measured outputs, aims each later frame at
   the middle of the bracket and stops after six frames, about 156 uV at the input: 50 s to 68 s
   of CPU a sample, against 110 s to 148 s (signoff sim). At ss_cold four seeds of 30 end with a
   wider bracket (342 uV to 731 uV), because the gain taken from the first two frames is too high
   when the first frame has not settled.

Power at tt
   The string of half the impedance and the common-mode sinks took sine part 3 to 5.0003 mW at tt
   against 5 mW (whole run of commit 3c3e72f). The bias's injection replica ran 28 tail fingers into
   17 load fingers of 8u, about 226 uA at tt, for speed at start-up alone. It now runs 14 tail
   fingers into 17 load fingers of 4u, the same ratio, which gives 4.8451 mW in sine part 3 with the
   same codes (signoff sim, tt, extracted slice). vbp moves by 3 mV at tt, and after a 10 ns supply
   ramp it settles within 2 mV at 141 ns to 153 ns against 119 ns to 137 ns (copy of the startup
   bench with the converter's ramp), so the lead-in at 80 ns and a part's first conversion at
   120 ns see vbp a few millivolts high. Codes parts 0 and 6 at ss_cold still return every code at 45%, 50% and 55% duty, with
   fine margins of 30.7, 34.1 and 27.1 mV (part 0) and 33.3, 36.0 and 30.1 mV (part 6, against
   34.2, 34.0 and 30.9 mV before; signoff sim, extracted slice).

Coarse setup at 55% duty
   At 55% duty the falling edge in state 1 comes 0.5 ns late, and the coarse strobe rises 0.46 ns
   after it at ss_cold (phase bench), so a decision at the 4 ns of the decision row reaches dout
   9.96 ns after the rising edge that starts state 1. With the pair counts registered at the next
   rising edge, the routed control missed setup by 0.53 ns at its slow corner (flow bench, figure
   coarse_setup_slack_55_ns). A register with no logic ahead of it would still have had only
   0.04 ns, less its own setup time. A select latch with the whole count of ones ahead of it moved
   sel 2.97 ns after the edge, against the 2 ns that the vr buses' budget allows, and missed its
   hold check at the fast corner by 0.02 ns.

   The raw coarse thermometer now goes into seven latches that are open only while the clock is
   high in state 2. Their gate is the clock ANDed with a window from a falling-edge register, so it
   never changes while the clock is high. A decision that arrives before the rising edge leaves the
   latch at its gate delay after the edge, and a later one passes straight through until the
   falling edge in state 2. The count of ones behind the old registers is replaced by a two-level
   decoder. Each slice's decision is replaced by the majority of itself and its two neighbours,
   and sel[c] is set where the mended decision c is set and c+1 is not. A single bubble is mended,
   and the logic bench now converts all 36 coarse thermometers with one wrong slice besides the
   model's conversions. A bubble two or more slices wide sets more than one select bit, so the mux
   joins those taps for that conversion and the code's coarse bits are the OR of their numbers.
   The coarse thresholds lie 125 mV apart, so no real offset gives such a bubble. The model's
   coarse segment follows the same rule.

   Two traps were met on the way. Yosys builds a reset on a latch into its enable and data, and
   rst_n then reached sel through the latches' data inputs (3.24 ns after the edge at the slow
   corner). The latches therefore have no reset, and sel ignores them until the first coarse
   decision, as the code already did. The timer also closes the latches at every falling edge and
   loads the code registers at every rising edge, so it checked the coarse decision's hold at the
   falling edge that launches it and the fine decision's at the rising edge that launches it, where
   neither loads. The hold repair's delay cells on dout then held the latches' data back past their
   opening edge (0.16 ns borrowed and sel 1.99 ns after the edge at 55% duty). The constraints drop
   those two hold checks. The latches really close at the falling edge in state 2, 5 ns before the
   fine strobe moves dout, and the code registers load at the rising edge in state 0, 15 ns before
   the coarse strobe moves it.

   .. list-table::
      :header-rows: 1

      * - Figure (flow bench, routed control)
        - Before (whole run of commit 3c3e72f)
        - Now (signoff sim of commit f4c8ae3)
      * - coarse setup slack at 55% duty, slow corner
        - -0.532 ns
        - 0.428 ns, nothing borrowed
      * - worst setup slack, slow and fast corners
        - 0.090 ns
        - 0.158 ns
      * - worst hold slack
        - 0.044 ns
        - 0.142 ns
      * - clock to output of sel, slow corner, at 50% and at 55% duty
        - 1.91 ns
        - 1.84 ns
      * - clock to output of the window enables, slow corner
        - 0.83 ns
        - 1.07 ns
      * - routing violations
        - 0
        - 0
      * - power at the typical corner
        - 286 uW
        - 219 uW

   The converter benches now delay the control's outputs by 1.84 ns (control_delay). Codes part 0 at
   ss_cold returned every code at 55% duty, with 27.73 mV of stage-2 output at the fine strobe, and
   at 45% duty, with 35.24 mV (codes, extracted slice, signoff sim with the control of commit
   fd1d5bd, whose logic later commits keep, 633 s and 733 s of CPU). The first routed runs took 389
   s to 554 s of CPU, against 79 s before, because the detailed router spent up to ten iterations on
   a short between clk and VDD beside the clk pin, which sat two tracks from rst_n at the right
   edge. With the pins spaced 2 um apart the flow bench takes 106 s, and the figures above moved by
   under 0.05 ns.

Fifth delivery
--------------

Large select steps at ss_cold
   The codes parts step the select by one segment, except part 0's lead-in, whose buses land on
   taps 0, 1, 7 and 8. The select_step bench converts -253.9, +253.9, -128.9 and +128.9 mV, each
   after a full-scale conversion of the other sign, and at ss_cold all four came out wrong at 45%,
   50% and 55% duty (12, 51, 22 and 41 for 15, 48, 23 and 40; signoff sim of commit 640d4e6,
   extracted slice). vrsettle, now stepping from each end of the string to every segment, put vr2p
   159 mV from tap 2 when equalise opened and 45.9 mV 2 ns before the fine strobe after the step
   from segment 7 to 1, and vr1n 153 mV and 41.7 mV after the step from 0 to 6 (signoff sim).

   A bus that falls onto tap 2 is pulled by the tap's NMOS alone, with 0.6 V of gate drive at
   1.08 V and -40 C, and it carried about 2.5 pF: 0.33 pF of wiring, 0.43 pF of the mux's own
   devices, 1.15 pF of the slices' preset selects with the reference nodes between each select and
   its fine switch, and 0.6 pF behind the fine switches (small-signal admittance of vr2p at ss_cold,
   hand runs of the string, mux and fourteen arrays). Tap 2's gate and the string gave 406 ohm, a
   1 ns time constant, but the 0.94 pC of a seven-segment step took about 5 ns at the NMOS's
   saturation current, and the plates then lagged the bus through the fine switch and select in
   series, both in weak inversion near 0.5 V. In a hand run of the failing conversion the top
   plates of slice 7 were still 133 mV off when equalise opened and crossed zero only 2 ns before
   the fine strobe, so stage 2 was -500 mV at the strobe.

   Each change below was a hand run of vrsettle at ss_cold; the figures are the worst bus error
   2 ns before the fine strobe and at equalise opening, over the fourteen steps:

   - tap 2's NMOS twice as wide: 14.1 mV and 103 mV;
   - the PMOS of taps 1 and 2 at 32u with their wells on their taps, and the NMOS of taps 4 to 6
     at 32u, so each bus is pulled hard while it is far from its tap: 9.5 mV and 45.4 mV. With
     these alone the select_step part at ss_cold still gave four wrong codes (14, 49, 22 and 41),
     with stage 2 of the deciding slices at -52 mV to -86 mV (hand run of the deck that signoff
     wrote, extracted slice); this is the first attempt on the row;
   - the same with the devices of taps 3 to 5 about twice as wide: 8.1 mV and 45.4 mV, because
     they load every bus;
   - the same mux with each preset select folded into its fine switch (an ideal decode): 2.5 mV and
     21.5 mV, and 1.6 mV and 12.2 mV with the folded switches at half that width.

   The preset is static, so the slice now has a reference pin for each group, which the top level
   wires to vr1 or vr2 by the slice's preset, and no select at all. Each fine switch is as wide as
   its group's input and tap switches, and the mux keeps the wider PMOS of taps 1 and 2 and NMOS of
   taps 4 to 6. vrsettle at ss_cold then gives 1.0 mV 2 ns before the fine strobe and 7.0 mV at
   equalise opening (signoff sim). The select_step part returns every code at tt, ss_cold and
   ff_hot and at 45% and 55% duty at each of them, with the deciding slices' stage 2 at +32.5 mV to
   +75.0 mV at the fine strobe, and the codes parts at ss_cold return every code with fine margins of
   30.36 mV to 34.84 mV, against 27.00 mV before (signoff sims, extracted slice). With 7 mV left when
   equalise opens, stage 1 stays in its linear range and both stages follow their plates, so the
   preamplifiers were not changed. The full-scale conversions of the part, 0.28 LSB from slice 1's
   or slice 7's fine threshold, leave 7.3 mV or more on stage 2 at the strobe, as they did before the
   change (8.6 mV to 10.4 mV at ss_cold). The slice is 161.6 um wide, against 196.4 um, and its merged netlist holds 161
   instances, against 191. A codes part at ss_cold took 350 s to 385 s of CPU with eleven runs
   side by side, against 389 s to 437 s.

   The same signoff sims gave offset 2.33 mV (tt), 2.35 mV (ss_cold) and 3.52 mV (ff_hot), against
   2.50, 3.03 and 3.92 mV, agreement 0.156, 0.094 and 0.156 LSB as before, and the sampling instant
   at ss_cold -0.884 ns from the stated one with a spread of 1.135 ns, against -1.049 ns and
   1.240 ns; at tt they are +0.115 ns and 0.088 ns, at ff_hot -0.069 ns and 0.021 ns.

Held-charge bench at 160 MHz
   The whole run of commit a7f58af left the stretch row linearity_40msps unmeasured at tt and
   ss_cold, because the model bench's held-charge run at 160 MHz stopped with 'timestep too small'
   on vdd (64 ns into the run at ss_cold, 263 ns at tt). A hand run of the same deck stopped there
   too with a 0.2 ns step limit and went through with 0.1 ns and 0.05 ns, so the held-charge bench
   now uses 0.1 ns. It then gave 0.0025 LSB, 0.0175 LSB and 0.0100 LSB at tt, ss_cold and ff_hot
   (signoff sim), where both bisections had ended on the same 39 uV step at ff_hot with 0.2 ns, and
   the model at 40 MS/s gives 100% linearity yield and 36.68 dB, 36.85 dB and 36.36 dB of SNDR at
   tt, ss_cold and ff_hot. Its vr settling block run at 160 MHz and ss_cold now leaves 1.9 uV at
   the fine strobe, against 1.66 LSB with the reference path of the third delivery.

Sixth delivery
--------------

Control's supply power
   The power row reads the sine bench, where the control runs in d_cosim and draws nothing from
   vdd, and the flow's estimate of 219 uW was stated beside it. The sine bench's post now runs the
   control as the stock flow routed it (espsub/control_power.py): `flow/spice_view.py` writes the
   routed Verilog as instances of the kit's standard-cell SPICE subcircuits with each net's whole
   capacitance from the flow's SPEF, and the post runs it at the part's corner on the clock, reset
   and dout waveforms of the converter run, with 20 fF on every output, counting the charge that
   its inputs take as drawn from vdd. With the control as routed before (235 cells, 0.704 pF of
   wiring), sine part 0 at tt gave 164.98 uW and 4.8423 mW + 0.1650 mW = 5.0072 mW, against 5 mW
   (the post run by hand on the table of a signoff sim of sine part 0; the control's codes matched
   the converter's). The row power_with_control now reads that sum at every sine part.

   Separate supplies for each kind of cell (a hand run of the same inputs, with the tree already
   of buf_2 as below) gave 25.0 uW for the clock tree, 50.7 uW for the 15 registers, 5.6 uW for the
   seven coarse latches and 53.8 uW for the rest of the logic and the outputs' loads. The stock
   flow had built the tree of buf_4 and buf_8, with two delay buffers that balance it against the
   coarse latches' clock gate and three dummy loads, and had buffered all 26 ports; six code
   registers took every clock edge, with a multiplexer holding them for three edges of four.
   Synthesis with ABC_CLOCK_PERIOD_IN_PS at 10000 in place of 1000 gave the same netlist.

   The flow now builds the tree of sg13g2_buf_2 with no dummy loads and no insertion-delay buffers,
   and leaves the ports unbuffered, which took the control from 161.52 uW to 134.94 uW; the code
   registers now take a gated clock, opened by a falling-edge register for the one rising edge
   that ends state 3, as the coarse latches' gate is, which took it to 116.17 uW (hand runs of the
   control alone on sine part 0's inputs, supply only, inputs copied to 5 mV). The routed control
   holds 197 cells and 0.647 pF of wiring, and its setup slack is 0.281 ns, hold 0.126 ns, clock
   to output 1.719 ns for sel and 0.701 ns for the enables, and the coarse setup at 55% duty
   0.628 ns (flow bench). The post then gives 118.78 uW and 4.9610 mW for sine part 0 (hand run
   of the post on the same table). The converter benches delay the control's outputs by the new
   1.72 ns of sel.

   The control run takes 229 s of CPU on sine part 3 at tt (signoff sim beside two other
   converter runs) and 236 s on part 0, about as long as the converter run itself, because the
   control's 1,662 kit transistors (1,786 before) switch at every clock edge. Copying the inputs to
   within 50 mV in place of 5 mV took a run from 380 s to 290 s on a busy machine and moved the
   power by 0.2 uW; the run starts 10 ns before reset is released, about 60 ns into the converter
   run, with every register held in reset. A relative tolerance of 1e-2 stopped it with 'timestep
   too small'. The sine post needs the routed view while signoff runs, so `make flow` now routes the
   control before the run and signoff's flow bench times what it routed. Sine part 3 at tt gave
   4.8428 mW + 0.1153 mW = 4.9581 mW with every code of the routed control matching, and codes
   part 0 and select_step at ss_cold at 45%, 50% and 55% duty returned every code with the new
   control and delay (signoff sims).

SNDR at ss_cold on transistors
   The datasheet had estimated that the level-dependent aperture delay at ss_cold limits the
   SNDR to about 34 dB there, and the SNDR row reads the model, which takes a fixed delay. The
   sine bench's eight parts at ss_cold (signoff sim of commit 7010f7d, extracted slice, no noise,
   nominal devices) returned 64 conversions with worst errors of 1 LSB in seven parts and 2 LSB in
   part 0. A least-squares fit of amplitude, phase and offset at the tone's frequency gives
   35.89 dB, against 36.76 dB for an ideal 6-bit quantiser of the input at the same stated
   instants, so the distortion and the converter's other errors there cost 0.87 dB, where the
   estimate had put the SNDR at about 34 dB. Noise and mismatch
   are not in that run, so the row is listed as not shown at ss_cold on transistors
   (sndr_ss_cold_transistors). The same fit of the eight sine parts at tt of the whole run of
   commit 7010f7d gives 37.33 dB. The fit was computed from the parts' tables outside the benches.

Agreement bench
---------------

The agreement bench holds the seven slices with the string, tap mux, bias and phase driver, and
sources with 100 ps edges in place of the control's enables and selects. One ngspice runs in pipe
mode under `espsub/agreement.py`, which stops the transient after each decision, reads the seven
dout lines and alters the seven inputs, so one frame is one bisection step for all seven slices.
After reset and two start-up frames, six halvings of a window of 2 LSB either side of the model's
transition leave each result within 1/32 LSB, first for the coarse transitions and then for
segment 4's fine ones.

Segment 4 with the select held
   Segment 4 is held for the fine step because its vr buses sit on the middle taps, where the
   string's source resistance is highest and the mux gates conduct least. At ss_cold its fine
   transitions lie -0.78, -0.72, -0.59 and -0.22 LSB from the model's for slices 1 to 4, whose
   coarse decision was 1, and +0.03, +0.47 and +0.59 LSB for slices 5 to 7, whose coarse decision
   was 0, so the fine decision leans towards the coarse sign with no select step at all. A hand
   run of the same deck with fixed inputs found vr1p, vr2p, vr1n and vr2n within 0.5 mV of their
   taps at the fine strobe. A hand run with segment 0 held, where every coarse decision is 0,
   gave +0.16 to +0.28 LSB for all seven fine transitions against the ideal ones (which lie within
   0.01 LSB of the model's there), and slice 3's coarse transition moved from +0.09 to +0.41 LSB
   as its fine overdrive in the frame before changed from -172 mV to +328 mV. Each decision at
   ss_cold therefore keeps part of the one before it, across the equaliser and across tracking.
   The model has no such term (its held charge at ss_cold is -0.04 mV), and the agreement row
   stays open beside the codes row at ss_cold.

Crossing runs
-------------

`make crossings` ran each block's shortest bench and the select_step part once at the three
crossing corners, every bench that holds a slice on the extracted slice (make crossings of this
delivery, before commit; the loop bench was rerun at the three corners after its arrays got the
slice's new pins).

.. list-table::
   :header-rows: 1

   * - Bench
     - ff, 85 C, 1.08 V
     - ss, -40 C, 1.08 V, passives bcs
     - ff, 85 C, 1.32 V, passives wcs
   * - loop, worse margin
     - 80.0 deg
     - 64.4 deg, stage 1 tail -0.013 V from saturation
     - 81.2 deg
   * - startup, reference current and vbp
     - 0.96 us and 1.00 us
     - 0.98 us and 1.01 us
     - 0.96 us and 1.00 us
   * - decision
     - 0.84 ns
     - 1.97 ns
     - not read: the bench's measure of stage 2's load found nothing (crossing_decision_measure)
   * - vrsettle, worst bus error 2 ns before the fine strobe and at equalise opening
     - 0.06 mV and 0.96 mV
     - 0.65 mV and 5.6 mV
     - 0.04 mV and 0.66 mV
   * - select_step, wrong codes and smallest stage 2 of a deciding slice
     - 0, 7.95 mV
     - 0, 2.52 mV
     - 0, 10.72 mV

At ss with passives at bcs the full-scale conversions of the select_step part, 0.28 LSB from slice 1's
or slice 7's fine threshold, leave only 2.5 mV to 3.9 mV on stage 2 at the fine strobe, with every
code right. The same part on the slice and mux before this delivery's change gave 3.7 mV to 4.5 mV
there and four wrong codes at the test levels (signoff sim at that corner, extracted slice), so the
small figure is not the change's. Its cause was not looked into.

CPU time
--------

CPU of one run as the bench printed it (cpu_s), from the whole run of commit 9219f76, in which
signoff ran eight benches side by side on 8 cores, so a run there costs about 10% to 30% more CPU
than the same run alone. Every bench that holds a slice simulates the extracted slice there.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU of one run
     - Target (plan)
   * - codes, one part
     - 635 s to 657 s (tt), 616 s to 642 s (ss_cold), 658 s to 684 s (ff_hot); 580 s for part 0
       at ss_cold with the routed control's delay
     - 7 min, missed (converter_cpu in signoff/pending)
   * - sine, one part
     - 627 s to 664 s (tt)
     - 7 min, missed
   * - offset, one sample
     - 110 s to 148 s
     - 60 s, missed (offset_cpu)
   * - decision
     - 83 s (ss_cold); 64 s alone (signoff sim)
     - 60 s, missed (decision_cpu)
   * - held_charge
     - 106 s (ff_hot)
     - none in the plan; a row of the project
   * - sampling_ramp
     - 110 s to 112 s
     - none in the plan; a row of the project
   * - loop
     - 1.0 s to 2.6 s
     - 10 s
   * - startup
     - 0.8 s
     - 20 s
   * - model
     - 151 s to 207 s a corner and clock
     - 5 min
   * - agreement
     - 719 s to 763 s, of which the model's block runs take 165 s to 214 s
     - 15 min
   * - logic
     - 11 s with the Verilator and Icarus builds
     - 1 min
   * - flow
     - 79 s
     - 10 min
   * - phase
     - 19 s to 24 s (signoff sim, before the second delivery's bias change; not rerun)
     - design bench
   * - control
     - under 1 s (signoff sim)
     - design bench
   * - vrsettle
     - 7.9 s (ss_cold, signoff sim)
     - design bench

CPU with the solver settings
   From the whole run of commit 2c5e5d3 (eight runs side by side, extracted slice, KLU,
   chgtol=1e-13, 100 ps step limit, with the gate boost): a codes part 362 s to 372 s at ss_cold
   and 391 s to 414 s at tt and ff_hot, a sine part up to 448 s, an offset sample 63 s to 97 s,
   agreement 831 s to 867 s (with fourteen boost generators), sampling_ramp 532 s to 655 s (at a
   50 ps step), decision 299 s in espsub's run and 578 s in the slice's own, model 132 s to 185 s,
   held_charge 162 s. The converter benches have been back at a 50 ps step since commit 55399de,
   where a codes part takes 582 s to 615 s at tt and ss_cold (whole run of commit 55399de, read
   while it ran), so KLU and the charge tolerance save little on their own.

CPU after the merge
   From the whole run of commit f7b1e81 (eight runs side by side on 8 cores, every finger merged):
   a codes part 263 s to 292 s, a sine part 280 s to 294 s, an offset sample 33 s to 64 s,
   agreement 537 s to 548 s, sampling_ramp 265 s to 373 s, model 178 s to 193 s a corner and clock,
   decision 200 s in espsub's run. `.ci/run` on a clean clone took 3,109 s (52 minutes). The landing
   CI of commit fdcec75, before the merge, took 4,964 s (83 minutes) on CI's machine.

CPU of the fourth delivery before the merge
   From the whole run of commit 3c3e72f (eight runs side by side on 8 cores, extracted slice): a
   codes part 596 s to 653 s, including the two duty-cycle parts, and a sine part 609 s to 632 s,
   against the 6-minute target; an offset sample 57 s to 67 s (target 60 s); decision 212 s at
   ss_cold with its three duty cycles (target 60 s); sampling_ramp 282 s to 406 s (target
   3 minutes); agreement 645 s to 672 s (target 8 minutes); model 116 s to 193 s; held_charge
   134 s; startup under 1 s. The table above holds the third delivery's figures.

CPU of the fifth delivery
   From the whole run of commit 950907d (eight runs side by side on 8 cores, extracted slice
   without preset selects): a codes part 322 s to 375 s, a select_step part 315 s to 347 s, a sine
   part 359 s to 380 s, an offset sample 42 s to 64 s, decision 212 s in espsub's run and 529 s in
   the slice's own, sampling_ramp 255 s to 350 s, agreement 566 s to 580 s, model 170 s to 204 s
   a corner and clock, held_charge 138 s, flow 116 s, logic 15 s, loop and startup under 2 s.
   vrsettle with its fifteen frames takes 276 s at ss_cold (signoff sim); it is a design bench and
   runs in `make crossings`, not in CI.

CPU of the sixth delivery
   From the whole run of commit 7010f7d (eight runs side by side on 8 cores, extracted slice): a
   codes part 291 s to 333 s, a select_step part 311 s to 342 s, a sine part 307 s to 325 s, and its
   post's transistor run of the routed control 228 s to 239 s more, an offset sample 42 s to 66 s,
   decision 210 s in espsub's run and 474 s in the slice's own, sampling_ramp 232 s to 316 s,
   agreement 537 s to 542 s, model 105 s to 197 s for each of its printed runs, held_charge 114 s,
   logic 13 s, loop and startup under 2 s. The flow bench now only times the routed control (under
   1 s); `make flow` routes it before the run in 108 s of CPU (make flow of the tree of commit bd9ce7d, run here).

Parallel fingers merged for simulation
   Magic writes every finger as a device of its own, so the drawn slice extracted to 311 MOS
   instances, each a PSP evaluation at every time point. `make extract` now takes Magic's netlist
   through `signoff extract` and `layout/merge_parallel.py` writes each set of parallel fingers
   (same four nets, model, width and length) as one instance with m fingers and their mean junction
   areas, leaves out the 20 dummies with every terminal on one net and the 32 shorted MIM units,
   and keeps every parasitic capacitor. The slice then holds 147 instances, and signoff matches
   the merged netlist against the schematic before any bench runs. The kit draws mismatch with a
   sigma over the root of m w l, so the spread is that of the fingers drawn one by one, though a
   seed draws other values. Codes part 6 at ss_cold at 45%, 50% and 55% duty took 313 s to 319 s
   of CPU against 593 s to 605 s with Magic's netlist, with the same codes and fine margins to
   0.01 mV, and the agreement bench at ss_cold took 542 s against 869 s with the same bisection
   (signoff sim of both netlists side by side, commit fdcec75). The slice's own sign-off still
   simulates Magic's netlist, so its decision bench is a check of the merge.

   The whole run of commit f7b1e81, with every finger merged, failed offset at ff_hot (4.31 mV,
   sigma 1.24 mV over 30 seeds, against 2.34 mV before) and linearity yield at ff_hot (82%). The
   kit draws its length and width mismatch (2 nm and 4 nm) once an instance, so merged fingers
   share one draw where Magic's fingers each drew their own, and at 0.13 um to 0.5 um that is 0.4%
   to 1.5% of current. The model's block runs also read each merged instance as one finger's
   width. Only fingers 1 um long or longer and the array switches are now merged (191 instances),
   and the block runs count m fingers' width. Offset at ff_hot is then 3.92 mV (sigma 1.07 mV) and
   the model's linearity yield at ff_hot 100% (signoff sim of the commit that made the change).
   That offset is close to its 4 mV, and it was not found how much of the rise from 2.34 mV comes
   from the merge of the long fingers and how much from the wider array switches.
   The unmerged short fingers cost CPU: a codes part took 389 s to 437 s and a sine part 436 s to
   498 s in .ci/run of commit 0801fb3, against 263 s to 294 s with every finger merged.

Solver settings of the converter benches
   A codes part spends nine tenths of its CPU evaluating devices. ngspice's rusage on a shortened
   copy of codes part 6 at ss_cold (reset, the lead-in and codes 48 and 49, KLU) gave 204 s of
   225 s in matrix load, 3.2 Newton iterations a time point, and 369 of 5,183 time points
   rejected. Each setting below was tried on that copy, run by hand from the deck that signoff wrote
   at commit 25e6589 (extracted slice, beside other runs on the machine). The last column is stage 2's
   output at the fine strobe for slice 1 in code 48, and for slices 1 and 2 in code 49.

   .. list-table::
      :header-rows: 1

      * - Settings
        - CPU
        - Time points
        - Iterations
        - Stage 2 at the fine strobe
      * - as landed (Sparse, 50 ps step limit)
        - 266 s
        - not counted
        - not counted
        - 34.8, 50.1, 43.6 mV
      * - KLU
        - 227 s
        - 5,183
        - 16,706
        - 34.8, 50.1, 43.6 mV
      * - chgtol=1e-13
        - 216 s
        - 4,507
        - 14,308
        - 34.7, 50.1, 43.5 mV
      * - abstol=1e-10 vntol=1e-5
        - 226 s
        - 5,181
        - 15,371
        - 34.8, 50.1, 43.6 mV
      * - all three
        - 182 s
        - 4,507
        - 12,989
        - 34.7, 50.1, 43.5 mV
      * - all three, 100 ps step limit
        - 124 s
        - 2,580
        - 8,799
        - 34.1, 50.0, 43.3 mV
      * - all three, 200 ps step limit
        - 111 s
        - 1,756
        - 7,290
        - 34.1, 49.7, 43.2 mV
      * - chgtol=1e-12 with the rest, 200 ps step limit
        - 101 s
        - 1,454
        - 6,482
        - 33.5, 49.1, 42.4 mV

   The same copy at tt with all three and a 100 ps limit gave 28.8, 33.3 and 34.2 mV, against 28.9,
   33.6 and 34.3 mV in the landed part. The sine bench is more sensitive to the step, because its
   input never rests. Sine part 0 at tt, run in full by hand, gave a worst error of 1 LSB and a worst
   distance of 0.584 LSB with every setting below, except the first, and power as follows: 4.9998 mW
   as landed, 4.9991 mW with all three and 100 ps, 4.9950 mW with 150 ps, 5.0107 mW with
   chgtol=1e-12 and 100 ps, and 5.0298 mW with chgtol=1e-12 and 200 ps (where the worst distance
   was 0.745 LSB). KLU stays out of the global options, because it breaks .noise.

Converter parts with the solver settings
   With KLU, chgtol=1e-13, abstol=1e-10, vntol=1e-5 and a 100 ps step limit, codes part 6 at
   ss_cold took 270.5 s of CPU against 594.4 s as landed, with every code right and a fine margin of
   34.08 mV against 34.24 mV, and no stage-2 output of a deciding slice moved by more than 0.7 mV
   (signoff sim, extracted slice, commits 7abb790 and 25e6589). Every codes part at ss_cold, with
   both duty-cycle parts, returned every code at 273 s to 313 s, the smallest fine margin 26.39 mV
   in part 2. Sine parts 0, 1, 3, 4 and 5 at tt took 344 s to 380 s, with worst errors of 1, 0, 0, 0
   and 1 LSB and 4.9946 mW to 4.9998 mW (5.0003 mW for part 3 in the whole run of commit 3c3e72f).
   Sine part 2 at tt stopped with 'timestep too small' at 345.5 ns, twice (signoff sim, commit
   7abb790). Without KLU it stopped at the same instant. Without abstol and vntol it ran through with
   a worst error of 1 LSB and 4.9942 mW in 393 s (hand run of the same deck, on a busy machine), so
   the converter benches now set KLU and chgtol=1e-13 only, with the 100 ps step limit. A 150 ps
   limit took sine part 0 from 365 s to 322 s, but codes parts 0 to 3 at ss_cold took 315 s to 363 s
   against 273 s to 280 s, with fine margins 0.2 mV to 0.3 mV lower (signoff sim, abstol and vntol
   set). The load of the machine changed between those runs, so that comparison is not clean.
   With those settings, codes part 2 at ss_cold returned every code with a fine margin of 26.41 mV in
   354 s, the duty-cycle part at 55% every code with 27.58 mV in 351 s, and sine part 3 at tt a
   worst error of 0 LSB and 4.9995 mW in 357 s (hand runs of the decks that signoff wrote, with the
   options line changed). Those three runs shared the machine with other work, so their CPU is an
   upper figure. The other parts and ff_hot were not rerun with the final settings.

Offset bench with the solver settings
   The offset bench takes KLU, chgtol=1e-13, abstol=1e-10 and vntol=1e-5 and keeps its 50 ps step limit. Five seeds at tt
   moved by under 1 uV (from -0.0770, 0.1023, -0.2184, -0.3895 and -0.0721 mV) and took 45 s to
   54 s of CPU against 59 s to 64 s (signoff sim of commit 25e6589 and hand runs of its decks). All
   30 seeds at ff_hot, where seed 22 once stalled, converged, with a magnitude of the mean plus 3 sigma of 2.36 mV,
   at 47 s to 81 s a sample on a busy machine (signoff sim, commit 0d54209). Two of those seeds run
   by hand without the new settings moved by under 0.5 uV and took 84 s and 75 s against 47 s and
   81 s, so the saving at ff_hot is within the scatter of a shared machine.
   abstol and vntol were then taken out of the offset bench as well, because they stalled sine
   part 2 in the converter benches and the offset bench was not run with them at ss_cold; the
   offset bench keeps KLU and chgtol=1e-13 only. That setting was not run on its own before the
   whole CI run.

Fewer, wider fingers in the kit model
   The planned lever was fewer, wider fingers, the tails and injection sources first. The kit's PSP
   model does not scale a single finger's current with its width: at tt, 0.28 V of gate voltage and
   0.2 V on the drain, one 19.42u by 1u NMOS finger carries 1.37 times the current of two 9.71u
   fingers, and one 38.84u finger 1.80 times that of four fingers, while a 19.42u device with ng=2 carries
   exactly twice a 9.71u finger (DC runs of single devices). Over 0.22 V to 0.36 V of gate voltage
   the ratio for 19.42u is 1.24 to 1.52 at tt, 1.47 to 2.03 at ss and 1.15 to 1.27 at ff, and a
   16u PMOS finger carries 5% to 9% less per micron than an 8u one at tt. Magic extracts every drawn finger as a device
   of its own width, so a wider drawn finger is a different current source in the extracted slice
   and the tails and injection would no longer copy the bias reference. The tail fingers stay at
   9.71u and the injection fingers at 8u. The pairs and stage 1's loads could be drawn in fewer
   fingers under 10 um, which would remove 20 of the slice's 311 devices, about 6%, and was not
   tried.

Whole CI run
------------

The landing CI of commit 25e6589 passed in 5,526 s (92 minutes) on CI's own machine, where the
same tree took about 77 minutes here. `.ci/run` on a clean clone of commit 2c5e5d3 (8 cores,
empty HOME), with KLU, chgtol=1e-13 and a 100 ps step limit in the converter benches and the
slice's sign-off run beside the converter's, took 4,168 s (69 minutes), its espsub spec group
3,701 s. Every codes part at every corner returned every code, the power row held at 4.8256 mW to
4.8323 mW in seven sine parts, and the coarse setup, decision, loop, startup, model, logic and flow
rows were met. It ended SIGNOFF FAIL: sine part 0 at tt stopped with 'timestep too small' at the
lead-in's fine strobe (105.5 ns), which a 50 ps step limit cures (hand run of that deck), and the
gate boost failed offset, agreement and fine_margin at ss_cold (Input switch gate boost, tried
and taken out). The comparator slice gave SIGNOFF PASS. Commit 55399de takes the boost out and
goes back to a 50 ps step. The landing CI of commit fdcec75 failed in 4,964 s (83 minutes) on
CI's machine, on agreement at ss_cold (Coarse threshold held the plates' fine reference at
ss_cold).

`.ci/run` on a clean clone of commit f7b1e81 (8 cores, empty HOME, every finger of the slice
merged) took 3,109 s (52 minutes), its espsub spec group 2,375 s. Every codes part at every corner
returned every code, fine margins at ss_cold were 27.00 mV to 34.62 mV, the eight sine parts gave
1 LSB or less at 4.894 mW to 4.900 mW, agreement was 0.156, 0.094 and 0.156 LSB at tt, ss_cold and
ff_hot, and decision time 1.899 ns. It ended SIGNOFF FAIL on offset and linearity yield at ff_hot,
which the merge of short fingers caused (Parallel fingers merged for simulation), and on the
ladder fault, whose row then failed without it. The comparator slice gave SIGNOFF PASS. The
specification's 30-minute aim is missed and listed as ci_time.

`.ci/run` on a clean clone of commit a7f58af (8 cores, empty HOME, slice without preset selects,
the select_step rows in the configuration) took 3,313 s (55 minutes). espsub ended SIGNOFF OPEN
with 22 of 24 spec items passed; the two that failed, sampling_lag and sampling_spread at ss_cold,
are on the pending list, and the faults passed 3 of 3. The stretch row linearity_40msps was not
measured at tt and ss_cold (Held-charge bench at 160 MHz). The comparator slice gave SIGNOFF PASS.
`.ci/run` on a clean clone of commit 950907d took 3,394 s (57 minutes), with the same verdicts and
the stretch rows measured at every corner.

`.ci/run` on a clean clone of commit 7010f7d (8 cores, empty HOME, the routed control counted in the
power at typical) took 3,439 s (57 minutes), its espsub spec group 3,001 s; the flow now routes the
control in `make test` before signoff runs. espsub ended SIGNOFF OPEN with 24 of 26 spec items
passed; the two that failed, sampling_lag and sampling_spread at ss_cold, are on the pending list,
and the faults passed 3 of 3. The eight sine parts gave 4.837 mW to 4.843 mW of supply and string
and 4.945 mW to 4.961 mW with the routed control, whose codes matched the converter's in every part.
The comparator slice gave SIGNOFF PASS. The README's results come from this run. `.ci/run` on a
clean clone of commit c953c87, which adds one shared window mean for the two power figures and the
documents, took 3,560 s (59 minutes) with the same verdicts and the same power figures. Commit
df43865 after it changes only how the view writer counts cells; its views were compared byte for
byte with those before, and it had no whole run.
