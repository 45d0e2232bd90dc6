.subckt korbist_clkgen VDD VSS CLK TEST PHASE HALF LIM VBP TESTB P1 P2 A1N A1P B1N B1P A2N A2P B2N B2P ISON ISOP
+ SHN SHP SLN SLP RST RSTLO

* SUPPLY LEVEL DETECTOR
* The stack pulls DETHI down once VDD exceeds two NMOS gate drops at about 20 nA. Both NMOS sit near their
* zero-temperature-coefficient current density, so the trip stays between about 0.68 and 0.98 V over the
* corners. DETHI can only fall to DETMID, so the pull-down of the next stage takes DETMID as its source
* to stay off. DETOK rests near DETMID while the supply is low, which costs current only during power-up.
XMDETP DETHI VBP VDD VDD sg13_lv_pmos w=0.5u l=16u ng=1 $ about 20 nA, the idle current of the block
XMDETA DETHI VDD DETMID VSS sg13_lv_nmos w=0.15u l=60u ng=1
XMDETB DETMID DETMID VSS VSS sg13_lv_nmos w=0.15u l=60u ng=1
XMDETK DETOK DETHI VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XMDETE DETOK DETHI DETMID VSS sg13_lv_nmos w=0.3u l=1u ng=1
XIDET SUPLOW DETOK VDD VSS sg13g2_inv_1

* POWER-ON DELAY
* Two ramps in series: RSTLO falls about 16 us after the supply and bias are good, RST about 5 us later.
XMRLOI RAMPLO VBP VDD VDD sg13_lv_pmos w=0.5u l=16u ng=1
XMRLOC RAMPLO SUPLOW VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum length leaks least here (halo implant)
XCRLO RAMPLO VSS cap_cmim w=18.26u l=18.26u
XIRLO RSTLOREQ RAMPLO VDD VSS sg13g2_inv_1
XMRPI RAMPPOR VBP VDD VDD sg13_lv_pmos w=0.5u l=16u ng=1
XMRPC RAMPPOR RSTLOREQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCRP RAMPPOR VSS cap_cmim w=9.3u l=9.3u
XIRP PORREQ RAMPPOR VDD VSS sg13g2_inv_1

* MODE EDGE RESET
* Each edge of TEST, PHASE or HALF gives a pulse of about 2 ns that empties the ramp capacitor, and RST
* then stays high until the ramp is back above the inverter threshold. One small discharge device is
* used because its leakage at ff and 125 C competes with the 20 nA ramp current.
XDT1 TESTD1 TEST VDD VSS sg13g2_dlygate4sd3_1
XDT2 TESTD2 TESTD1 VDD VSS sg13g2_dlygate4sd3_1
XDT3 TESTD3 TESTD2 VDD VSS sg13g2_dlygate4sd3_1
XDT4 TESTD4 TESTD3 VDD VSS sg13g2_dlygate4sd3_1
XDT5 TESTD5 TESTD4 VDD VSS sg13g2_dlygate4sd3_1
XET TESTEDGE TEST TESTD5 VDD VSS sg13g2_xor2_1
XDP1 PHASED1 PHASE VDD VSS sg13g2_dlygate4sd3_1
XDP2 PHASED2 PHASED1 VDD VSS sg13g2_dlygate4sd3_1
XDP3 PHASED3 PHASED2 VDD VSS sg13g2_dlygate4sd3_1
XDP4 PHASED4 PHASED3 VDD VSS sg13g2_dlygate4sd3_1
XDP5 PHASED5 PHASED4 VDD VSS sg13g2_dlygate4sd3_1
XEP PHASEEDGE PHASE PHASED5 VDD VSS sg13g2_xor2_1
XDH1 HALFD1 HALF VDD VSS sg13g2_dlygate4sd3_1
XDH2 HALFD2 HALFD1 VDD VSS sg13g2_dlygate4sd3_1
XDH3 HALFD3 HALFD2 VDD VSS sg13g2_dlygate4sd3_1
XDH4 HALFD4 HALFD3 VDD VSS sg13g2_dlygate4sd3_1
XDH5 HALFD5 HALFD4 VDD VSS sg13g2_dlygate4sd3_1
XEH HALFEDGE HALF HALFD5 VDD VSS sg13g2_xor2_1
XEANY ANYEDGE TESTEDGE PHASEEDGE HALFEDGE VDD VSS sg13g2_or3_1
XMREI RAMPEDGE VBP VDD VDD sg13_lv_pmos w=0.5u l=16u ng=1
XMREC RAMPEDGE ANYEDGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCRE RAMPEDGE VSS cap_cmim w=8.8u l=8.8u
XIRE EDGEREQ RAMPEDGE VDD VSS sg13g2_inv_1

* RESET COMBINE
XRN RUN PORREQ EDGEREQ VDD VSS sg13g2_nor2_1
XRI RESET RUN VDD VSS sg13g2_inv_1
XBRST RST RESET VDD VSS sg13g2_buf_2
XBRLO RSTLO RSTLOREQ VDD VSS sg13g2_buf_2

* RESET ORDERING
* RSTLATE rises late and falls at once, RUNLATE likewise, so the B switches open before the A switches
* close on entry and the A switches open before the B switches close on exit.
XIRA RSTLATEB RESET VDD VSS sg13g2_inv_1
XMRAI RSTLATES VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 $ unit current, about 30 ns per ramp
XMRAS RSTLATER RSTLATEB RSTLATES VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMRAN RSTLATER RSTLATEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCRA RSTLATER VSS cap_cmim w=3.6u l=3.6u
XBRA RSTLATE RSTLATER VDD VSS sg13g2_buf_1
XIRB RUNLATEB RUN VDD VSS sg13g2_inv_1
XMRBI RUNLATES VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMRBS RUNLATER RUNLATEB RUNLATES VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMRBN RUNLATER RUNLATEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCRB RUNLATER VSS cap_cmim w=3.6u l=3.6u
XBRB RUNLATE RUNLATER VDD VSS sg13g2_buf_1

* PHASE SOURCE
XIPH PHASEB PHASE VDD VSS sg13g2_inv_1
XMSRC SOURCE CLK PHASEB TEST VDD VSS sg13g2_mux2_1

* NON-OVERLAP
* Each phase may start only after the other has been off for one slow rising edge (about 30 ns).
XNE1 PH1REQ PH2 SOURCE VDD VSS sg13g2_nor2b_1
XNE2 PH2REQ SOURCE PH1 VDD VSS sg13g2_nor2_1
XNI1 PH1REQB PH1REQ VDD VSS sg13g2_inv_1
XMN1I PH1S VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMN1S PH1R PH1REQB PH1S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN1N PH1R PH1REQB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCN1 PH1R VSS cap_cmim w=3.6u l=3.6u
XBN1 PH1 PH1R VDD VSS sg13g2_buf_1
XNI2 PH2REQB PH2REQ VDD VSS sg13g2_inv_1
XMN2I PH2S VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMN2S PH2R PH2REQB PH2S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN2N PH2R PH2REQB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCN2 PH2R VSS cap_cmim w=3.6u l=3.6u
XBN2 PH2 PH2R VDD VSS sg13g2_buf_1

* HALF ENABLES
XENN ENN TEST HALF VDD VSS sg13g2_nand2_1
XENP ENP HALF TEST VDD VSS sg13g2_nand2b_1

* CHOPPER GATES
XGA1N A1NI PH1 ENN RSTLATE VDD VSS sg13g2_a21o_1
XGA1P A1PI PH1 ENP RSTLATE VDD VSS sg13g2_a21oi_1
XGB1N B1NI PH1 RUNLATE ENN VDD VSS sg13g2_and3_1
XGB1P B1PI PH1 RUNLATE ENP VDD VSS sg13g2_nand3_1
XGA2N A2NI PH2 ENN RSTLATE VDD VSS sg13g2_a21o_1
XGA2P A2PI PH2 ENP RSTLATE VDD VSS sg13g2_a21oi_1
XGB2N B2NI PH2 RUNLATE ENN VDD VSS sg13g2_and3_1
XGB2P B2PI PH2 RUNLATE ENP VDD VSS sg13g2_nand3_1
XDA1N A1N A1NI VDD VSS sg13g2_buf_4
XDA1P A1P A1PI VDD VSS sg13g2_buf_8
XDB1N B1N B1NI VDD VSS sg13g2_buf_4
XDB1P B1P B1PI VDD VSS sg13g2_buf_8
XDA2N A2N A2NI VDD VSS sg13g2_buf_4
XDA2P A2P A2PI VDD VSS sg13g2_buf_8
XDB2N B2N B2NI VDD VSS sg13g2_buf_4
XDB2P B2P B2PI VDD VSS sg13g2_buf_8
XDPH1 P1 PH1 VDD VSS sg13g2_buf_2
XDPH2 P2 PH2 VDD VSS sg13g2_buf_2
XDTB TESTB TEST VDD VSS sg13g2_inv_4

* ISOLATION AND STIMULUS SELECT
* Each of the three switch groups closes only after the other two have been open for three delay cells.
XQSH SHREQB LIM TEST VDD VSS sg13g2_nand2b_1
XQSL SLREQB TEST LIM VDD VSS sg13g2_nand2_1
XSISO ISOON TEST SHOND SLOND VDD VSS sg13g2_nor3_1
XSSH SHON SHREQB ISOOND SLOND VDD VSS sg13g2_nor3_1
XSSL SLON SLREQB ISOOND SHOND VDD VSS sg13g2_nor3_1
XDI1 ISOD1 ISOON VDD VSS sg13g2_dlygate4sd3_1
XDI2 ISOD2 ISOD1 VDD VSS sg13g2_dlygate4sd3_1
XDI3 ISOOND ISOD2 VDD VSS sg13g2_dlygate4sd3_1
XDS1 SHD1 SHON VDD VSS sg13g2_dlygate4sd3_1
XDS2 SHD2 SHD1 VDD VSS sg13g2_dlygate4sd3_1
XDS3 SHOND SHD2 VDD VSS sg13g2_dlygate4sd3_1
XDL1 SLD1 SLON VDD VSS sg13g2_dlygate4sd3_1
XDL2 SLD2 SLD1 VDD VSS sg13g2_dlygate4sd3_1
XDL3 SLOND SLD2 VDD VSS sg13g2_dlygate4sd3_1
XGSHN SHNI SHON ENN VDD VSS sg13g2_and2_1
XGSHP SHPI SHON ENP VDD VSS sg13g2_nand2_1
XGSLN SLNI SLON ENN VDD VSS sg13g2_and2_1
XGSLP SLPI SLON ENP VDD VSS sg13g2_nand2_1
XDSHN SHN SHNI VDD VSS sg13g2_buf_8
XDSHP SHP SHPI VDD VSS sg13g2_buf_16
XDSLN SLN SLNI VDD VSS sg13g2_buf_8
XDSLP SLP SLPI VDD VSS sg13g2_buf_16
XDISN ISON ISOON VDD VSS sg13g2_buf_8
XDISP ISOP ISOON VDD VSS sg13g2_inv_8

* WIRE LOADS
XCPA1N A1N VSS cparasitic c=30f
XCPA1P A1P VSS cparasitic c=30f
XCPB1N B1N VSS cparasitic c=30f
XCPB1P B1P VSS cparasitic c=30f
XCPA2N A2N VSS cparasitic c=30f
XCPA2P A2P VSS cparasitic c=30f
XCPB2N B2N VSS cparasitic c=30f
XCPB2P B2P VSS cparasitic c=30f
XCPISN ISON VSS cparasitic c=50f
XCPISP ISOP VSS cparasitic c=50f
XCPSHN SHN VSS cparasitic c=40f
XCPSHP SHP VSS cparasitic c=40f
XCPSLN SLN VSS cparasitic c=40f
XCPSLP SLP VSS cparasitic c=40f
XCPP1 P1 VSS cparasitic c=20f
XCPP2 P2 VSS cparasitic c=20f
XCPRST RST VSS cparasitic c=20f
XCPRLO RSTLO VSS cparasitic c=20f
.ends korbist_clkgen
