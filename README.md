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
 vinp, vinn ──────────────┬──────────────────────────────┐
                          │                              │
 vrefp ──┐          ┌─────┴──────┐   ┌──────────────┐    │
         │  taps    │ slice 1    │   │              │    │
      ladder ──────►│  ...       ├──►│ control      ├──► code[5:0], valid
         │ tap 1-7  │ slice 7    │dout (d_cosim)    │
 vrefn ──┘    │     └─────▲──────┘   └──┬───┬───────┘
              │           │ vr1, vr2    │   │ track, phase1, phase2
              └──► tap_mux┘◄── sel[7:0] ┘   ▼
                                         phase_driver ◄── clk       bias ──► vbn, vbp
```

Each slice holds two arrays (4C, 2C, C and a terminating C of 10 fF units), two capacitively
coupled preamplifiers with diode loads and PMOS current injection, a regenerative latch and an SR
hold. Slice k compares against taps k and 8-k in the coarse step and has the fine preset k, wired
at its preset pins and decoded inside the slice into a static choice of vr1 or vr2 for each group
of its arrays. The control's fine state (phase2) then connects the groups to those references.

## Results

Each figure names the bench, corner and view that made it. They come from `signoff sim` runs of
single benches; no whole sign-off run of this state has been made yet.

| Figure | Specification | Result | Run |
|---|---|---|---|
| Codes at code centres, eight parts of eight | every code in order | 0 wrong in the parts run on the schematic slice (tt part 1, ss_cold parts 0 and 4, ff_hot parts 3 and 7); 3 wrong in part 0 at ss_cold on the extracted slice | codes |
| Worst error of a -1 dBFS 4.9 MHz sine | 1 LSB or less | 2 LSB in part 0 | sine, tt, schematic |
| Power, supply and string | 5 mW or less | 1.09 mW | sine, tt, part 0, schematic |
| Decision time, 3.9 mV after autozero | 4 ns or less at ss_cold | 3.36 ns extracted, 2.82 ns schematic | decision, ss_cold |
| Residual offset, \|mean\| + 3 sigma of 30 seeds | 4 mV or less | 2.93 mV at ff_hot; tt and ss_cold not measured | offset, schematic |
| Autozero loop phase margin, worse stage | 60 deg or more | 70.0 (ss_cold), 71.7 (tt), 79.5 (ff_hot) deg | loop, schematic |
| Bias start-up | 2 us or less | 0.97 to 1.08 us | startup, schematic |
| Held charge over a conversion | 0.1 LSB or less | 0.0075 LSB | held_charge, ff_hot, schematic |
| Sampling lag behind the az2 edge | 0.57 ns or less | 0.77 (tt), 2.38 (ss_cold), 0.48 (ff_hot) ns | sampling_ramp, schematic |
| Slice layout | zero DRC errors, LVS match | both, 158.9 by 135 um | signoff run signoff/comparator_slice.toml |

The rows that are not met yet, and every part of the specification that is not built yet, are
listed with their reasons in `signoff/pending`. CI prints that list after each run.

![Comparator slice layout](doc/comparator_slice_layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | input | analog input, 1.0 Vpp differential around 0.6 V, from a 200 ohm source |
| vrefp, vrefn | input | string ends, 0.85 V and 0.35 V |
| clk | input | 100 MHz clock, duty cycle 45% to 55% |
| rst_n | input | active-low reset, asserted asynchronously; it must be released synchronously to clk, meeting the setup and hold of the control's registers, so that the I and Q macros leave reset on the same edge |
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
| -5 ns | fall, state 0 | tracking ends: az1 opens, az2 opens a gate chain later (the sampling instant), then sample opens and the arrays go to their taps |
| 5 ns | fall, state 1 | coarse strobe rises |
| 10 ns | rise, state 2 | coarse strobe falls and the SR latch holds dout; the control registers the coarse thermometer and moves sel; the arrays go to vr1 and vr2 by preset; equalise closes |
| 15 ns | fall, state 2 | equalise opens |
| 20 ns | rise, state 3 | fine strobe rises |
| 25 ns | fall, state 3 | fine strobe falls; the arrays go back to the input and both stages autozero |
| 30 ns | rise, state 0 | the control registers the fine thermometer; code = 8c + f and valid are output |

The control's clock-to-output delay only has to settle an enable within half a clock. The tap
select moves at that delay after 10 ns, so the routed control must keep it under 2 ns at its slow
corner to leave the vr buses 8 ns before the fine strobe.

## Views

| View | Files | Comment |
|---|---|---|
| Schematic | `spice/*.spice` | one block a file, hand-written SPICE with the reason for each size |
| Control | `rtl/espsub_control.sv` | synthesisable SystemVerilog |
| Co-simulation | `rtl/espsub_control_cosim.sv`, `spice/control_cosim.spice` | the control in ngspice through d_cosim and Verilator |
| Benches | `benches/*.sp` | plain ngspice decks |
| Measurements | `espsub/` | decoding, wrong codes, worst error and power, with tests in `tests/` |
| Sign-off | `signoff/espsub.toml` | benches, cells and options; the limits are locked in `signoff/espsub.limits.toml` |

## Benches

| Bench | Purpose | CPU time of one run |
|---|---|---|
| codes | 64 conversions of the whole converter at code centres | 58 min (tt), 54 min (ff_hot) |
| sine | 64 conversions of a -1 dBFS sine near 4.9 MHz through 200 ohm; worst error, power, tap select delay | 57 min (tt) |
| offset | slice, phase driver and bias; bisection of the input that flips the latch after autozero, with A1, A2, beta2 and alpha | 100 s to 145 s (tt) |
| decision | slice, phase driver and bias; 3.9 mV of both signs after autozero, and the overdrive recovery case | 44 s (tt) |
| loop | each preamplifier's autozero loop opened at its feedback switch, with its real loads | 1 s (tt) |
| startup | bias with its loads from 0 V and a 1 us supply ramp | 2 s to 3 s |
| phase | phase driver timing into estimated loads (design bench) | 23 s (tt) |
| vrsettle | string and tap mux settling for the code 0 to 7 step (design bench) | 8 s (tt) |
| control | the control alone through d_cosim (design bench) | under 1 s |

Every bench prints its own CPU time as cpu_s.

## Using it

You need the tools below on the machine. `.ci/run` installs the Debian and Python packages, and
expects the others where this machine has them.

- signoff, the project's sign-off command. It judges every row of the specification. Only its
  last line SIGNOFF PASS means signed off; SIGNOFF OPEN means every failure is on the pending list.
- ngspice 45 with XSPICE and its vlnggen script, and Verilator.
- The IHP SG13G2 PDK under `$PDK_ROOT`.
- Python 3 with numpy and pytest, and matplotlib for `make sim`.

| Command | What it does |
|---|---|
| `make` | builds the Verilated control library for d_cosim |
| `make sim` | runs the sine bench at typical and writes `doc/sine_tt.png` |
| `make test` | runs the tests, then `signoff run signoff/espsub.toml` whole, and prints `signoff/pending` |

To run one bench at one corner while you design, use
`signoff sim signoff/espsub.toml BENCH --corner tt` (or ss_cold, ff_hot). Two runs of the same bench
share a folder under `build/signoff`, so start them one after the other.

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the runs that cover them.
- `doc/design_notes.rst`: each design failure met so far, with its cause and fix.
