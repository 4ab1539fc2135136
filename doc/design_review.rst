Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements and
the plan. They worked concrete cases by hand and reported the faults below, each with its failing
case. The plan was changed for every one of them. A second reading of the plan added D1 and D2.
The last column names the run that covers each case, and says which runs are not built yet.
"Whole run" is the whole sign-off run of 2026-12-22, with the comparator slice extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Code 1 centre at ss_cold. Slice 1 sees +102 mV in the coarse step and -7.8 mV in the fine
       step. Both stages rail in the coarse step, a railed output recovers at about 0.1 V/ns, and
       stage 2 still has the coarse sign at the fine strobe, so the code reads 0.
     - high
     - An equalising switch across each stage's outputs from 1 ns after the coarse strobe to 1 ns
       after the vr connect, a clamp across the outputs, the tap mux 0.5 ns ahead of the vr
       connect, and the fine strobe 5.5 ns after it.
     - The recovery case of the decision bench (full-scale overdrive, then 3.9 mV of the other
       sign) runs with the decision row at ss_cold on the extracted slice. The codes bench covers
       codes 1, 7, 39 and 56 with the rest, at every corner; at ss_cold on the extracted slice it
       misses in parts 1 to 6 (see S4 and the design notes), so R1 is open in the converter.
   * - R2
     - Code 0 centre at ff_hot. Stage 1 outputs rail to vdd, and the PMOS of the off feedback gate
       leaks about 0.16 nA a square into the floating top plate, 1.1 LSB over 9 ns.
     - high
     - The clamp keeps every output 0.25 V inside vdd, the loads hold the output common mode
       between 0.5 V and 0.9 V, and the feedback switches are 0.3 um wide and 0.5 um long.
     - The held_charge bench holds a full-scale coarse overdrive through a whole conversion at
       ff_hot, a row of the project's configuration (0.0075 LSB against 0.1 LSB, held_charge,
       ff_hot, schematic), and the codes bench at ff_hot. The ff, 85 C, 1.08 V crossing ran the
       short benches (make crossings).
   * - R3
     - The offset budget used A/(A-1) for the stored offset and left out the coupling divider, so
       its 30-seed statistic failed 4 mV in about 65% of draws.
     - high
     - Budget 0.95 mV sigma with A/(1+A), a latch pair of four times minimum area, and a coupling
       capacitor five times stage 2's input.
     - The offset bench prints A1, A2, beta2 and alpha beside the offset, and the offset row runs
       30 seeds at every corner. It is not met yet.
   * - R4
     - A load at 0.1 uA a square gives a stage gain of about 3.75, not 5, and tail and injection
       mirrors at unlike drain voltages move the load current.
     - medium
     - Loads near 0.5 to 1 uA a square, tail and injection built from fingers of the bias
       reference, gains taken from the operating point.
     - The loop bench prints gm, gds and gain of each stage at every corner.
   * - R5
     - The decision budget summed to the 4 ns limit, and the bench strobed at a time the
       converter never used.
     - medium
     - The coarse strobe is a phase driver delay of 3 ns after the tap connect, used by the
       converter and the decision bench alike, and each tail carries 50 uA.
     - The decision bench drives the slice through the phase driver at ss_cold with res and cap
       at wcs.
   * - R6
     - With 0.4 ns between az1 and az2, stage 1 passes only 46% of a change before az2 opens, so
       half of az1's injection stays and a moving input is taken 0.3 ns early.
     - medium
     - A 2 ns gap, at least three stage 1 time constants, and the sine bench takes the sampling
       instant at the az2 edge that it measures.
     - The sine bench measures the az2 edge. It found the input taken 1.4 ns early, because
       stage 1 and stage 2's autozero loop were slow, and the stages were changed (design notes).
       The sampling_ramp bench is the ramp-against-DC case on one slice, with the sampling_lag
       row of the project's configuration. The lag is over its limit (signoff/pending).
   * - R7
     - The CPU plan left out the model's mismatch runs, the model fault's reruns and the
       bisection count, so CI would run past its time.
     - medium
     - The model takes the offset sigma from one operating point run, the model fault changes a
       value that a short block run reads, and every bench prints its CPU time.
     - Every bench prints cpu_s. The codes bench at ss_cold is timed in the design notes.
   * - R8
     - d_cosim adds its own 1 ns on top of the bridges, so the tap select moves 1.2 ns after the
       state edge.
     - low
     - The d_cosim instance and every bridge set delay, rise and fall to 100 ps.
     - The sine bench prints the tap select's delay from the clock edge.
   * - D1
     - The previous code is 0 and the input is near code 60. The control's routed clock-to-select
       delay at slow, 1.08 V is 1 to 2 ns, so the mux can move seven taps after an equaliser that
       is timed from the clock has opened.
     - high
     - Every phase driver edge is timed from the control's own state outputs, which leave the
       same register bank as the selects, so a slow control shifts the whole frame and the vr
       connect always follows the select. The fine decision must still finish before the next
       clock edge, which holds for a control delay under about 2.5 ns at tt.
     - The flow bench constrains every control output to settle within 2 ns of its clock edge at
       the slow corner with a 5% derate, and gives 1.91 ns for sel (signoff sim). The row
       codes_routed_control runs codes part 0 at ss_cold with every control output delayed by that
       1.91 ns, and returned every code (signoff sim). Both run in the whole CI run.
   * - D2
     - rst_n rises close to a clock edge with normal skew between the I and Q macros. One leaves
       reset an edge before the other, and their valid strobes never coincide again.
     - medium
     - rst_n must be released synchronously to clk, with the setup and hold of the control's
       registers, as the port table states. A synchroniser in each macro would not cure it.
     - The logic bench resets one control in mid-frame while it runs, releases both controls
       from reset on the same edge, and checks that their valid strobes coincide (logic_bench, 0 failures,
       signoff sim). The flow times rst_n's release by recovery and removal checks at both
       corners.

Second round
------------

The first converter ran at typical and showed three faults of the plan (S1 to S3). The plan was then
changed so that the frame is timed by both clock edges, the offset budget is redone from the kit's
mismatch data and the converter rows run in eight parts. A second reading of the changed plan, with
the landed netlists for sizes, added S4 to S6.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ss_cold. The beta multiplier gives 6.1 uA against 10 uA at tt, and the phase driver's
       current-starved delays stretch with it, so the coarse strobe runs past the next state edge
       and never fires inside the frame.
     - high
     - Every settling interval is bounded by clock edges. The phase driver gates its buffered
       clock with the control's registered state through latched enables, and static gates only
       order the switches.
     - The phase bench prints every window edge against its clock edge at the three corners and with
       45% and 55% duty (0.23 ns to 0.59 ns after its edge, signoff sim). The codes bench frames
       every conversion at ss_cold from these edges (whole run of commit e0c48fc), where six of
       eight parts still miss in the fine step (codes_every_corner in signoff/pending).
   * - S2
     - tt, 30 seeds. The offset row gives 13 mV, because the latch's 0.6 um by 0.13 um input pair
       alone has 20 mV of sigma, its cross-coupled pairs add as much again, and G is 6.1.
     - high
     - The offset budget counts every latch pair with the kit's mismatch coefficients and is held
       at the corner with the lowest G.
     - The offset bench prints G, alpha, A1, beta2 and A2 and runs 30 seeds at every corner (whole
       run of commit e0c48fc: 2.07 mV at tt, 1.64 mV at ss_cold, extracted slice; at ff_hot one
       seed stops with 'timestep too small', so the row is not measured there and is in
       signoff/pending). A latch-alone run is in the design notes (2.6 mV sigma at tt).
   * - S3
     - One 64-conversion run of the converter costs about 57 CPU minutes, so a whole CI run took an
       hour before any layout, model or logic.
     - high
     - The codes and sine rows run in eight parts of eight conversions, side by side, at reltol
       1e-3, and every bench has a CPU target.
     - The codes and sine rows run in eight parts at reltol 1e-3 and every bench prints cpu_s.
       One part costs 576 s to 706 s with the extracted slice (whole run of commit e0c48fc), over the 7-minute target
       (converter_cpu in signoff/pending).
   * - S4
     - ss_cold, 45% duty. A sampling sequence started at the rising edge ends about 3.8 ns later and
       leaves 1.2 ns before the coarse strobe, and stage 1's tail is out of saturation, so its time
       constant is 1.34 ns.
     - high
     - The sampling sequence starts at the falling edge in state 0, the az1 to az2 gap is at least
       three stage-1 time constants and at most 2.5 ns at ss_cold, stage 1's tail stays saturated,
       and tracking lasts 10 ns.
     - The decision bench's tracking case (full scale of the other sign before) prints
       tracking_recovery_ns at ss_cold (1.91 ns, no wrong decision, whole run of commit e0c48fc,
       extracted slice; with the earlier narrow feedback switches and a started bias it gave a wrong
       bit, see the design notes); the
       phase bench prints the az1 to az2 gap (2.23 ns at ss_cold, signoff sim) and the loop bench the stage-1
       tail margin (+0.013 V at ss_cold, loop, whole run of commit e0c48fc) and tau1 (0.69 ns at
       ss_cold, so the gap is 3.2 time constants; loop, whole run of 2026-12-22, schematic
       preamplifiers). The converter's fine step at ss_cold on the extracted slice still misses in
       six of eight parts (codes, whole run of commit e0c48fc); the cause is in the design notes.
   * - S5
     - ff_hot. With G of 12 at tt, ff_hot has 8.3, and the latch's three pairs and stage 2 give
       9.4 mV, so 3 sigma at the input is 3.8 mV before any mean.
     - high
     - G of 12 or more at ff_hot, with beta2 taken on the real stage-2 input.
     - The offset bench prints G at ff_hot: 4.0 to 4.2 against 12 (whole run of commit e0c48fc,
       extracted slice). One ff_hot seed stops with 'timestep too small', so the offset row is not
       measured there; the other 29 give 3.17 mV, on the latch's own sigma; G is listed as offset_gain in
       signoff/pending.
   * - S6
     - The converter rows carried no part split, and the CPU targets were two to three times below
       the measured costs, so a whole run would take 60 to 65 minutes on 8 cores.
     - medium
     - The part split is in the locked rows, and the targets follow the measured costs.
     - The part split is in the locked rows and signoff runs the parts side by side. The CPU table
       and the wall time of the last whole CI run are in the design notes.

Third round
-----------

The third delivery left the fine step at ss_cold, the sine at tt and agreement at ss_cold open, and
CI at 90 to 96 minutes. Review runs on copies of the decks that signoff wrote, and a second reading
of the revised plan, gave T1 to T11. "This delivery's run" is the whole `.ci/run` named in the
design notes' last section.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Sine at tt. Three parts of eight give 2 LSB, judged against the input at the az2 edge,
       while the converter takes the input about 1 ns before that edge as a pure delay.
     - high
     - The sampling instant is an aperture delay from the falling clock edge at the clk pin,
       stated as 1.22 ns from the sampling_ramp bench at tt, and the sine bench judges at it.
     - function_typical in eight parts; sampling_lag at every corner (open at ss_cold).
   * - T2
     - Codes part 6 at ss_cold, code 48. The arrays' own kick leaves the top plates 15 mV off when
       equalise opens, and stages with cut-off loads integrate it into a wrong fine decision.
     - high
     - Reference window on the clock edge, earlier fine switches, wider mux gates and reference
       switches, a string of half the impedance, and common-mode sinks in both stages while
       equalise is closed.
     - codes_every_corner, codes_duty_45 and codes_duty_55 at ss_cold; fine_margin; the decision
       bench's kick and load currents; vrsettle. The kick condition is open (latch_reset_kick).
   * - T3
     - ss_cold. The loop bench's load shares are about twice the converter's.
     - medium
     - The loop bench carries the slice's own switch sizes; it does not yet sit at the converter's
       operating point.
     - loop_stability at every corner; open as loop_operating_point.
   * - T4
     - ss_cold with the routed control. sel moves after the fine switch has closed, which the
       benches' 100 ps delay hid.
     - medium
     - Every converter bench runs with the routed control's delay of sel at every corner and part
       (1.84 ns since the coarse latches).
     - codes, sine and the duty rows.
   * - T5
     - CI took 90 to 96 of its 120 minutes; a busier machine passed the 20-minute time-outs.
     - high
     - Fewer extracted devices, shorter offset and agreement searches, and time-outs of three
       times each bench's wall time.
     - The CPU table and the wall time in the design notes; ci_time and the CPU rows in
       signoff/pending.
   * - T6
     - Slow corner, 55% duty. The coarse thermometer misses the control's setup, with the strobe
       gate delay not counted.
     - medium
     - The raw coarse thermometer goes through latches open while the clock is high in state 2,
       and a two-level decoder that mends single bubbles by a vote of three replaces the count of
       ones behind them.
     - flow_coarse_setup; codes_duty_55.
   * - T7
     - ss_cold, 45% duty, a seven-segment select step with the routed delay. No bus time constant
       settles the top plates to 1 mV by the time equalise opens.
     - high
     - 1 mV at equalise opening is asked only for the arrays' own kick; after the worst step the
       top plates must settle by 2 ns before the fine strobe.
     - vrsettle (0.36 mV for the kick at equalise opening, 0.22 mV at 18 ns after the step);
       codes_duty_45, part 0.
   * - T8
     - A 16 mV floor at the fine strobe asks less than the decision row's own input.
     - high
     - The floor is stage 2's output for the decision row's 3.9 mV at the same corner.
     - fine_margin (22.47 mV at ss_cold, decision bench on the extracted slice).
   * - T9
     - Keeping every slice's loads on through the fine step needs a load share near 0.7.
     - high
     - No-cut-off is asked of every slice only while equalise is closed, and of deciding slices
       afterwards.
     - The decision bench's min_load_ua and deciding_load_ua; offset at every corner.
   * - T10
     - The named CPU levers could not reach 5 minutes a part.
     - high
     - Targets of 6 minutes a part, 60 s an offset sample, 8 minutes an agreement run and 3
       minutes a sampling-ramp run.
     - The CPU table in the design notes; converter_cpu, offset_cpu, decision_cpu and
       sampling_ramp_cpu in signoff/pending.
   * - T11
     - A sampling_lag row re-based at tt reads zero there, and the pure delay was shown at tt only.
     - high
     - The aperture delay is a stated constant; the sampling-ramp bench measures two slopes of
       both signs at two slices at every corner, and sampling_spread holds the spread within
       0.1 ns.
     - sampling_lag and sampling_spread at every corner (both open at ss_cold, where the spread
       is 1.34 ns).
   * - T12
     - ss_cold, -253.9 mV after +480 mV: vr2p falls onto tap 2 too slowly, three codes wrong.
     - high
     - Preset wired at the top level, no selects on the buses; wider helper devices in the mux.
     - codes_select_step, codes_select_step_duty; vrsettle.
   * - T13
     - Power at tt with the routed control counted: 4.842 mW and 0.165 mW, over 5 mW.
     - medium
     - Clock tree of buf_2 without dummy loads, no port buffers, code registers on a gated clock.
     - power_with_control and routed_control_codes at every sine part.
