.subckt korbist_clkgen VDD VSS CLK TEST PHASE HALF LIM VBP TESTB P1 P2 A1N A1P B1N B1P A2N A2P B2N B2P ISON ISOP
+ SHN SHP SLN SLP RST RSTLO LATCH LSA LSB QA QB

* SUPPLY LEVEL DETECTOR
* The stack pulls DETHI down once VDD exceeds two NMOS gate drops at about 20 nA. Both NMOS sit near their
* zero-temperature-coefficient current density, so the trip stays between about 0.68 and 0.98 V over the
* corners. DETHI can only fall to DETMID, so the pull-down of the next stage takes a copy of DETMID
* (DETREF) as its source to stay off. It must not take DETMID itself: at ff_hot its current then lifted
* DETMID to 0.83 V, which weakened the stack and raised DETHI further, and the pair oscillated near 2 MHz
* with DETOK between 0.83 and 1.26 V for the whole run. DETOK rests near DETREF while the supply is low.
XMDETP DETHI VBP VDD VDD sg13_lv_pmos w=0.5u l=16u ng=1 $ about 20 nA, the idle current of the block
XMDETA DETHI VDD DETMID VSS sg13_lv_nmos w=0.15u l=60u ng=1
XMDETB DETMID DETMID VSS VSS sg13_lv_nmos w=0.15u l=60u ng=1
XMDETR DETREF VBP VDD VDD sg13_lv_pmos w=0.5u l=16u ng=1 $ copy of XMDETP, another 20 nA
XMDETD DETREF DETREF VSS VSS sg13_lv_nmos w=0.15u l=60u ng=1 $ copy of XMDETB
XMDETK DETOK DETHI VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XMDETE DETOK DETHI DETREF VSS sg13_lv_nmos w=0.3u l=1u ng=1
XIDET SUPLOW DETOK VDD VSS sg13g2_inv_1

* POWER-ON DELAY
* Two ramps in series: RSTLO falls about 8 us after the supply and bias are good, RST about 30 us later.
* Stage 2 charges both virtual grounds (some 35 pF each) from zero through the reset switches, at 30 to
* 50 mV/us over the corners, and the reset must not end before they reach the outputs' common mode: a
* 15 us RST left them 58 mV low at ff_hot, where the ramp runs fastest (design notes, Input stage).
* Each 16 nA ramp crosses its inverter's threshold at about 50 mV/us, so the request passes two more
* inverters before it reaches RUN; each gains about ten, and RUN's edge is then fast enough for the A
* switches to open after the Cf reset does. The first cut lifted each ramp to VDD by a weak PMOS once its
* inverter had switched, a regenerative edge; the inverters give the same order without one.
XMRLOI RAMPLO VBP VDD VDD sg13_lv_pmos w=0.5u l=16u ng=1
XMRLOC RAMPLO SUPLOW VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum length leaks least here (halo implant)
XCRLO RAMPLO VSS cap_cmim w=12.9u l=12.9u $ about 8 us
XIRLO RSTLOREQ RAMPLO VDD VSS sg13g2_inv_1
XMRLL RAMPLO LATCH VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as XMRLOC; the OTA's latch detector restarts the reset
XMRPI RAMPPOR VBP VDD VDD sg13_lv_pmos w=0.5u l=16u ng=1
XMRPC RAMPPOR RSTLOREQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCRP RAMPPOR VSS cap_cmim w=23u l=23u $ about 30 us
XIRP PORREQ0 RAMPPOR VDD VSS sg13g2_inv_1
XIRP1 PORREQ1 PORREQ0 VDD VSS sg13g2_inv_1
XIRP2 PORREQ PORREQ1 VDD VSS sg13g2_inv_1

* MODE-EDGE DELAY
* A mode-edge pulse empties a ramp of its own, so every reset in test mode lasts about 20 us: the OTA, on
* a sixth of its tail there, needs that long to bring both virtual grounds to its own balance, and the
* virtual grounds start near their common mode, so the power-on length is not needed. Emptied with the
* power-on ramp during RSTLO, as that ramp is.
XMRMI RAMPMODE VBP VDD VDD sg13_lv_pmos w=0.5u l=16u ng=1 $ as XMRPI, the same 16 nA
XMRMC RAMPMODE RSTLOREQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as XMRPC
XMRME RAMPMODE EDGEREQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as XMRPC; EDGEREQ is high for microseconds
XCRM RAMPMODE VSS cap_cmim w=16.1u l=16.1u $ about 15 us
XIRM MODEREQ0 RAMPMODE VDD VSS sg13g2_inv_1
XIRM1 MODEREQ1 MODEREQ0 VDD VSS sg13g2_inv_1
XIRM2 MODEREQ MODEREQ1 VDD VSS sg13g2_inv_1

* MODE EDGE DETECT
* Each input and its complement pass through slow inverters, and a series NMOS pair per edge direction
* empties the ramp capacitor while the input and its late copy disagree (10 to 40 ns). Every pair has
* one device off at rest, which keeps the leakage against the 16 nA ramp current low at ff and 125 C.
XIHA HALFB HALF VDD VSS sg13g2_inv_1
XMTLP TESTLATEB TEST VDD VDD sg13_lv_pmos w=0.15u l=6u ng=1 $ long, for a delay of tens of ns
XMTLN TESTLATEB TEST VSS VSS sg13_lv_nmos w=0.15u l=12u ng=1
XMTFP TESTLATE TESTB VDD VDD sg13_lv_pmos w=0.15u l=6u ng=1
XMTFN TESTLATE TESTB VSS VSS sg13_lv_nmos w=0.15u l=12u ng=1
XMTR1 RAMPTEDGE TEST TESTRISE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMTR2 TESTRISE TESTLATEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMTF1 RAMPTEDGE TESTB TESTFALL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMTF2 TESTFALL TESTLATE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPLP PHASELATEB PHASE VDD VDD sg13_lv_pmos w=0.15u l=6u ng=1
XMPLN PHASELATEB PHASE VSS VSS sg13_lv_nmos w=0.15u l=12u ng=1
XMPFP PHASELATE PHASEB VDD VDD sg13_lv_pmos w=0.15u l=6u ng=1
XMPFN PHASELATE PHASEB VSS VSS sg13_lv_nmos w=0.15u l=12u ng=1
XMPR1 RAMPEDGE PHASE PHASERISE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPR2 PHASERISE PHASELATEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPF1 RAMPEDGE PHASEB PHASEFALL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPF2 PHASEFALL PHASELATE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMHLP HALFLATEB HALF VDD VDD sg13_lv_pmos w=0.15u l=6u ng=1
XMHLN HALFLATEB HALF VSS VSS sg13_lv_nmos w=0.15u l=12u ng=1
XMHFP HALFLATE HALFB VDD VDD sg13_lv_pmos w=0.15u l=6u ng=1
XMHFN HALFLATE HALFB VSS VSS sg13_lv_nmos w=0.15u l=12u ng=1
XMHR1 RAMPEDGE HALF HALFRISE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMHR2 HALFRISE HALFLATEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMHF1 RAMPEDGE HALFB HALFFALL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMHF2 HALFFALL HALFLATE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* TEST EDGE WAIT
* A TEST edge drops any reset and holds RAMPMODE empty for a wait of about 9 us at ff, 1.08 V, 125 C,
* 20 us at tt and 29 us at ss_cold, and the reset starts when the wait ends. On entry to test mode the
* stage-1 loads drop to a sixth at once, but the tail node, held by the input pair's gate area, needs
* some 8 us to follow, and meanwhile the outputs' common mode falls below 60 mV. A reset in that time
* took the virtual grounds down with it and left them 113 mV low, which starved the input pair. The edge
* pairs empty a small ramp, which then empties the larger one. RAMPLO keeps both full through power-up.
XMRTEI RAMPTEDGE VBP VDD VDD sg13_lv_pmos w=0.5u l=16u ng=1 $ as XMREI
XMRTEP RAMPTEDGE RAMPLO VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ small: it has the whole RSTLO time to fill the ramp, and its leakage only speeds the charge
XCRTE RAMPTEDGE VSS cap_cmim w=8.8u l=8.8u $ as XCRE
XIRTE TEDGEREQ RAMPTEDGE VDD VSS sg13g2_inv_1
XMRTI RAMPTEST VBP VDD VDD sg13_lv_pmos w=0.5u l=16u ng=1 $ as XMRMI
XMRTP RAMPTEST RAMPLO VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as XMRTEP
XMRTC RAMPTEST TEDGEREQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as XMRME
XCRT RAMPTEST VSS cap_cmim w=18u l=18u $ 1.25 times XCRM, for 9 us at ff, 1.08 V, 125 C where the tail needs 8
XIRT0 TESTWAIT0 RAMPTEST VDD VSS sg13g2_inv_1
XIRT1 TESTWAITB TESTWAIT0 VDD VSS sg13g2_inv_1
XIRT2 TESTWAIT TESTWAITB VDD VSS sg13g2_inv_1
XMRMW RAMPMODE TESTWAIT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as XMRME

* MODE EDGE RESET
XMREI RAMPEDGE VBP VDD VDD sg13_lv_pmos w=0.5u l=16u ng=1
XCRE RAMPEDGE VSS cap_cmim w=8.8u l=8.8u $ about 4.5 us; small, so that the edge pair empties it within its 10 to 40 ns
XIRE EDGEREQ RAMPEDGE VDD VSS sg13g2_inv_1

* RESET COMBINE
XRN RUN PORREQ MODEREQ TESTWAITB VDD VSS sg13g2_o21ai_1 $ MODEREQ is high while EDGEREQ is
XRST RST RUN VDD VSS sg13g2_inv_2
XBRLO RSTLO RSTLOREQ VDD VSS sg13g2_buf_2

* RESET ORDERING
* RSTLATE rises late and falls at once, RUNLATE likewise, so the B switches open before the A switches
* close on entry and the A switches open before the B switches close on exit. The A switches must also
* open after the Cf reset, which holds only while RUN has a fast edge (the PORREQ inverters).
XMRAI RSTLATES VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 $ unit current, about 30 ns per ramp
XMRAS RSTLATER RUN RSTLATES VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMRAN RSTLATER RUN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCRA RSTLATER VSS cap_cmim w=3.6u l=3.6u
XBRA RSTLATE RSTLATER VDD VSS sg13g2_buf_1
XMRBI RUNLATES VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMRBS RUNLATER RST RUNLATES VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMRBN RUNLATER RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCRB RUNLATER VSS cap_cmim w=3.6u l=3.6u
XBRB RUNLATE RUNLATER VDD VSS sg13g2_buf_1

* PHASE SOURCE
* SOURCEB is the inverted CLK in normal mode and PHASE in test mode.
XIPH PHASEB PHASE VDD VSS sg13g2_inv_1
XSRC SOURCEB CLK TESTB PHASEB TEST VDD VSS sg13g2_a22oi_1
XISRC SOURCE SOURCEB VDD VSS sg13g2_inv_1

* NON-OVERLAP
* Each phase node charges from the unit current only while its source level is present and the other
* phase is off, so a phase starts one slow rising edge (about 30 ns) after the other has ended.
XMN1I PH1S VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMN1A PH1T SOURCEB PH1S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN1B PH1R P2 PH1T VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN1C PH1R SOURCEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN1D PH1R P2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCN1 PH1R VSS cap_cmim w=3.6u l=3.6u
XIN1 P1B PH1R VDD VSS sg13g2_inv_1
XDN1 P1 P1B VDD VSS sg13g2_inv_2
XMN2I PH2S VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMN2A PH2T SOURCE PH2S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN2B PH2R P1 PH2T VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN2C PH2R SOURCE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN2D PH2R P1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCN2 PH2R VSS cap_cmim w=3.6u l=3.6u
XIN2 P2B PH2R VDD VSS sg13g2_inv_1
XDN2 P2 P2B VDD VSS sg13g2_inv_2

* HALF ENABLES
XENN ENN TEST HALF VDD VSS sg13g2_nand2_1
XENP ENP HALFB TEST VDD VSS sg13g2_nand2_1
XRENN RUNENNB RUNLATE ENN VDD VSS sg13g2_nand2_1
XRENP RUNENPB RUNLATE ENP VDD VSS sg13g2_nand2_1

* CHOPPER GATES
XGA1N A1NB P1 ENN RSTLATE VDD VSS sg13g2_a21oi_1
XGA1P A1PI P1 ENP RSTLATE VDD VSS sg13g2_a21oi_1
XGB1N B1N P1B RUNENNB VDD VSS sg13g2_nor2_2
XGB1P B1PI P1B RUNENPB VDD VSS sg13g2_nor2_1
XGA2N A2NB P2 ENN RSTLATE VDD VSS sg13g2_a21oi_1
XGA2P A2PI P2 ENP RSTLATE VDD VSS sg13g2_a21oi_1
XGB2N B2N P2B RUNENNB VDD VSS sg13g2_nor2_2
XGB2P B2PI P2B RUNENPB VDD VSS sg13g2_nor2_1
XDA1N A1N A1NB VDD VSS sg13g2_inv_4
XDA1P A1P A1PI VDD VSS sg13g2_buf_8
XDB1P B1P B1PI VDD VSS sg13g2_inv_8
XDA2N A2N A2NB VDD VSS sg13g2_inv_4
XDA2P A2P A2PI VDD VSS sg13g2_buf_8
XDB2P B2P B2PI VDD VSS sg13g2_inv_8
XDTB TESTB TEST VDD VSS sg13g2_inv_4

* ISOLATION AND STIMULUS SELECT
* The isolation group closes only after both stimulus groups have been open for a few ns, and either
* stimulus group only after the isolation group has, set by the weak pull-up of the delay nodes. The two
* stimulus groups switch together, so that at every tap and chopper input one TG turns on while another
* turns off and their channel charges cancel. With a gap between them each LIM edge kicked the ladder
* taps by up to 140 mV and the virtual grounds by 70 mV in common mode (PMOS half, ff_hot), and the
* limiter fired twice.
XQSH SHREQB LIM TEST VDD VSS sg13g2_nand2b_1
XQSL SLREQB TEST LIM VDD VSS sg13g2_nand2_1
XSISO ISOON TEST SHOND SLOND VDD VSS sg13g2_nor3_1
XSSH SHON SHREQB ISOOND VDD VSS sg13g2_nor2_1
XSSL SLON SLREQB ISOOND VDD VSS sg13g2_nor2_1
XMIDS ISOR ISOON VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1 $ weak pull-up, a few ns of delay
XMIDN ISOR ISOON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIID ISOOND ISOR VDD VSS sg13g2_inv_1
XMSDS SHR SHON VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1
XMSDN SHR SHON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XISD SHOND SHR VDD VSS sg13g2_inv_1
XMLDS SLR SLON VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1
XMLDN SLR SLON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XILD SLOND SLR VDD VSS sg13g2_inv_1
XGSHN SHNB SHON ENN VDD VSS sg13g2_nand2_1
XGSHP SHPI SHON ENP VDD VSS sg13g2_nand2_1
XGSLN SLNB SLON ENN VDD VSS sg13g2_nand2_1
XGSLP SLPI SLON ENP VDD VSS sg13g2_nand2_1
XDSHN SHN SHNB VDD VSS sg13g2_inv_8
XDSHP SHP SHPI VDD VSS sg13g2_buf_16
XDSLN SLN SLNB VDD VSS sg13g2_inv_8
XDSLP SLP SLPI VDD VSS sg13g2_buf_16
XDISN ISON ISOON VDD VSS sg13g2_buf_8
XDISP ISOP ISOON VDD VSS sg13g2_inv_8
* SINK SWAP
* The capacitor network's gate-current sinks trade sides on every chopper edge, and on every OSC edge in
* test mode, where the chopper holds. Break before make, so the virtual grounds never touch.
XQSRC SQ SOURCE LIM TEST VDD VSS sg13g2_mux2_1
XQINV SQB SQ VDD VSS sg13g2_inv_1
XQA QA SQB QBD VDD VSS sg13g2_nor2_1
XQB QB SQ QAD VDD VSS sg13g2_nor2_1
XQAD1 QAD1 QA VDD VSS sg13g2_buf_1
XQAD QAD QAD1 VDD VSS sg13g2_buf_1
XQBD1 QBD1 QB VDD VSS sg13g2_buf_1
XQBD QBD QBD1 VDD VSS sg13g2_buf_1

* LOAD SWAP
* CLK divided by two swaps the OTA's stage-1 loads every second chopping period. Reset while TEST is
* high, so the loads hold on LSA there. Make before break: the new pair of switches closes before the old
* one opens, so stage 1 never loses its loads; in a break the 3 uA tail would lift AP and AN at some
* 15 V/us.
XLDIV LDQ LDQB CLK LDQB TESTB VDD VSS sg13g2_dfrbp_1
XLA LSA LDQ LSBD VDD VSS sg13g2_nand2_1
XLB LSB LDQB LSAD VDD VSS sg13g2_nand2_1
XLAD1 LSAD1 LSA VDD VSS sg13g2_buf_1
XLAD LSAD LSAD1 VDD VSS sg13g2_buf_1
XLBD1 LSBD1 LSB VDD VSS sg13g2_buf_1
XLBD LSBD LSBD1 VDD VSS sg13g2_buf_1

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
XCPQA QA VSS cparasitic c=20f
XCPQB QB VSS cparasitic c=20f
XCPLSA LSA VSS cparasitic c=20f
XCPLSB LSB VSS cparasitic c=20f
.ends korbist_clkgen
