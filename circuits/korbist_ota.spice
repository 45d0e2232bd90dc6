.subckt korbist_ota VDD VSS INP INN OUTP OUTN VBP VOCM TEST TESTB

* STAGE 1 TAIL, 3 UA
XMT1 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMT2 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMT3 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMT4 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMT5 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMT6 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1

* INPUT PAIR
* Gate tunnelling of this thin oxide is about 0.3 pA per um2 and flows into the virtual grounds, where only
* the pseudo-resistors can carry it. The gate area is kept near the minimum for that reason, not for noise.
XMIP AP INP TAIL TAIL sg13_lv_pmos w=2u l=0.3u ng=1
XMIN AN INN TAIL TAIL sg13_lv_pmos w=2u l=0.3u ng=1

* STAGE 1 LOADS
* Most of each load is a fixed mirror, and the CMFB steers only a tenth of it. The common-mode loop has no
* 1/34 feedback factor, so a full-range CMFB would cross over above the second pole.
XMLFP AP VNF VSS VSS sg13_lv_nmos w=2.7u l=4u ng=1 $ 1.35 uA
XMLFN AN VNF VSS VSS sg13_lv_nmos w=2.7u l=4u ng=1
XMLCP AP VCF VSS VSS sg13_lv_nmos w=1.2u l=4u ng=1 $ 0.15 uA nominal
XMLCN AN VCF VSS VSS sg13_lv_nmos w=1.2u l=4u ng=1

* FIXED LOAD REFERENCE, 0.5 UA
XMRF VNF VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMDF VNF VNF VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* STAGE 2, 1 UA PER SIDE
XMOP OUTP AP VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMON OUTN AN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMPP1 OUTP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMPP2 OUTP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMPN1 OUTN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMPN2 OUTN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1

* COMPENSATION
* Nulling resistor of the same rppd as the bias resistor, so Rz gm2 holds over process
XRZP OUTP ZP VSS rppd w=0.5u l=40u b=0
XRZN OUTN ZN VSS rppd w=0.5u l=40u b=0
XCCP ZP AP cap_cmim w=12u l=12u
XCCN ZN AN cap_cmim w=12u l=12u
* Oxide part of Cc, well on the resistor side. It moves against the rppd over process.
XMCP ZP AP ZP ZP sg13_lv_pmos w=6u l=6u ng=1
XMCN ZN AN ZN ZN sg13_lv_pmos w=6u l=6u ng=1

* TEST MODE COMPENSATION
XSWPN ZP TEST TP VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSWPP ZP TESTB TP VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSWNN ZN TEST TN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSWNP ZN TESTB TN VDD sg13_lv_pmos w=2u l=0.13u ng=1
XCTP TP AP cap_cmim w=21u l=21u
XCTN TN AN cap_cmim w=21u l=21u
XMTCP TP AP TP TP sg13_lv_pmos w=10u l=10u ng=1
XMTCN TN AN TN TN sg13_lv_pmos w=10u l=10u ng=1

* CMFB
XMTC1 SC1 VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1 $ 0.25 uA
XMTC2 SC2 VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMCA1 VCF OUTP SC1 SC1 sg13_lv_pmos w=2u l=1u ng=1
XMCA2 VSS VOCM SC1 SC1 sg13_lv_pmos w=2u l=1u ng=1
XMCB1 VCF OUTN SC2 SC2 sg13_lv_pmos w=2u l=1u ng=1
XMCB2 VSS VOCM SC2 SC2 sg13_lv_pmos w=2u l=1u ng=1
XMDC VCF VCF VSS VSS sg13_lv_nmos w=2u l=4u ng=1

* WIRE LOADS
XCPAP AP VSS cparasitic c=10f
XCPAN AN VSS cparasitic c=10f
XCPOP OUTP VSS cparasitic c=20f
XCPON OUTN VSS cparasitic c=20f
.ends korbist_ota
