korbist noise: input-referred noise at 5 kHz with the choppers static
.include ../circuits/korbist_bias.spice
.include ../circuits/korbist_chopper_in.spice
.include ../circuits/korbist_capnet.spice
.include ../circuits/korbist_ota.spice
.include ../circuits/korbist_chopper_out.spice
.include ../circuits/korbist_core.spice
.param vdd=1.2
* The whole channel's operating point does not converge with its clock generator and limiter, so this
* bench takes the signal path alone: bias, input chopper, capacitor network, OTA and output chopper, with
* every switch gate held at a rail (chopper phase 1, sinks and loads in their first arrangement).
* The operating point is the state that a reset leaves. LRP and LRN join each virtual ground to its
* output at DC, as the reset switches do, and at 5 kHz each is 3e16 Ohm, far above the
* pseudo-resistors. Without them Newton did not converge through the pseudo-resistor chains at any
* corner, and ngspice's transient fallback left the virtual grounds 90 mV high with the sinks at 50
* times the gate current (design notes, Benches). The nodesets start Newton near that state.

* SUPPLY AND BRIDGE
VSUP VDD 0 {vdd}
VSS VSS 0 0
VEXC EXC 0 {vdd}
RB1 EXC BP 5k
RB2 BP 0 5k
RB3 EXC BN 5k
RB4 BN 0 5k
VSIG INP BP dc 0 ac 1
RSIGN BN INN 0.001

* SIGNAL PATH
* Chopper phase 1 (A1 and B1 on, A2 and B2 off), isolation on, stimulus off, no reset, normal mode.
XBIAS VDD VSS VBP VOCM VPR FOLD korbist_bias
XCORE VDD VSS INP INN STLO STLO CP CN VGP VGN OP ON DP DN OUTP OUTN VBP VOCM VSS VDD
+ VDD VSS VSS VDD VSS VDD VDD VSS VDD VSS VSS VDD VSS VDD VDD VSS LATCH VDD VSS korbist_core
XCAP VDD VSS CP CN VGP VGN OP ON VPR VBP FOLD VSS VSS VDD VSS korbist_capnet
RSTLO STLO 0 1
LRP VGP ON 1e12
LRN VGN OP 1e12
* 10 TOhm from every node regularises the floating wells of the pseudo-resistor chains, where Newton
* failed at ss_cold without any shunt. With 1 TOhm Newton failed at ss_cold once the chains were split,
* because the shunts pulled the inner nodes of the output halves, which conduct least there, some 15 mV
* low. The nodesets start those nodes at the virtual grounds' level.
.option rshunt=1e13
.nodeset v(vgp)={vdd/3} v(vgn)={vdd/3} v(op)={vdd/3} v(on)={vdd/3} v(vocm)={vdd/3} v(vbp)={vdd-0.48}
.nodeset v(xcore.xota.tail)={vdd/3+0.4} v(xcore.xota.dp)={vdd/6+0.38} v(xcore.xota.dn)={vdd/6+0.38}
.nodeset v(xcore.xota.sa)={vdd/6+0.38} v(xcore.xota.sb)={vdd/6+0.38} v(xcore.xota.lda)=0.34 v(xcore.xota.ldb)=0.34 v(xcore.xota.ldas)=0.34 v(xcore.xota.ldbs)=0.34
.nodeset v(xbias.vbn)=0.27 v(xbias.deg)=0.05 v(xbias.su)=0 v(fold)=0.3 v(vpr)={vdd/3-0.25}
.nodeset v(xcore.xota.la)=0.08 v(xcore.xota.lb)=0.08 v(xcore.xota.las)=0.08 v(xcore.xota.lbs)=0.08 v(xcore.xota.lc)=0.08
* The latch detector has a second DC solution at its threshold, held there by its own hysteresis
* switch; the reset and a supply ramp never reach it.
.nodeset v(xcore.xota.latn)={vdd} v(xcore.xota.lh)={vdd} v(latch)=0
.nodeset v(xcore.xota.ap)=0.34 v(xcore.xota.an)=0.34 v(xcore.xota.vcf)=0.31 v(xcap.gt)={vdd/3+0.25}
.nodeset v(xcap.xprp.wa)={vdd/3} v(xcap.xprp.wb)={vdd/3} v(xcap.xprp.wm)={vdd/3} v(xcap.xprp.wc)={vdd/3} v(xcap.xprp.wd)={vdd/3}
.nodeset v(xcap.xprn.wa)={vdd/3} v(xcap.xprn.wb)={vdd/3} v(xcap.xprn.wm)={vdd/3} v(xcap.xprn.wc)={vdd/3} v(xcap.xprn.wd)={vdd/3}
.nodeset v(xcap.xrsp.mid)={vdd/3} v(xcap.xrsn.mid)={vdd/3}
.nodeset v(cp)={vdd/2} v(cn)={vdd/2} v(bp)={vdd/2} v(bn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}
.nodeset v(xcore.xchin.ina)={vdd/2} v(xcore.xchin.inb)={vdd/2} v(dp)={vdd/3} v(dn)={vdd/3} v(outp)={vdd/3} v(outn)={vdd/3}
CLP OUTP 0 2p
CLN OUTN 0 2p

.control
save all

* OPERATING POINT
* The inductors carry what the sinks do not take yet: the gate current, less the sinks' current at
* zero error of their loop.
op
let vg_cm_mv = (v(vgp) + v(vgn)) / 2 * 1e3
let out_cm_mv = (v(op) + v(on)) / 2 * 1e3
let vocm_mv = v(vocm) * 1e3
let reset_cm_pa = (i(lrp) + i(lrn)) / 2 * 1e12
echo "vg_cm_mv = $&vg_cm_mv"
echo "out_cm_mv = $&out_cm_mv"
echo "vocm_mv = $&vocm_mv"
echo "reset_cm_pa = $&reset_cm_pa"

* NOISE
* One frequency point at 5 kHz: ngspice's meas does not read noise plots.
noise v(outp, outn) vsig lin 1 5k 5k
let vn_nv = inoise_spectrum * 1e9
echo "vn_nv = $&vn_nv"
setplot const

.endc
.end
