korbist dmdrop: static DM drop of the gate-current mismatch at the OTA output, both arrangements
.include ../circuits/korbist_bias.spice
.include ../circuits/korbist_ota.spice
.include ../circuits/korbist_capnet.spice
.param vdd=1.2

* SUPPLY AND CONTROL
* Normal mode, no reset; the sinks (QA, QB) and the stage-1 loads (LSA, LSB) start in their first
* arrangement and are swapped by alter.
VSUP VDD 0 {vdd}
VSS VSS 0 0
VCP CP 0 {vdd/2}
VCN CN 0 {vdd/2}
VTEST TEST 0 0
VTESTB TESTB 0 {vdd}
VRST RST 0 0
VRSTLO RSTLO 0 0
VQA QA 0 {vdd}
VQB QB 0 0
VLSA LSA 0 {vdd}
VLSB LSB 0 0

* BLOCKS
XBIAS VDD VSS VBP VOCM VPR FOLD korbist_bias
XOTA VDD VSS VGP VGN OP ON VBP VOCM TEST TESTB LATCH LSA LSB korbist_ota
XCAP VDD VSS CP CN VGP VGN OP ON VPR VBP FOLD RST RSTLO QA QB korbist_capnet
CLP OP 0 1p
CLN ON 0 1p

* OPERATING POINT
* The DM drop settles over 3 Rps Cf, seconds at 125 C and far longer when cold, and Newton does not
* converge through the pseudo-resistor chains (noise bench). So the inductors hold the state that a
* reset leaves, their DM current is what the chains would have to carry, and the drop is that current
* times the chains' resistance, read at 10 mHz, where Cf and the inductors are far above it.
LRP VGP ON 1e15
LRN VGN OP 1e15
.option rshunt=1e12
.nodeset v(vgp)={vdd/3} v(vgn)={vdd/3} v(op)={vdd/3} v(on)={vdd/3} v(vocm)={vdd/3} v(vbp)={vdd-0.48}
.nodeset v(xota.tail)={vdd/3+0.3} v(xota.dp)={vdd/3+0.15} v(xota.dn)={vdd/3+0.15}
.nodeset v(xbias.vbn)=0.27 v(xbias.deg)=0.05 v(xbias.su)=0 v(fold)=0.3 v(vpr)={vdd/3-0.25}
.nodeset v(xota.ap)=0.37 v(xota.an)=0.37 v(xota.vcf)=0.36 v(xcap.gt)={vdd/3+0.25}
.nodeset v(xcap.xprp.wa)={vdd/3} v(xcap.xprp.wb)={vdd/3} v(xcap.xprp.wm)={vdd/3} v(xcap.xprp.wc)={vdd/3} v(xcap.xprp.wd)={vdd/3}
.nodeset v(xcap.xprn.wa)={vdd/3} v(xcap.xprn.wb)={vdd/3} v(xcap.xprn.wm)={vdd/3} v(xcap.xprn.wc)={vdd/3} v(xcap.xprn.wd)={vdd/3}
.nodeset v(xcap.xrsp.mid)={vdd/3} v(xcap.xrsn.mid)={vdd/3}

* CHAIN RESISTANCE PROBE
IDP 0 VGP dc 0 ac 0.5
IDN 0 VGN dc 0 ac -0.5

.control
save all

* ARRANGEMENT A
op
let supply = v(vdd)
let idm_a = i(lrp) - i(lrn)

* ARRANGEMENT B
alter vqa dc = 0
alter vqb dc = $&op1.supply
alter vlsa dc = 0
alter vlsb dc = $&op1.supply
op
let idm_b = i(lrp) - i(lrn)
let idm_pa = (op1.idm_a + idm_b) / 2 * 1e12
let idm_a_pa = op1.idm_a * 1e12
let idm_b_pa = idm_b * 1e12
echo "idm_a_pa = $&idm_a_pa"
echo "idm_b_pa = $&idm_b_pa"
echo "idm_pa = $&idm_pa"

ac lin 1 10m 10m
let zfb = abs(v(op) - v(on))
let rps_gohm = zfb / 1e9
let dm_drop_mv = abs(op2.idm_pa * 1e-12 * zfb) * 1e3
echo "rps_gohm = $&rps_gohm"
echo "dm_drop_mv = $&dm_drop_mv"
.endc
.end
