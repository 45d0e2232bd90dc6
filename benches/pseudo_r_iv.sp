korbist pseudo_r_iv: DC current of the earlier and the split pseudo-resistor chain, for doc/pseudo_r_iv.png
.include ../circuits/korbist_bias.spice
.include ../circuits/korbist_capnet.spice
.param vdd=1.2

* EARLIER CHAIN
* The chain as it was before the split, with every gate on VPR. Kept here for the comparison only.
.subckt korbist_prchain_earlier VG OUT VPR
XM1 VG VPR WA WA sg13_lv_pmos w=0.15u l=5u ng=1
XM2 WB VPR WA WA sg13_lv_pmos w=0.15u l=5u ng=1
XM3 WB VPR WM WM sg13_lv_pmos w=0.15u l=5u ng=1
XM4 WC VPR WM WM sg13_lv_pmos w=0.15u l=5u ng=1
XM5 WC VPR WD WD sg13_lv_pmos w=0.15u l=5u ng=1
XM6 OUT VPR WD WD sg13_lv_pmos w=0.15u l=5u ng=1
.ends korbist_prchain_earlier

* SUPPLY AND BIAS
VSUP VDD 0 {vdd}
VSS VSS 0 0
XBIAS VDD VSS VBP VOCM VPR FOLD korbist_bias

* CHAINS
* As in the prchain bench, both ends of each chain follow VOCM through controlled sources, and one sweep
* source moves both output ends.
XSPLIT VDD VSS VGS OUTS VPR VBP FOLD korbist_prchain
XEARLIER VGE OUTE VPR korbist_prchain_earlier
EVG VGREF 0 VOCM 0 1
VMEASS VGS VGREF 0
VMEASE VGE VGREF 0
EOUTS OUTS SWEEP VOCM 0 1
EOUTE OUTE SWEEP VOCM 0 1
VSWEEP SWEEP 0 0

.option rshunt=1e16
.nodeset v(vocm)={vdd/3} v(vbp)={vdd-0.48} v(xbias.vbn)=0.27 v(xbias.deg)=0.05 v(xbias.su)=0
.nodeset v(fold)=0.3 v(vpr)={vdd/3-0.25} v(xsplit.vpro)={vdd/3-0.25}

.control
save i(vmeass) i(vmease)
dc VSWEEP -0.32 0.32 0.005
let split_pa = i(vmeass) * 1e12
let earlier_pa = i(vmease) * 1e12
wrdata pseudo_r_iv.txt split_pa earlier_pa
meas dc earlier_pos_pa find earlier_pa at=0.16
meas dc earlier_neg_pa find earlier_pa at=-0.16
meas dc split_pos_pa find split_pa at=0.16
meas dc split_neg_pa find split_pa at=-0.16
.endc
.end
