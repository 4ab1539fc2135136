espsub datasheet
================

espsub is a 6-bit, 25 MS/s, fully differential two-step subranging ADC for the I or Q baseband of a
narrowband receiver, on IHP SG13G2 with sg13_lv devices. You place one macro for each channel. It
takes a 1.0 Vpp differential input around 0.6 V, two references and a 100 MHz clock, and gives a
6-bit offset-binary code with a data-valid strobe every four clocks. It needs no trim, no op-amp
and no separate sample-and-hold.

One rppd string of eight segments gives the seven coarse thresholds and, through a tap mux, the
fine range Vr1 and the tap above it, Vr2. Seven comparator slices sample the input on their own
3-bit cap_cmim arrays while their comparators autozero, compare against their string taps, and are
then preset between Vr1 and Vr2, so the fine step is a flash as well. One comparator makes a slice's
coarse and fine decisions on the same held charge. The technique follows J. Doernberg, P. R. Gray
and D. A. Hodges, "A 10-bit 5-Msample/s CMOS Two-step Flash ADC", IEEE Journal of Solid-State
Circuits, April 1989, sections IV to VI, scaled to a 3+3 split.

Block diagram
-------------

::

    vinp, vinn ─────────────────────────┐
                                        ▼
    vrefp ──┬── ladder ── tap 1..7 ──► slice 1..7 ── dout 1..7 ──► control ──► code[5:0], valid
    vrefn ──┘     │                      ▲    ▲                    │  ▲    ◄── rst_n
                  └──► tap_mux ── vr1,vr2┘    │       sel[7:0] ◄───┘  │
                         ▲                    │                        │ clk_buf
                         └─── sel ────────────┼────────────────────────┤
                                              │ sample, coarse, fine,  │
                                 phase_driver ┘ az1, az2, equalise,    │
                                       ▲        strobe                 │
                                       └── clk, enables ◄──────────────┘
                         bias ──► vbn, vbp (every slice)

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - ladder
     - eight rppd segments of about 200 ohm between vrefn and vrefp, with a dummy at each end
   * - tap_mux
     - transmission gates from the nine taps to vr1p, vr2p, vr1n and vr2n
   * - comparator_slice (seven)
     - two 3-bit arrays of 10 fF units (4C, 2C, C and a terminating C) whose groups reach vr1 or
       vr2 through reference pins that the top level wires by the slice's preset, two
       offset-storing preamplifiers with diode loads and PMOS current injection, output clamps and
       equalising switches, a regenerative latch and an SR hold
   * - bias
     - constant-gm reference with a start-up branch, giving vbn and vbp
   * - phase_driver
     - clock buffer, clock gates that form the strobe, equalise and track windows, and the line
       drivers of the slices' switches
   * - control
     - synthesisable SystemVerilog: frame counter, window enables, coarse latches, tap select,
       encoding and valid

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vinp, vinn
     - input
     - analog input, 1.0 Vpp differential full scale around 0.6 V, from a 200 ohm source
   * - vrefp, vrefn
     - input
     - string ends, 0.85 V and 0.35 V, each from a source of 2 ohm or less; the string draws about
       0.63 mA from vrefp into vrefn (0.317 mW of reference power over 0.5 V, sine bench at tt),
       so a higher source impedance shrinks the full scale and moves the code centres near both
       ends
   * - clk
     - input
     - 100 MHz clock, duty cycle 45% to 55%
   * - rst_n
     - input
     - active-low reset, asserted asynchronously and released synchronously to clk, so that the I
       and Q macros leave reset on the same edge
   * - code[5:0]
     - output
     - output code, offset binary, held from one valid to the next
   * - valid
     - output
     - data-valid strobe, high for one clock in four
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V

Keep rst_n low after power-up until the bias has settled. The benches release it seven clocks after
a 10 ns supply ramp, when vbn and vbp are within 2 mV of their final values at every corner. With a
1 us supply ramp the bias settles within 2% about 0.96 us after the ramp starts (startup bench).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Clock frequency
     -
     - 100 MHz
     -
   * - Clock duty cycle
     - 45%
     - 50%
     - 55%
   * - vrefp, vrefn
     -
     - 0.85 V, 0.35 V
     -
   * - vrefp, vrefn source impedance
     -
     -
     - 2 ohm
   * - Input common mode
     -
     - 0.6 V
     -
   * - Input source impedance
     -
     - 200 ohm
     -

The sign-off corners are tt (1.2 V, 27 C), ss_cold (slow devices, worst-case passives, 1.08 V,
-40 C) and ff_hot (fast devices, best-case passives, 1.32 V, 85 C).

Conversion timing
-----------------

A conversion takes four clocks (40 ns). Every settling interval starts and ends on a clock edge, so
it is the same at every corner to within the duty cycle. Times run from the rising edge that starts
state 1.

.. list-table::
   :header-rows: 1

   * - Time
     - Edge
     - Event
   * - -5 ns
     - fall, state 0
     - tracking ends: az1 opens, az2 opens a gate chain later, then sample opens and the arrays
       go to their taps; the input is taken the aperture delay after this edge
   * - 5 ns
     - fall, state 1
     - coarse strobe rises
   * - 10 ns
     - rise, state 2
     - coarse strobe falls and the SR latch holds dout; the control's coarse latches open and
       sel moves; the arrays go to vr1 and vr2 by preset; equalise closes
   * - 15 ns
     - fall, state 2
     - equalise opens
   * - 20 ns
     - rise, state 3
     - fine strobe rises
   * - 25 ns
     - fall, state 3
     - fine strobe falls; the arrays go back to the input and both stages autozero
   * - 30 ns
     - rise, state 0
     - the control registers the fine thermometer; code = 8c + f and valid are output

The code appears about 34 ns after its sampling instant and stays until the next valid. Inputs
beyond full scale give 0 or 63. The clock may run at 45% to 55% duty, which moves every falling
edge by up to 0.5 ns.

Sampling instant
----------------

The input is taken a fixed aperture delay after the falling clock edge at the clk pin that ends
tracking, not at the az2 edge itself, because stage 1's output pole and stage 2's autozero loop lag
the input. The stated aperture delay is 1.22 ns, the mean at tt. The sampling-ramp bench measures
it with slices 1 and 4 extracted and the other five slices' arrays on the same 200 ohm input, for
ramps of 6.85 and 13.7 mV/ns of both signs (sampling_ramp, extracted slice). The delays at each
slice come from signoff sims of an earlier slice of the fourth delivery, and the spread from the
whole run of commit 7010f7d.

.. list-table::
   :header-rows: 1

   * - Corner
     - Aperture delay, slice 4 (mid-range)
     - Aperture delay, slice 1 (-375 mV)
     - Spread
   * - tt
     - 1.18 ns to 1.19 ns
     - 1.25 ns to 1.26 ns
     - 0.088 ns
   * - ss_cold
     - -0.07 ns to 0.17 ns
     - 1.15 ns to 1.27 ns
     - 1.135 ns
   * - ff_hot
     - 1.16 ns to 1.17 ns (both slices)
     -
     - 0.021 ns

At ss_cold the delay follows the input level: near mid-range both devices of the arrays' input
transmission gates are close to threshold at 1.08 V and -40 C, so the bottom plates lag the input
by about 1.3 ns more than near the ends of the range. For a full-scale tone this is a distortion.
The sine bench's 64 conversions of the -1 dBFS 4.9 MHz tone at ss_cold (eight parts, extracted
slice, no noise, nominal devices; signoff sim of commit 7010f7d) give 35.89 dB by a least-squares
fit of amplitude, phase and offset at the tone's frequency, against 36.76 dB for an ideal 6-bit
quantiser at the same instants (the fit was computed from the parts' tables and is not part of
the benches), so the level-dependent delay and the converter's
other errors there take 0.87 dB, and 1.89 dB is left above the 34 dB row for noise and mismatch,
which that run does not hold. The model, which gives the SNDR row its figure, takes a fixed
aperture delay and leaves this distortion out. The rows sampling_lag and sampling_spread are open
at ss_cold.

Performance
-----------

Each figure is the worst over the parts, seeds or instances that its run holds at that corner.
"Transistors, extracted slice" means the seven slices are the drawn slice extracted with capacitance
only and every other block is its schematic. Figures marked missed are open items of the design,
listed with their reasons in signoff/pending.

.. include:: performance.rst

The control is synthesised to the kit's standard cells and placed and routed by the stock OpenROAD
flow (flow bench, whole run of commit 7010f7d). The power row counts the supply and the references
of the transistor netlist, in which the control runs in d_cosim and draws nothing. The row
power_with_control adds the control as the flow routed it: the sine bench's post runs the routed
netlist on the kit's standard-cell transistor netlists, each net with its capacitance from the
flow's SPEF, on the part's own clock, reset and dout waveforms with 20 fF on every output, and
counts its supply power and the charge into its input pins over the same conversions. That sum, the
macro's whole power from vdd, vrefp and vrefn, is 4.945 mW to 4.961 mW at tt over the eight sine
parts, of which the control draws 107.8 uW to 118.8 uW (sine, the same whole run). The control's
routed clock to output is 1.719 ns for sel and 0.701 ns for the window enables at the slow corner,
and every converter bench delays the control's outputs by the 1.72 ns of sel. The coarse thermometer
passes through latches that are open while the clock is high in state 2, so a coarse decision that
ends 4 ns after a falling edge made 0.96 ns late by a 55% duty cycle and the strobe's gate delay
still has 0.628 ns of setup to their closing edge at the slow corner, and sel still follows it
within 1.719 ns.

The model draws 200 instances with fixed seeds from the mismatch of every string segment, every
unit capacitor and each slice's comparator offset, with sampled kT/C noise and the comparator noise.
The comparator noise is an estimate from .noise with the autozero loops held open, because ngspice
has no periodic noise analysis. The model's parameters come from block runs of the transistor
netlist at the same corner (string, unit capacitors, the slice's operating point, .noise, vr
settling and held charge). INL and DNL are taken from each instance's 63 transitions against a
least-squares (best-fit) line, whose slope is the LSB, so neither offset nor gain error counts.

The offset sigma that the model takes from the slice's operating point (each device's gain to the
array input times the kit's Pelgrom coefficient) is shown beside the sigma of the 30-seed offset
row at each corner.

.. include:: offset_sigma.rst

Curves
------

.. figure:: model_linearity.png

   DNL and INL of the median and the worst of the model's 200 instances at tt, ranked by their
   larger of the INL and DNL magnitudes.

.. figure:: model_spectrum.png

   Output spectrum of the model's median instance at tt: a -1 dBFS tone near 4.9 MHz, 1024
   conversions, coherently sampled, with sampled and comparator noise.

.. figure:: sine_tt.png

   Sine bench at tt, part 0, extracted slice: a -1 dBFS tone near 4.9 MHz and the codes at their
   sampling instants.

.. figure:: decision_ss_cold.png

   Decision bench at ss_cold, extracted slice: the latch outputs for 3.9 mV at the array input
   after autozero, from the rising strobe to the latch reset.

.. figure:: power_blocks.png

   Power at tt by block. The preamplifiers are seven times the loop bench's two tail currents, the
   bias is the startup bench's supply power, and the string is the references' share of the sine
   bench's power. The rest of the sine bench's total is taken by the switch drivers, the latches
   and the phase driver. The control runs in d_cosim and draws nothing in the sine bench, so its
   bar is the sine post's transistor run of the routed control on the same part.

.. figure:: comparator_slice_layout.png

   Comparator slice layout, drawn by layout/comparator_slice.py.
