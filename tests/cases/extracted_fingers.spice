* Written for tests/test_merge_parallel.py: a slice-like netlist in the form Magic writes
.subckt cell a b sample g vdd vss
X0 a sample b vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X1 b sample a vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X2 a sample b vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X3 a sample b vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=2.04p pd=12.68u as=0.37336n ps=2.14566m w=6u l=0.25u pre_layout=0
X5 a sample b vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X6 a b cap_cmim l=2.58u w=2.58u
X7 a a cap_cmim l=2.58u w=2.58u
X8 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
X9 b g a vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
X10 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=1u pre_layout=0
X11 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=1u pre_layout=0
Cw0 a b 1.5e-16
.ends cell
