# espsub

espsub is a 6-bit, 25 MS/s, fully differential two-step subranging ADC for the I or Q baseband of a
narrowband receiver, on IHP SG13G2 with sg13_lv devices (1.08 V to 1.32 V, -40 C to 85 C). One
rppd resistor string gives both the coarse thresholds and the fine range. Seven comparator slices,
each with its own pair of 3-bit cap_cmim arrays, make the coarse decision on the sampled charge,
then are preset between the two taps of the selected segment, so that the fine step is a flash
too. There is no op-amp and no separate sample-and-hold. The technique follows J. Doernberg,
P. R. Gray and D. A. Hodges, "A 10-bit 5-Msample/s CMOS Two-step Flash ADC", IEEE Journal of
Solid-State Circuits, April 1989, sections IV to VI, scaled to a 3+3 split.

```
 vinp, vinn ──────────────────────┐
                                  ▼
 vrefp ─┬── ladder ── tap 1-7 ──► ┌─────────────┐  dout 1-7   ┌─────────────┐
        │      │                  │ slice 1..7  ├────────────►│  control    ├──► code[5:0], valid
 vrefn ─┘      │                  └──▲───────▲──┘             │  (d_cosim)  │◄── rst_n
               │       vr1, vr2      │       │                └──┬─────┬──▲─┘
               └──► tap_mux ─────────┘       │         sel[7:0]  │     │  │ clk_buf
                       ▲                     │                   │     │  │
                       └─────────────────────┼───────────────────┘     │  │
                 sample, coarse, fine, az1,  │  enable_track, _coarse, │  │
                 az2, equalise, strobe       │  _fine, _reference      ▼  │
                                             │               ┌────────────┴─────┐
                                             └───────────────┤ phase_driver     │◄── clk
                                                             └──────────────────┘
                                                     bias ──► vbn, vbp (every slice)
```

Each slice holds two arrays (4C, 2C, C and a terminating C of 10 fF units), two capacitively
coupled preamplifiers with diode loads and PMOS current injection, a regenerative latch and an SR
hold. Slice k compares against taps k and 8-k in the coarse step and has the fine preset k: the top
level wires the reference pin of each group of its arrays to vr2 where the group's bit of k is set
and to vr1 where it is clear. The phase driver's fine line then connects the groups to those pins.

## Results

Each figure names the bench, corner and view that made it. "Whole run" is the whole sign-off run
that `.ci/run` made on a clean clone of commit 7010f7d on 2026-12-25 (`signoff run
signoff/espsub.toml` and `signoff run signoff/comparator_slice.toml`), in which every bench that
holds a comparator slice simulates the drawn slice extracted (capacitance only) and the other blocks
from their schematics; signoff's own table labels such results "schematic", because part of the
circuit is. Model figures come from the numpy model with its parameters taken from block runs of
the same netlists at the same corner. `doc/datasheet.rst` holds more figures by corner.

| Figure | Specification | Result | Run and view |
|---|---|---|---|
| Codes at code centres, eight parts of eight | every code in order | 0 wrong in every part at tt, ss_cold and ff_hot, and in part 0 at ss_cold with 45% and 55% duty | codes, whole run, extracted slice |
| Codes after full-scale conversions of the other sign (select steps of five to seven segments) | every code | 0 wrong at tt, ss_cold and ff_hot, and at ss_cold with 45% and 55% duty | select_step, whole run, extracted slice |
| Worst error of a -1 dBFS 4.9 MHz sine, judged at the stated sampling instant | 1 LSB or less | 0 LSB in four parts, 1 LSB in the other four | sine, tt, whole run, extracted slice |
| Power, supply and string, control in d_cosim | 5 mW or less | 4.837 to 4.843 mW in all eight parts | sine, tt, whole run, extracted slice |
| Power of the whole macro: supply and string with the routed control | 5 mW or less | 4.945 to 4.961 mW in all eight parts, of which the control draws 107.8 to 118.8 uW; the routed control returns the converter's codes in every part | sine with its post's transistor run of the routed control, tt, whole run |
| Decision time, 3.9 mV after autozero, at 45%, 50% and 55% duty | 4 ns or less at ss_cold | 1.90 ns | decision, ss_cold, whole run, extracted slice |
| Residual offset, magnitude of the mean plus 3 sigma of 30 seeds | 4 mV or less | 2.33 (tt), 2.35 (ss_cold), 3.52 (ff_hot) mV | offset, whole run, extracted slice |
| Autozero loop phase margin, worse stage | 60 deg or more | 78.2 (tt), 64.7 (ss_cold), 79.7 (ff_hot) deg | loop, whole run, schematic preamplifiers |
| Bias start-up | 2 us or less | 0.96 to 0.97 us | startup, whole run, schematic |
| Linearity yield, 200 model instances with INL and DNL within 0.5 LSB (best-fit INL) | 99% or more | 100% at every corner, also at 40 MS/s | model, whole run, block runs on the extracted slice |
| SNDR of a -1 dBFS 4.9 MHz tone, 1st percentile of 200 model instances (comparator noise is a .noise estimate) | 34 dB or more | 36.34 dB at the worst corner (ff_hot); the model leaves out the level-dependent aperture delay at ss_cold (model_aperture_level in signoff/pending). On transistors at ss_cold, without noise or mismatch, the tone's 64 conversions give 35.89 dB by a three-parameter sine fit, against 36.76 dB for an ideal quantiser at the same instants; no run holds noise and mismatch there (sndr_ss_cold_transistors in signoff/pending) | model, whole run; sine, ss_cold, signoff sim of commit 7010f7d, extracted slice |
| Agreement of seven coarse and segment 4's seven fine transitions with the model | 0.25 LSB or less | 0.156 (tt), 0.094 (ss_cold), 0.156 (ff_hot) LSB | agreement, whole run, extracted slice and model |
| Logic bench and reset test | no failure, no unknown output | 0 failures, 0 unknown outputs | logic, whole run, RTL |
| Routed control, slow and fast corners with a 5% derate | no negative slack, no routing violation | setup 0.281 ns, hold 0.126 ns, 0 violations | flow, whole run |
| Coarse latches' setup with the strobe gate delay at 55% duty | no negative slack | 0.628 ns | flow, whole run |
| Stage 2 at the fine strobe, deciding slices | 22.47 mV or more at ss_cold | 30.36 mV | codes, ss_cold, whole run, extracted slice |
| Held charge over a conversion | 0.1 LSB or less | 0.010 LSB | held_charge, ff_hot, whole run, extracted slice |
| Sampling instant against the stated one (clock edge plus 1.22 ns) | 0.57 ns or less | +0.115 ns (tt), -0.884 ns (ss_cold, not met), -0.069 ns (ff_hot) | sampling_ramp, whole run, two extracted slices |
| Spread of the sampling instant over slopes and levels | 0.1 ns or less | 0.088 ns (tt), 1.135 ns (ss_cold, not met), 0.021 ns (ff_hot) | sampling_ramp, whole run |
| Stretch: SNDR 36 dB, linearity yield at 40 MS/s | printed, not gating | 36.34 dB worst corner at 25 MS/s; 100% at 40 MS/s | model, whole run |
| Slice layout | zero DRC errors, LVS match, decision time extracted | both, decision 1.89 ns extracted at ss_cold; SIGNOFF PASS | signoff run signoff/comparator_slice.toml, whole run |

The rows that are not met yet, and every part of the specification that is not built yet, are
listed with their reasons in `signoff/pending`. CI prints that list after each run.

![Sine at tt, part 0](doc/sine_tt.png)

The sine plot is part 0 of the sine bench at tt with the extracted slice and the started bias (the
whole run's table, drawn by `python3 -m espsub.plot` as `make sim` does): the lead-in conversion and
eight more, each code drawn at its measured az2 edge.

![Comparator slice layout](doc/comparator_slice_layout.png)

The picture is written by the layout script itself (`layout/comparator_slice.py --png doc/comparator_slice_layout.png`) from the GDS that it draws.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | input | analog input, 1.0 Vpp differential around 0.6 V, from a 200 ohm source |
| vrefp, vrefn | input | string ends, 0.85 V and 0.35 V, each from a source of 2 ohm or less (the benches drive each through 2 ohm); the string draws about 0.63 mA from vrefp into vrefn (0.317 mW of reference power over 0.5 V, sine bench at tt), so a higher source impedance shrinks the full scale and moves the code centres near both ends |
| clk | input | 100 MHz clock, duty cycle 45% to 55% |
| rst_n | input | active-low reset, asserted asynchronously, held low over at least one rising clock edge; it must be released synchronously to clk, meeting the setup and hold of the control's registers, so that the I and Q macros leave reset on the same edge. After power-up it stays low until the bias has settled, 0.96 us after the start of a 1 us supply ramp (startup, whole run). The benches release it seven clocks after a 10 ns ramp for run time, when vbn has settled within 2% and vbp is still a few millivolts high; vbp is within 2 mV 141 ns to 153 ns after that ramp at every corner (a copy of the startup deck with a 10 ns ramp) |
| code[5:0] | output | output code, offset binary, held from one valid to the next |
| valid | output | data-valid strobe, high for one clock in four |
| vdd, vss | supply | 1.08 V to 1.32 V |

## Conversion frame

A conversion takes four clocks (40 ns). Every settling interval starts and ends on a clock edge, so
it is the same at every corner to within the duty cycle. The phase driver forms the strobe and
equalise windows by gating its buffered clock with the control's registered enables, each held in
a latch while the clock could pass it. Tracking runs through a flip-flop on the falling edge, and a
flip-flop on the rising edge moves the arrays from their taps to the references. Gate delays only
order the switches inside a window. Times run from the rising edge that starts state 1.

| Time | Edge | Event |
|---|---|---|
| -5 ns | fall, state 0 | tracking ends: az1 opens, az2 opens a gate chain later, then sample opens and the arrays go to their taps; the input is taken the aperture delay (1.22 ns at tt) after this edge at the clk pin |
| 5 ns | fall, state 1 | coarse strobe rises |
| 10 ns | rise, state 2 | coarse strobe falls and the SR latch holds dout; the control's coarse latches open and sel moves; the arrays go to vr1 and vr2 by preset; equalise closes |
| 15 ns | fall, state 2 | equalise opens |
| 20 ns | rise, state 3 | fine strobe rises |
| 25 ns | fall, state 3 | fine strobe falls; the arrays go back to the input and both stages autozero |
| 30 ns | rise, state 0 | the control registers the fine thermometer; code = 8c + f and valid are output |

The control's clock-to-output delay only has to settle an enable within half a clock. The tap
select moves at that delay after 10 ns, so the routed control must keep it under 2 ns at its slow
corner to leave the vr buses 8 ns before the fine strobe.

The coarse decision reaches dout up to 4 ns after the falling edge in state 1, which at 55% duty,
with the strobe's gate delay, is just before the rising edge that starts state 2. The control
therefore takes the coarse thermometer through seven latches that are open while the clock is high
in state 2 and close at its falling edge, 5 ns before the fine strobe can move dout. A late decision
passes straight through to sel. Each coarse bit is mended by a vote of itself and its two
neighbours, and sel marks the top of the mended thermometer, so a single bubble is mended. A bubble
two or more slices wide sets more than one bit of sel, and the mux joins those taps for that
conversion; with the coarse thresholds 125 mV apart, offsets cannot cause one. The fine thermometer
is decoded by counting ones, so a single bubble moves the code by one at most. sel holds tap 0 and
the code keeps its reset value until the first coarse decision.

| Figure of the routed control (flow bench) | Value |
|---|---|
| cells, including the clock tree of sg13g2_buf_2 | 197 |
| worst setup slack, slow and fast corners, 5% derate | 0.281 ns |
| worst hold slack | 0.126 ns |
| detailed-routing violations | 0 |
| clock to output of sel, slow corner | 1.719 ns |
| clock to output of the window enables, slow corner | 0.701 ns |
| the flow's power estimate at its typical corner, inputs toggling at a quarter of the clock | 134 uW |
| coarse latches' setup at 55% duty, decision 4.46 ns after the falling edge, slow corner | 0.628 ns |

The control's power in the power_with_control row is not the flow's estimate but the sine post's
transistor run of the routed control (107.8 uW to 118.8 uW over the eight sine parts at tt, whole run).

Every converter bench delays every control output by the 1.72 ns of sel in place of 100 ps, at every
corner and part, because a shorter delay moves sel before the arrays reach the references and hides
their second kick.

At 55% duty the falling edge in state 1 comes 0.5 ns late and the coarse strobe rises 0.46 ns after
it at ss_cold, so a decision at its 4 ns limit reaches dout 9.96 ns after the rising edge of state 1.
The coarse latches still have 0.628 ns of setup to their closing edge at the flow's slow corner
(row flow_coarse_setup), and sel follows such a late decision within the 2 ns budget.

The constraints are in `flow/espsub_control.sdc`. dout is launched from both clock edges, because
the coarse strobe opens at the falling edge and the fine strobe at the rising edge, and each register
bank is timed only from the strobe that feeds it. rst_n is timed as an input released by a register
on the same clock within 2 ns.

## Views

| View | Files | Comment |
|---|---|---|
| Schematic | `spice/*.spice` | one block a file, hand-written SPICE with the reason for each size |
| Layout | `layout/comparator_slice.py` | the comparator slice, drawn from the kit's PCells by one klayout.db script into `build/gds/comparator_slice.gds` |
| Extracted | `make extract`: Magic's extraction of the slice's GDS through `signoff extract`, then `layout/merge_parallel.py` | every bench of `signoff/espsub.toml` that holds a slice simulates the extracted slice (capacitance only) with each transistor's parallel fingers written as one instance; the slice's own sign-off simulates Magic's netlist as it is |
| Control | `rtl/espsub_control.sv` | synthesisable SystemVerilog |
| Control testbenches | `benches/control_bench.sv`, `benches/control_reset.sv`, `espsub/logic.py` | Verilator testbench around the model and Icarus reset test |
| Control flow | `flow/` | the stock OpenROAD flow's design configuration, constraints and report script, built into `build/flow`, and `spice_view.py`, which writes the routed control as a transistor netlist of the kit's standard cells with each net's capacitance from the flow's SPEF (`build/flow/espsub_control_routed.spice`, generated) |
| Co-simulation | `rtl/espsub_control_cosim.sv`, `spice/control_cosim.spice` | the control in ngspice through d_cosim and Verilator |
| Benches | `benches/*.sp` | plain ngspice decks; `converter_frame.inc` and `slice_frame.inc` hold the lines that the converter benches and the slice benches share |
| Measurements | `espsub/` | decoding, wrong codes, worst error, worst distance and power, the routed control's transistor run for the sine bench's power (`control_power.py`), the error model (`model.py`), its block runs (`blocks.py`), INL, DNL and SNDR (`linearity.py`) and the agreement bench's bisection (`agreement.py`), with tests in `tests/` |
| Sign-off | `signoff/espsub.toml`, `signoff/comparator_slice.toml` | benches, cells and options; the limits are locked in `signoff/espsub.limits.toml` and `signoff/comparator_slice.limits.toml` |

## Benches

| Bench | Purpose |
|---|---|
| codes | the whole converter from a supply ramp, reset, one lead-in conversion and eight conversions at code centres, in eight parts; also the smallest right-sign stage-2 output of a deciding slice at the fine strobe, and part 0 at ss_cold with the clock at 45% and 55% duty |
| select_step | the same frame with -253.9, +253.9, -128.9 and +128.9 mV, each 3.9 mV from a coarse threshold and each after a full-scale conversion of the other sign, so the tap select moves five to seven segments before it; every conversion must return the ideal code of its level, at every corner and at 45% and 55% duty at ss_cold |
| sine | the same frame with a -1 dBFS sine near 4.9 MHz through 200 ohm; worst error, worst distance from the code centre, power and tap select delay, in eight parts; its post runs the routed control on transistors with the part's clock, reset and dout waveforms and adds the control's power to the macro's |
| offset | slice, phase driver and bias; the input that flips the latch after autozero, found in six frames from stage 2's output at the strobe, with G, alpha, A1, beta2 and A2 |
| decision | slice, phase driver and bias; 3.9 mV of both signs after autozero, the overdrive recovery case and the tracking case after a full-scale conversion of the other sign, at 45%, 50% and 55% duty; also the latch-reset kick on stage 2's common mode, the smallest load current while equalise is closed and stage 2's output at the strobe |
| loop | each preamplifier's autozero loop opened at its feedback switch, with its real loads; tail saturation margin and load share |
| startup | bias with its loads from 0 V and a 1 us supply ramp |
| held_charge | a full-scale coarse overdrive held through a whole conversion at ff_hot; shift of the fine threshold |
| sampling_ramp | aperture delay from the falling clock edge at the clk pin, for ramps of 6.85 and 13.7 mV/ns of both signs at slices 1 and 4 (extracted) with the other five slices' arrays on the same 200 ohm input; stage 2's output at the coarse strobe gives one Newton step a frame |
| phase | phase driver edges against their clock edges, with the duty cycle at 45%, 50% and 55% (design bench) |
| vrsettle | string, tap mux, phase driver and the fourteen arrays at the routed select delay; each bus's time constant and the top plates' residue for the arrays' own kick and for the step from code 0 to 7, and each bus's error against its tap at equalise opening and 2 ns before the fine strobe after a step from the far end of the string to every segment (design bench) |
| control | the control alone through d_cosim (design bench) |
| logic | the control's Verilator testbench around the model, driving two converters' slices frame by frame, and its Icarus reset test |
| flow | the control as `make flow` routed it through the stock OpenROAD flow of ihp-sg13g2, timed at its slow and fast corners with a 5% derate; slack, routing violations, the flow's power estimate and the clock to output of sel and the window enables |
| model | command bench `python3 -m espsub.model_bench`: block runs of the string, the unit capacitors, the slice's operating point and .noise, the vr settling at the run's clock and the held-charge bench, then 200 instances of the error model |
| agreement | command bench `python3 -m espsub.agreement` with its deck `benches/agreement.sp`: seven slices with the string, tap mux, bias and phase driver, each slice with its own input through 200 ohm and the control's enables and selects as sources; one frame a bisection step for all seven, first the coarse transitions on their taps, then the fine ones with the mux held on segment 4, each printed beside the nominal model's from the model's block runs |

Every bench prints its own CPU time as cpu_s. The CPU of one run of each is in the CPU table of
`doc/design_notes.rst`.

## Using it

You need the tools below on the machine. `.ci/run` installs the Debian and Python packages, and
expects the others where this machine has them.

- signoff, the project's sign-off command. It judges every row of the specification. Only its
  last line SIGNOFF PASS means signed off; SIGNOFF OPEN means every failure is on the pending list.
- ngspice 45 with XSPICE and its vlnggen script, Verilator and Icarus Verilog.
- The OpenROAD flow scripts under `$FLOW_HOME`, for `make flow`.
- The IHP SG13G2 PDK under `$PDK_ROOT`.
- Python 3 with numpy and pytest, and matplotlib for `make sim` and `make datasheet`.
- KLayout's Python module, with which `make layout` draws the slice from the kit's PCells.

| Command | What it does |
|---|---|
| `make` | builds the Verilated control library for d_cosim and the control's testbenches |
| `make logic` | builds the control's Verilator testbench and Icarus reset test into `build/logic` |
| `make flow` | takes the control through the stock OpenROAD flow (`$FLOW_HOME`) into `build/flow` and writes its transistor view; `make test` and `make sim` run it first |
| `make layout` | draws the comparator slice into `build/gds/comparator_slice.gds` (needs `PYTHON_EXE` with the klayout module) |
| `make extract` | extracts the drawn slice into `build/extracted/comparator_slice.spice` and writes the merged netlist that the converter's benches simulate |
| `make sim` | runs the sine bench at typical and writes `doc/sine_tt.png` |
| `make test` | runs the tests, then `signoff run` on `signoff/espsub.toml` and `signoff/comparator_slice.toml` whole, and prints `signoff/pending` |
| `make datasheet` | after `make test`, writes the datasheet's performance and offset tables from that whole run and draws its curves from single bench runs |
| `make crossings` | runs each block's shortest bench and the select_step part at the three crossing corners, with the extracted slice, outside CI |

To run one bench at one corner while you design, use
`signoff sim signoff/espsub.toml BENCH --corner tt` (or ss_cold, ff_hot). Two runs of the same bench
share a folder under `build/signoff`, so start them one after the other.

## Documents

- `doc/datasheet.rst`: what you need to place the macro: ports, timing, operating conditions,
  performance at the three corners and the main curves.
- `doc/design_review.rst`: the faults found in the plan, their fixes and the runs that cover them.
- `doc/design_notes.rst`: each design failure met so far, with its cause and fix.
