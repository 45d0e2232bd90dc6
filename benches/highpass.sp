korbist highpass: pseudo-resistor corner and droop of the chopped signal, closed loop
.include ../circuits/korbist_bias.spice
.include ../circuits/korbist_ota.spice
.include ../circuits/korbist_capnet.spice
.param vdd=1.2

* SUPPLY AND CONTROL
* No reset, normal mode, chopper and sinks static, loads in their first arrangement
VSUP VDD 0 {vdd}
VSS VSS 0 0
VRSTLO RSTLO 0 0
VRST RST 0 0
VTEST TEST 0 0
VTESTB TESTB 0 {vdd}
VQA QA 0 {vdd}
VQB QB 0 0
VLSA LSA 0 {vdd}
VLSB LSB 0 0

* INPUT
* Full-scale 10 mV differential step at 40 us for 120 us, behind the bridge and TG resistance of each
* side; the AC sweep drives the same sources.
VCM CM 0 {vdd/2}
VINP SP CM pulse(0 5m 40u 100n 100n 120u 1) ac 0.5
VINN SN CM pulse(0 -5m 40u 100n 100n 120u 1) ac -0.5
RSP SP CP 2.7k
RSN SN CN 2.7k

* CHANNEL
XBIAS VDD VSS VBP VOCM VPR FOLD korbist_bias
XOTA VDD VSS VGP VGN OP ON VBP VOCM TEST TESTB LATCH LSA LSB korbist_ota
XCAP VDD VSS CP CN VGP VGN OP ON VPR VBP FOLD RST RSTLO QA QB korbist_capnet
CLP OP 0 1p
CLN ON 0 1p

* OPERATING POINT
* The state that a reset leaves, as in the noise bench. At 0.01 Hz each inductor is 6e13 Ohm, above
* the pseudo-resistors by some 500 times. In the transient each one only keeps its operating-point
* current, the gate current that the sinks do not take yet, which is common mode.
LRP VGP ON 1e15
LRN VGN OP 1e15
* 10 TOhm from every node regularises the floating wells of the pseudo-resistor chains, where Newton
* failed at ss_cold without it; 40 fA per node is far below any current that the bench reads.
.option rshunt=1e13
.nodeset v(vgp)={vdd/3} v(vgn)={vdd/3} v(op)={vdd/3} v(on)={vdd/3} v(vocm)={vdd/3} v(vbp)={vdd-0.48}
.nodeset v(xota.tail)={vdd/3+0.4} v(xota.dp)={vdd/6+0.38} v(xota.dn)={vdd/6+0.38}
.nodeset v(xota.sa)={vdd/6+0.38} v(xota.sb)={vdd/6+0.38} v(xota.lda)=0.34 v(xota.ldb)=0.34 v(xota.ldas)=0.34 v(xota.ldbs)=0.34
.nodeset v(xbias.vbn)=0.27 v(xbias.deg)=0.05 v(xbias.su)=0 v(fold)=0.3 v(vpr)={vdd/3-0.25}
* The latch detector has a second DC solution at its threshold, held there by its own hysteresis
* switch; the reset and a supply ramp never reach it.
.nodeset v(xota.latn)={vdd} v(xota.lh)={vdd} v(latch)=0
.nodeset v(xota.ap)=0.34 v(xota.an)=0.34 v(xota.vcf)=0.31 v(xcap.gt)={vdd/3+0.25}
.nodeset v(xcap.xprp.wa)={vdd/3} v(xcap.xprp.wb)={vdd/3} v(xcap.xprp.wm)={vdd/3} v(xcap.xprp.wc)={vdd/3} v(xcap.xprp.wd)={vdd/3}
.nodeset v(xcap.xprn.wa)={vdd/3} v(xcap.xprn.wb)={vdd/3} v(xcap.xprn.wm)={vdd/3} v(xcap.xprn.wc)={vdd/3} v(xcap.xprn.wd)={vdd/3}
.nodeset v(xcap.xrsp.mid)={vdd/3} v(xcap.xrsn.mid)={vdd/3}

.control
save v(op) v(on) v(vgp) v(vgn) v(vocm)

op
let vg_cm_mv = (v(vgp) + v(vgn)) / 2 * 1e3
let out_cm_mv = (v(op) + v(on)) / 2 * 1e3
echo "vg_cm_mv = $&vg_cm_mv"
echo "out_cm_mv = $&out_cm_mv"

* HIGH-PASS CORNER
* The closed loop's response to the input difference, against its value at 1 kHz
ac dec 20 0.01 1k
let hmag = abs(v(op) - v(on))
let hmid = hmag[length(hmag) - 1]
let hrel = hmag / hmid
meas ac f_hp_hz when hrel=0.7071 rise=1
let gain_ac = hmid
echo "gain_ac = $&gain_ac"

* STEP RESPONSE
tran 20n 170u 0 100n
let vout = v(op) - v(on)

* Droop of the full-scale step
meas tran vl_base avg vout from=30u to=39u
meas tran vl_start find vout at=45u
meas tran vl_end find vout at=145u
let droop_pct = (vl_start - vl_end) / (vl_start - vl_base) * 100
let gain_step = (vl_start - vl_base) / 10m

echo "droop_pct = $&droop_pct"
echo "gain_step = $&gain_step"
.endc
.end
