* Written for tests/test_merge_fingers.py: a three-finger NMOS with alternating drain and source,
* a lone PMOS, a shorted dummy and a wire capacitor, as Magic writes them.
.subckt fingers A B G VDD VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=5u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=3p pd=7u as=1p ps=5u w=5u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=1p pd=5u as=4p ps=8u w=5u l=0.13u pre_layout=0
X3 A G B VDD sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=10u l=0.13u pre_layout=0
X4 A VSS A VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.13u pre_layout=0
X5 A VSS A VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.13u pre_layout=0
Cw0 A B 1.5e-15
.ends fingers
