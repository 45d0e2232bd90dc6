.subckt korbist_ota VDD VSS INP INN OUTP OUTN VBP VOCM TEST TESTB

* STAGE 1 TAIL, 3 UA
XMT1 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMT2 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMT3 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMT4 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMT5 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMT6 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1

* INPUT PAIR
* Gate tunnelling flows from these gates into the virtual grounds, where only the pseudo-resistors can
* carry it. Even this small gate passes 0.2 to 0.3 pA, so the area is held near the minimum at the cost
* of 1/f noise.
XMIP DP INP TAIL TAIL sg13_lv_pmos w=1u l=0.13u ng=1
XMIN DN INN TAIL TAIL sg13_lv_pmos w=1u l=0.13u ng=1

* CASCODES
* Gates on VSS: each source then sits one Vsg above ground, near the virtual-ground level, so the pair
* keeps about VOCM across it at every corner with no bias line.
XMKP AP VSS DP DP sg13_lv_pmos w=2u l=0.5u ng=1
XMKN AN VSS DN DN sg13_lv_pmos w=2u l=0.5u ng=1

* STAGE 1 LOADS
* Self-cascoded: the narrow lower device runs near triode under a wide upper one, which raises the output
* resistance within the low drain voltage that AP leaves. The CMFB diode is built the same way.
XMLPT AP VCF LP VSS sg13_lv_nmos w=5.4u l=2u ng=1
XMLPB LP VCF VSS VSS sg13_lv_nmos w=1.35u l=4u ng=1 $ 1.5 uA against 0.54 uA in the diode
XMLNT AN VCF LN VSS sg13_lv_nmos w=5.4u l=2u ng=1
XMLNB LN VCF VSS VSS sg13_lv_nmos w=1.35u l=4u ng=1

* STAGE 2, 1 UA PER SIDE
XMOPT OUTP AP SP VSS sg13_lv_nmos w=12u l=1u ng=1 $ self-cascode, as the loads
XMOPB SP AP VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ narrow, lifts AP for the load headroom
XMONT OUTN AN SN VSS sg13_lv_nmos w=12u l=1u ng=1
XMONB SN AN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMPP1 OUTP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMPP2 OUTP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMPN1 OUTN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMPN2 OUTN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1

* COMPENSATION
* Nulling resistor of the same rppd as the bias resistor, so Rz gm2 holds over process
XRZP OUTP ZP VSS rppd w=0.5u l=40u b=0
XRZN OUTN ZN VSS rppd w=0.5u l=40u b=0
XCCP ZP AP cap_cmim w=10.5u l=10.5u
XCCN ZN AN cap_cmim w=10.5u l=10.5u
* Oxide part of Cc, well on the resistor side. With about 0.1 V across it sits in depletion, so only
* part of its value follows the oxide.
XMCP ZP AP ZP ZP sg13_lv_pmos w=5u l=5u ng=1
XMCN ZN AN ZN ZN sg13_lv_pmos w=5u l=5u ng=1

* TEST MODE COMPENSATION
* In normal mode the extra capacitors are shorted onto AP and AN, which gives their inner plates a DC
* path and leaves nothing to kick the loop when TEST rises.
XSWPN ZP TEST TP VSS sg13_lv_nmos w=4u l=0.13u ng=1
XSWPP ZP TESTB TP VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSWNN ZN TEST TN VSS sg13_lv_nmos w=4u l=0.13u ng=1
XSWNP ZN TESTB TN VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSKP TP TESTB AP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSKN TN TESTB AN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCTP TP AP cap_cmim w=18.5u l=18.5u
XCTN TN AN cap_cmim w=18.5u l=18.5u
XMTCP TP AP TP TP sg13_lv_pmos w=9u l=9u ng=1
XMTCN TN AN TN TN sg13_lv_pmos w=9u l=9u ng=1

* CMFB
* The pairs are degenerated to cut their gm by about four. The common-mode loop has no 1/34 feedback
* factor, so an undegenerated CMFB would cross over above the second pole.
XMTA1 SA1 VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1 $ 0.25 uA
XMTA2 SA2 VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMTB1 SB1 VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMTB2 SB2 VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMCA1 VCF OUTP SA1 SA1 sg13_lv_pmos w=1u l=2u ng=1
XMCA2 VSS VOCM SA2 SA2 sg13_lv_pmos w=1u l=2u ng=1
XMCB1 VCF OUTN SB1 SB1 sg13_lv_pmos w=1u l=2u ng=1
XMCB2 VSS VOCM SB2 SB2 sg13_lv_pmos w=1u l=2u ng=1
XRDA SA1 SA2 VSS rhigh w=0.5u l=368u b=0 $ 1 MOhm
XRDB SB1 SB2 VSS rhigh w=0.5u l=368u b=0
XMDCT VCF VCF LC VSS sg13_lv_nmos w=2u l=2u ng=1
XMDCB LC VCF VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1

* WIRE LOADS
XCPAP AP VSS cparasitic c=10f
XCPAN AN VSS cparasitic c=10f
XCPOP OUTP VSS cparasitic c=20f
XCPON OUTN VSS cparasitic c=20f
.ends korbist_ota
