* espsub preamplifier autozero loops
.include ../spice/comparator_slice.spice
.include ../spice/bias.spice

* defaults for a hand run; signoff sets its own
.param vdd=1.2 vrefp=0.85 vrefn=0.35 vcm=0.6 fclk=1e8

* stage sizes as in the slice
.param first_wpair=10u first_lpair=0.3u first_tails=32 first_injects=17 first_loads=4 first_wload=4u first_lload=0.5u
.param first_wswitch=1u first_lswitch=0.25u first_wsink=8u
.param second_wpair=8u second_lpair=0.5u second_tails=14 second_injects=8 second_loads=1 second_wload=4u second_lload=0.5u
.param second_wswitch=2u second_lswitch=0.13u second_wsink=4u
.param couple_side=6u tail_width=9.71u

* supplies, bias and the phase levels of autozero
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
xbias vbn vbp vdd 0 bias
von on 0 {vdd}
voff off 0 0
vinput input 0 {vcm}

* Each loop is opened where its feedback switch meets the stage input. The stage's own switches
* are held off, a copy of the switch closes the loop for DC through a large inductor, and the test
* signal enters through a large capacitor. The copy's far end carries a copy of the input node.

* stage 1 with its arrays on the input and stage 2 behind its coupling capacitors
xarrayp first_inn input input input input input input on off off on off on
+ vdd 0 cap_array
xarrayn first_inp input input input input input input on off off on off on
+ vdd 0 cap_array
xfirst first_inp first_inn first_outp first_outn off on off on vbn vbp vdd 0 preamp
+ wpair={first_wpair} lpair={first_lpair} tails={first_tails} injects={first_injects} loads={first_loads}
+ wload={first_wload} lload={first_lload} wswitch={first_wswitch} lswitch={first_lswitch} wtail={tail_width}
+ wsink={first_wsink}
xcouplep first_secondp first_outp cap_cmim w={couple_side} l={couple_side}
xcouplen first_secondn first_outn cap_cmim w={couple_side} l={couple_side}
xfirstload first_secondp first_secondn first_loadp first_loadn on off off on vbn vbp vdd 0 preamp
+ wpair={second_wpair} lpair={second_lpair} tails={second_tails} injects={second_injects} loads={second_loads}
+ wload={second_wload} lload={second_lload} wswitch={second_wswitch} lswitch={second_lswitch} wtail={tail_width}
+ wsink={second_wsink}

* stage 1 feedback copies and the input copies they see
xfirstfbpn first_retp on first_outn 0 sg13_lv_nmos w={first_wswitch} l={first_lswitch}
+ as={first_wswitch*0.34u} ad={first_wswitch*0.34u} ps={2*(first_wswitch+0.34u)} pd={2*(first_wswitch+0.34u)}
xfirstfbpp first_retp off first_outn vdd sg13_lv_pmos w={first_wswitch} l={first_lswitch}
+ as={first_wswitch*0.34u} ad={first_wswitch*0.34u} ps={2*(first_wswitch+0.34u)} pd={2*(first_wswitch+0.34u)}
xfirstfbnn first_retn on first_outp 0 sg13_lv_nmos w={first_wswitch} l={first_lswitch}
+ as={first_wswitch*0.34u} ad={first_wswitch*0.34u} ps={2*(first_wswitch+0.34u)} pd={2*(first_wswitch+0.34u)}
xfirstfbnp first_retn off first_outp vdd sg13_lv_pmos w={first_wswitch} l={first_lswitch}
+ as={first_wswitch*0.34u} ad={first_wswitch*0.34u} ps={2*(first_wswitch+0.34u)} pd={2*(first_wswitch+0.34u)}
xcopyarrayp first_retn input input input input input input on off off on off on
+ vdd 0 cap_array
xcopyarrayn first_retp input input input input input input on off off on off on
+ vdd 0 cap_array
xcopygatep first_copytail first_retp first_copytail 0 sg13_lv_nmos w={first_wpair} l={first_lpair}
+ as={first_wpair*0.34u} ad={first_wpair*0.34u} ps={2*(first_wpair+0.34u)} pd={2*(first_wpair+0.34u)}
xcopygaten first_copytail first_retn first_copytail 0 sg13_lv_nmos w={first_wpair} l={first_lpair}
+ as={first_wpair*0.34u} ad={first_wpair*0.34u} ps={2*(first_wpair+0.34u)} pd={2*(first_wpair+0.34u)}
vcopytail first_copytail 0 0.3

* stage 1 break
lfirstp first_retp first_inp 1g
lfirstn first_retn first_inn 1g
cfirstp first_stimp first_inp 1
cfirstn first_stimn first_inn 1
vfirstp first_stimp 0 dc 0 ac 0.5
vfirstn first_stimn 0 dc 0 ac 0.5 180

* stage 2, driven through its coupling capacitors from a stage 1 in autozero, into the latch
xdrive drive_inp drive_inn drive_outp drive_outn on off off on vbn vbp vdd 0 preamp
+ wpair={first_wpair} lpair={first_lpair} tails={first_tails} injects={first_injects} loads={first_loads}
+ wload={first_wload} lload={first_lload} wswitch={first_wswitch} lswitch={first_lswitch} wtail={tail_width}
+ wsink={first_wsink}
xcouple2p second_inp drive_outp cap_cmim w={couple_side} l={couple_side}
xcouple2n second_inn drive_outn cap_cmim w={couple_side} l={couple_side}
xsecond second_inp second_inn second_outp second_outn off on off on vbn vbp vdd 0 preamp
+ wpair={second_wpair} lpair={second_lpair} tails={second_tails} injects={second_injects} loads={second_loads}
+ wload={second_wload} lload={second_lload} wswitch={second_wswitch} lswitch={second_lswitch} wtail={tail_width}
+ wsink={second_wsink}
xlatch second_outp second_outn off second_dout vdd 0 latch
csecondout second_dout 0 20f

* stage 2 feedback copies and the input copies they see
xsecondfbpn second_retp on second_outn 0 sg13_lv_nmos w={second_wswitch} l={second_lswitch}
+ as={second_wswitch*0.34u} ad={second_wswitch*0.34u} ps={2*(second_wswitch+0.34u)} pd={2*(second_wswitch+0.34u)}
xsecondfbpp second_retp off second_outn vdd sg13_lv_pmos w={second_wswitch} l={second_lswitch}
+ as={second_wswitch*0.34u} ad={second_wswitch*0.34u} ps={2*(second_wswitch+0.34u)} pd={2*(second_wswitch+0.34u)}
xsecondfbnn second_retn on second_outp 0 sg13_lv_nmos w={second_wswitch} l={second_lswitch}
+ as={second_wswitch*0.34u} ad={second_wswitch*0.34u} ps={2*(second_wswitch+0.34u)} pd={2*(second_wswitch+0.34u)}
xsecondfbnp second_retn off second_outp vdd sg13_lv_pmos w={second_wswitch} l={second_lswitch}
+ as={second_wswitch*0.34u} ad={second_wswitch*0.34u} ps={2*(second_wswitch+0.34u)} pd={2*(second_wswitch+0.34u)}
xcopycouplep second_retp drive_outp cap_cmim w={couple_side} l={couple_side}
xcopycouplen second_retn drive_outn cap_cmim w={couple_side} l={couple_side}
xcopygate2p second_copytail second_retp second_copytail 0 sg13_lv_nmos w={second_wpair} l={second_lpair}
+ as={second_wpair*0.34u} ad={second_wpair*0.34u} ps={2*(second_wpair+0.34u)} pd={2*(second_wpair+0.34u)}
xcopygate2n second_copytail second_retn second_copytail 0 sg13_lv_nmos w={second_wpair} l={second_lpair}
+ as={second_wpair*0.34u} ad={second_wpair*0.34u} ps={2*(second_wpair+0.34u)} pd={2*(second_wpair+0.34u)}
vcopytail2 second_copytail 0 0.3

* stage 2 break
lsecondp second_retp second_inp 1g
lsecondn second_retn second_inn 1g
csecondp second_stimp second_inp 1
csecondn second_stimn second_inn 1
vsecondp second_stimp 0 dc 0 ac 0.5
vsecondn second_stimn 0 dc 0 ac 0.5 180

* lone array and coupling capacitor, for the dividers
xarrayprobe probe_top probe_bottom probe_bottom probe_bottom probe_bottom probe_bottom probe_bottom on off off on
+ off on vdd 0 cap_array
vprobetop probe_top 0 dc {vcm} ac 1
vprobebottom probe_bottom 0 {vcm}
xcoupleprobe probe_couple 0 cap_cmim w={couple_side} l={couple_side}
vprobecouple probe_couple 0 dc 0 ac 1

.control
set num_threads=1
echo loop: operating point
op

* print conductances, common modes and headroom
let gm1_us = @n.xfirst.xpairp.nsg13_lv_nmos[gm] * 1e6
let gds1_us = @n.xfirst.xpairp.nsg13_lv_nmos[gds] * 1e6
let gload1_us = @n.xfirst.xloadp.nsg13_lv_pmos[gm] * 1e6
let gdsinject1_us = @n.xfirst.xinjectp.nsg13_lv_pmos[gds] * 1e6
let gm2_us = @n.xsecond.xpairp.nsg13_lv_nmos[gm] * 1e6
let gds2_us = @n.xsecond.xpairp.nsg13_lv_nmos[gds] * 1e6
let gload2_us = @n.xsecond.xloadp.nsg13_lv_pmos[gm] * 1e6
let gdsinject2_us = @n.xsecond.xinjectp.nsg13_lv_pmos[gds] * 1e6
let cm1 = v(first_outp)
let cm2 = v(second_outp)
let tail1_margin = @n.xfirst.xtail.nsg13_lv_nmos[vds] - @n.xfirst.xtail.nsg13_lv_nmos[vdss]
let tail2_margin = @n.xsecond.xtail.nsg13_lv_nmos[vds] - @n.xsecond.xtail.nsg13_lv_nmos[vdss]
let load1_share = @n.xfirst.xloadp.nsg13_lv_pmos[ids] / @n.xfirst.xpairp.nsg13_lv_nmos[ids]
let load2_share = @n.xsecond.xloadp.nsg13_lv_pmos[ids] / @n.xsecond.xpairp.nsg13_lv_nmos[ids]
let tail1_ua = @n.xfirst.xtail.nsg13_lv_nmos[ids] * 1e6
let tail2_ua = @n.xsecond.xtail.nsg13_lv_nmos[ids] * 1e6
let load1_ua = @n.xfirst.xloadp.nsg13_lv_pmos[ids] * 1e6
let load2_ua = @n.xsecond.xloadp.nsg13_lv_pmos[ids] * 1e6
let bias_vbn = v(vbn)
let bias_vbp = v(vbp)
print gm1_us gds1_us gload1_us gdsinject1_us gm2_us gds2_us gload2_us gdsinject2_us
print cm1 cm2 tail1_margin tail2_margin load1_share load2_share tail1_ua tail2_ua load1_ua load2_ua bias_vbn bias_vbp

echo loop: ac sweep
ac dec 40 1e5 1e11
let first_loop = -(v(first_retp) - v(first_retn)) / (v(first_inp) - v(first_inn))
let second_loop = -(v(second_retp) - v(second_retn)) / (v(second_inp) - v(second_inn))
let first_gain = mag(first_loop)
let second_gain = mag(second_loop)
let a1 = first_gain[0]
let a2 = second_gain[0]
let first_db = db(first_loop)
let second_db = db(second_loop)
let first_phase = 180 / pi * cph(first_loop)
let second_phase = 180 / pi * cph(second_loop)
meas ac first_unity when first_db=0 fall=1
meas ac second_unity when second_db=0 fall=1
meas ac first_at_unity find first_phase at=first_unity
meas ac second_at_unity find second_phase at=second_unity
let first_margin = 180 + first_at_unity
let second_margin = 180 + second_at_unity
let first_unity_mhz = first_unity / 1e6
let second_unity_mhz = second_unity / 1e6
print a1 a2 first_unity_mhz second_unity_mhz first_margin second_margin

* estimate the dividers from the input node capacitances at 1 MHz
* The sweep has 40 points a decade from 100 kHz, so point 40 is 1 MHz.
let array_ff = abs(imag(vprobetop#branch[40])) / (2 * pi * 1e6) * 1e15
let couple_ff = abs(imag(vprobecouple#branch[40])) / (2 * pi * 1e6) * 1e15
let first_input_ff = abs(imag(vfirstp#branch[40])) / (2 * pi * 1e6 * 0.5) * 1e15 - array_ff
let second_input_ff = abs(imag(vsecondp#branch[40])) / (2 * pi * 1e6 * 0.5) * 1e15 - couple_ff
let alpha_estimate = array_ff / (array_ff + first_input_ff)
let beta2_estimate = couple_ff / (couple_ff + second_input_ff)
let gain_estimate = alpha_estimate * a1 * beta2_estimate * a2
print array_ff couple_ff first_input_ff second_input_ff alpha_estimate beta2_estimate gain_estimate

* take the stage time constants from the corner of each stage's own gain
let first_stage = (v(first_outp) - v(first_outn)) / (v(first_inp) - v(first_inn))
let second_stage = (v(second_outp) - v(second_outn)) / (v(second_inp) - v(second_inn))
let first_stage_db = db(first_stage)
let second_stage_db = db(second_stage)
let first_corner_db = first_stage_db[0] - 3.0103
let second_corner_db = second_stage_db[0] - 3.0103
meas ac first_corner when first_stage_db=first_corner_db fall=1
meas ac second_corner when second_stage_db=second_corner_db fall=1
let tau1_ns = 1e9 / (2 * pi * first_corner)
let tau2_ns = 1e9 / (2 * pi * second_corner)
print tau1_ns tau2_ns

let phase_margin_deg = first_margin
if second_margin < first_margin
  let phase_margin_deg = second_margin
end
print phase_margin_deg
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
