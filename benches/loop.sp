korbist loop: differential loop gain of the OTA in the channel by double injection
.include ../circuits/korbist_bias.spice
.include ../circuits/korbist_chopper_in.spice
.include ../circuits/korbist_ota.spice
.include ../circuits/korbist_chopper_out.spice
.include ../circuits/korbist_capnet.spice
.include ../circuits/korbist_limiter.spice
.param vdd=1.2

* SUPPLY AND BRIDGE
* 5 kOhm arms, so each input sees 2.5 kOhm from VDD/2 through the input chopper.
VSUP VDD 0 {vdd}
VSS VSS 0 0
VEXC EXC 0 {vdd}
RB1 EXC INP 5k
RB2 INP 0 5k
RB3 EXC INN 5k
RB4 INN 0 5k

* CONTROLS
* Normal mode, chopper in phase 1, isolation on, sinks and loads in their first arrangement, no reset
VRST RST 0 0
VRSTLO RSTLO 0 0
VQA QA 0 {vdd}
VQB QB 0 0
VLSA LSA 0 {vdd}
VLSB LSB 0 0

* CHANNEL
XBIAS VDD VSS VBP VOCM VPR FOLD korbist_bias
XCHIN VDD VSS INP INN STHI STLO CP CN VDD VSS VSS VDD VSS VDD VDD VSS VDD VSS VSS VDD VSS VDD korbist_chopper_in
XCAP VDD VSS CP CN VGP VGN OP ON VPR VBP FOLD RST RSTLO QA QB korbist_capnet
XOTA VDD VSS VGP VGN OAP OAN VBP VOCM VSS VDD LATCH LSA LSB korbist_ota
XCHOUT VDD VSS OP ON DP DN OUTP OUTN VDD VSS VDD VSS korbist_chopper_out
XLIM VDD VSS DP DN VSS VDD VBP STHI STLO LIM OSC korbist_limiter
CLP OP 0 1p
CLN ON 0 1p
CDP OUTP 0 2p
CDN OUTN 0 2p

* LOOP BREAK
* Each OTA output reaches its loads through a source that injects the voltage in one run and reads the
* OTA's current in the other, where the current is injected into the load side. The OTA output
* impedance is not small against its load near crossover (the nulling resistor is in series with Cc),
* so the voltage injection alone reads too much margin.
VBRP OP OAP dc 0 ac 0
VBRN ON OAN dc 0 ac 0
IINJP 0 OP dc 0 ac 0
IINJN 0 ON dc 0 ac 0

* OPERATING POINT
* The reset's state: LRP and LRN join each virtual ground to its output at DC only, because Newton
* does not converge through the pseudo-resistor chains (noise bench). The nodesets start Newton there.
LRP VGP ON 1e12
LRN VGN OP 1e12
* 10 TOhm from every node regularises the floating wells of the pseudo-resistor chains, where Newton
* failed at ss_cold without any shunt. With 1 TOhm Newton failed at ss_cold once the chains were split,
* because the shunts pulled the inner nodes of the output halves, which conduct least there, some 15 mV
* low. The nodesets start those nodes at the virtual grounds' level.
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
.nodeset v(xcap.xprp.vpro)={vdd/3-0.25} v(xcap.xprn.vpro)={vdd/3-0.25}
.nodeset v(cp)={vdd/2} v(cn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}
.nodeset v(dp)={vdd/3} v(dn)={vdd/3} v(outp)={vdd/3} v(outn)={vdd/3}
* The limiter is off, and without these Newton failed at ss_cold on its floating nodes.
.nodeset v(xlim.gain)={vdd} v(xlim.limraw)=0 v(lim)=0 v(xlim.limb)={vdd} v(osc)=0 v(xlim.oa)=0 v(xlim.ob)=0 v(xlim.kp)={vdd}

.control
set num_threads=1
save v(op) v(on) v(oap) v(oan) v(vgp) v(vgn) v(vocm) v(vdd) v(xota.tail) vbrp#branch vbrn#branch

* OPERATING POINT
op
let vtail_mv = (v(vdd) - v(xota.tail)) * 1e3
let vout_cm_err_mv = ((v(op) + v(on)) / 2 - v(vocm)) * 1e3
let vg_cm_mv = (v(vgp) + v(vgn)) / 2 * 1e3
let out_cm_mv = (v(op) + v(on)) / 2 * 1e3
echo "vg_cm_mv = $&vg_cm_mv"
echo "out_cm_mv = $&out_cm_mv"
echo "vtail_mv = $&vtail_mv"
echo "vout_cm_err_mv = $&vout_cm_err_mv"

* LOOP GAIN
* Voltage injection, then current injection; korbist.loopgain combines the two
alter vbrp ac = 0.5
alter vbrn ac = -0.5
ac dec 40 1 1e9
wrdata loop_v.txt v(op) v(on) v(oap) v(oan) v(vgp) v(vgn) i(vbrp) i(vbrn)
alter vbrp ac = 0
alter vbrn ac = 0
alter iinjp ac = 0.5
alter iinjn ac = -0.5
ac dec 40 1 1e9
wrdata loop_i.txt v(op) v(on) v(oap) v(oan) v(vgp) v(vgn) i(vbrp) i(vbrn)
.endc
.end
