* espsub preamplifier autozero loops
.include ../spice/comparator_slice.spice
.include ../spice/bias.spice

* defaults for a hand run; signoff sets its own
.param vdd=1.2 vrefp=0.85 vrefn=0.35 vcm=0.6 fclk=1e8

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
xarrayp first_inn input input input input on off off on off on
+ off on off on off on vdd 0 cap_array
xarrayn first_inp input input input input on off off on off on
+ off on off on off on vdd 0 cap_array
xfirst first_inp first_inn first_outp first_outn off on off on vbn vbp vdd 0 preamp wpair=8u lpair=0.15u size=3
xcouplep first_secondp first_outp cap_cmim w=4.08u l=4.08u
xcouplen first_secondn first_outn cap_cmim w=4.08u l=4.08u
xfirstload first_secondp first_secondn first_loadp first_loadn on off off on vbn vbp vdd 0 preamp wpair=4u lpair=0.15u wswitch=1u lswitch=0.13u

* stage 1 feedback copies and the input copies they see
xfirstfbpn first_retp on first_outn 0 sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfirstfbpp first_retp off first_outn vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfirstfbnn first_retn on first_outp 0 sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfirstfbnp first_retn off first_outp vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcopyarrayp first_retn input input input input on off off on off on
+ off on off on off on vdd 0 cap_array
xcopyarrayn first_retp input input input input on off off on off on
+ off on off on off on vdd 0 cap_array
xcopygatep first_copytail first_retp first_copytail 0 sg13_lv_nmos w=8u l=0.15u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcopygaten first_copytail first_retn first_copytail 0 sg13_lv_nmos w=8u l=0.15u as=2.72p ad=2.72p ps=16.68u pd=16.68u
vcopytail first_copytail 0 0.3

* stage 1 break
lfirstp first_retp first_inp 1g
lfirstn first_retn first_inn 1g
cfirstp first_stimp first_inp 1
cfirstn first_stimn first_inn 1
vfirstp first_stimp 0 dc 0 ac 0.5
vfirstn first_stimn 0 dc 0 ac 0.5 180

* stage 2, driven through its coupling capacitors from a stage 1 in autozero, into the latch
xdrive drive_inp drive_inn drive_outp drive_outn on off off on vbn vbp vdd 0 preamp wpair=8u lpair=0.15u size=3
xcouple2p second_inp drive_outp cap_cmim w=4.08u l=4.08u
xcouple2n second_inn drive_outn cap_cmim w=4.08u l=4.08u
xsecond second_inp second_inn second_outp second_outn off on off on vbn vbp vdd 0 preamp wpair=4u lpair=0.15u wswitch=1u lswitch=0.13u
xlatch second_outp second_outn off second_dout vdd 0 latch
csecondout second_dout 0 20f

* stage 2 feedback copies and the input copies they see
xsecondfbpn second_retp on second_outn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsecondfbpp second_retp off second_outn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsecondfbnn second_retn on second_outp 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsecondfbnp second_retn off second_outp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopycouplep second_retp drive_outp cap_cmim w=4.08u l=4.08u
xcopycouplen second_retn drive_outn cap_cmim w=4.08u l=4.08u
xcopygate2p second_copytail second_retp second_copytail 0 sg13_lv_nmos w=4u l=0.15u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcopygate2n second_copytail second_retn second_copytail 0 sg13_lv_nmos w=4u l=0.15u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vcopytail2 second_copytail 0 0.3

* stage 2 break
lsecondp second_retp second_inp 1g
lsecondn second_retn second_inn 1g
csecondp second_stimp second_inp 1
csecondn second_stimn second_inn 1
vsecondp second_stimp 0 dc 0 ac 0.5
vsecondn second_stimn 0 dc 0 ac 0.5 180

.control
op
let gm1_us = @n.xfirst.xpairp.nsg13_lv_nmos[gm] * 1e6
let gds1_us = @n.xfirst.xpairp.nsg13_lv_nmos[gds] * 1e6
let gload1_us = @n.xfirst.xloadp.nsg13_lv_pmos[gm] * 1e6
let gm2_us = @n.xsecond.xpairp.nsg13_lv_nmos[gm] * 1e6
let gds2_us = @n.xsecond.xpairp.nsg13_lv_nmos[gds] * 1e6
let gload2_us = @n.xsecond.xloadp.nsg13_lv_pmos[gm] * 1e6
let cm1 = v(first_outp)
let cm2 = v(second_outp)
print gm1_us gds1_us gload1_us gm2_us gds2_us gload2_us cm1 cm2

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
let phase_margin_deg = first_margin
if second_margin < first_margin
  let phase_margin_deg = second_margin
end
print phase_margin_deg
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
