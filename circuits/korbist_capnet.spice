.subckt korbist_capnet VDD VSS CP CN VGP VGN OUTP OUTN VPR VBP FOLD RST RSTLO QA QB
* Top plates (PLUS) sit on the virtual grounds, so each bottom plate and its substrate load hangs on a
* driven node (CP, CN or an OTA output).

* INPUT CAPACITORS, 66.15 UNITS PER SIDE
* 66.15 against 2 units centres the gain between its corners. With 66.25 the channel read 32.81 V/V at
* ss, -40 C, 1.32 V with bcs passives, just over the limit, and 31.34 at ss_cold, where the bench reads
* before the ripple filter has settled. A tenth of a unit moves every corner by 0.15 %.
XCINP1 VGP CP korbist_cu8
XCINP2 VGP CP korbist_cu8
XCINP3 VGP CP korbist_cu8
XCINP4 VGP CP korbist_cu8
XCINP5 VGP CP korbist_cu8
XCINP6 VGP CP korbist_cu8
XCINP7 VGP CP korbist_cu8
XCINP8 VGP CP korbist_cu8
XCINP9 VGP CP cap_cmim w=18.26u l=18.26u $ 0.5 pF unit
XCINP10 VGP CP cap_cmim w=18.26u l=18.26u
XCINP11 VGP CP cap_cmim w=7.07u l=7.07u $ 0.15 unit
XCINN1 VGN CN korbist_cu8
XCINN2 VGN CN korbist_cu8
XCINN3 VGN CN korbist_cu8
XCINN4 VGN CN korbist_cu8
XCINN5 VGN CN korbist_cu8
XCINN6 VGN CN korbist_cu8
XCINN7 VGN CN korbist_cu8
XCINN8 VGN CN korbist_cu8
XCINN9 VGN CN cap_cmim w=18.26u l=18.26u
XCINN10 VGN CN cap_cmim w=18.26u l=18.26u
XCINN11 VGN CN cap_cmim w=7.07u l=7.07u $ 0.15 unit, as XCINP11

* FEEDBACK CAPACITORS, 2 UNITS PER SIDE
XCFP1 VGP OUTN cap_cmim w=18.26u l=18.26u
XCFP2 VGP OUTN cap_cmim w=18.26u l=18.26u
XCFN1 VGN OUTP cap_cmim w=18.26u l=18.26u
XCFN2 VGN OUTP cap_cmim w=18.26u l=18.26u

* PSEUDO-RESISTORS
* Each chain ends on the output that its feedback capacitors face.
XPRP VDD VSS VGP OUTN VPR VBP FOLD korbist_prchain
XPRN VDD VSS VGN OUTP VPR VBP FOLD korbist_prchain

* RESET SWITCHES
XRSP VDD VSS VGP OUTN OCM RST korbist_rstsw
XRSN VDD VSS VGN OUTP OCM RST korbist_rstsw

* In reset the OTA would follow its own outputs onto some 40 pF per side, and it oscillated there at
* 400 kHz, growing, in test mode. XMRSTD shorts the two virtual grounds so that the reset holds no
* differential loop; the OTA's offset then reaches its output 34 times after the reset, an estimated 8 mV
* (one sigma) with this pair. Both ends sit at the same voltage, so it leaks nothing when off.
XMRSTD VGP RST VGN VSS sg13_lv_nmos w=1u l=0.13u ng=1

* OUTPUT PULL-DOWN
XMLOP OUTP RSTLO VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ overrides the 1 uA stage-2 load
XMLON OUTN RSTLO VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* GATE-CURRENT SINKS
* The input pair sources 30 to 200 pA into each virtual ground. Two equal sinks take it out, and
* trade sides on every QA/QB edge (chopper edges, or OSC edges in test mode), so that their mismatch
* becomes a square wave at the OTA output with no DC. The switches are minimum size: their charge goes
* straight onto the virtual grounds.
* The sinks are thick-oxide devices, because a thin-oxide NMOS of any size leaks nA at zero gate bias at
* ff and 125 C, more than the gate current it has to match.
XMSK1 K1 VSK VSS VSS sg13_hv_nmos w=1u l=10u ng=1 $ 4 pA at zero bias at ff_hot, 0.1 nA near 0.53 V at ss_cold
XMSK2 K2 VSK VSS VSS sg13_hv_nmos w=1u l=10u ng=1
XMQ1P K1 QA VGP VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMQ2N K2 QA VGN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMQ1N K1 QB VGN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMQ2P K2 QB VGP VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* SINK CM LOOP
* Holds the virtual grounds' common mode at the OTA outputs' common mode, so that the pseudo-resistors
* carry no common-mode current. The outputs are averaged by resistors, because a weak-inversion pair on
* the two outputs would follow the lower one under the chopped swing. The difference current of the pair
* feeds the diode XMSKD that the sinks mirror, so the loop crosses over near gm/Cin whatever the gate
* current.
XROA OUTP OCM VSS rhigh w=0.5u l=7350u b=0 $ 20 MOhm, a tenth of the ripple filter's load
XROB OUTN OCM VSS rhigh w=0.5u l=7350u b=0
XMGT GT VBP VDD VDD sg13_lv_pmos w=0.5u l=32u ng=1 $ about 8 nA
XMGA1 GA VGP GT GT sg13_lv_pmos w=0.5u l=0.5u ng=1 $ small, its own gate current is CM
XMGA2 GA VGN GT GT sg13_lv_pmos w=0.5u l=0.5u ng=1
XMGB1 VSK OCM GT GT sg13_lv_pmos w=0.5u l=0.5u ng=1
XMGB2 VSK OCM GT GT sg13_lv_pmos w=0.5u l=0.5u ng=1
XMGD GA GA VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XMGM VSK GA VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XMSKD VSK VSK VSS VSS sg13_hv_nmos w=1u l=10u ng=1

* WIRE LOADS
XCPCP CP VSS cparasitic c=100f
XCPCN CN VSS cparasitic c=100f
XCPVGP VGP VSS cparasitic c=100f
XCPVGN VGN VSS cparasitic c=100f
XCPOUTP OUTP VSS cparasitic c=50f
XCPOUTN OUTN VSS cparasitic c=50f
XCPVSK VSK VSS cparasitic c=20f
XCPOCM OCM VSS cparasitic c=50f
.ends korbist_capnet

.subckt korbist_cu8 PLUS MINUS
* eight 0.5 pF units of the input capacitor array
XC1 PLUS MINUS cap_cmim w=18.26u l=18.26u
XC2 PLUS MINUS cap_cmim w=18.26u l=18.26u
XC3 PLUS MINUS cap_cmim w=18.26u l=18.26u
XC4 PLUS MINUS cap_cmim w=18.26u l=18.26u
XC5 PLUS MINUS cap_cmim w=18.26u l=18.26u
XC6 PLUS MINUS cap_cmim w=18.26u l=18.26u
XC7 PLUS MINUS cap_cmim w=18.26u l=18.26u
XC8 PLUS MINUS cap_cmim w=18.26u l=18.26u
.ends korbist_cu8

.subckt korbist_prchain VDD VSS VG OUT VPR VBP FOLD
* Six minimum-width elements. At 125 C each P+ junction conducts like about 45 GOhm at zero bias, so two
* elements could never reach 70 GOhm at ff_hot. Elements pair up on a shared well, so exactly one
* junction sits across each element and none carries DC current.
* With every gate on VPR the chain rectified the +-160 mV output swing, since in subthreshold its current
* goes as e^(V/nUT) - 1 whatever the number of elements. The output half therefore takes its gates from
* a copy of the bias replica whose resistor string ends on OUT, so that their bias is VPR + (OUT - VOCM).
* Whichever way the current flows, one half then has its source on a node whose gate bias is fixed, and
* that half bounds the current.

* VIRTUAL-GROUND HALF
XM1 VG VPR WA WA sg13_lv_pmos w=0.15u l=5u ng=1 $ same finger as the bias replica
XM2 WB VPR WA WA sg13_lv_pmos w=0.15u l=5u ng=1
XM3 WB VPR WM WM sg13_lv_pmos w=0.15u l=5u ng=1

* OUTPUT HALF
XM4 WC VPRO WM WM sg13_lv_pmos w=0.15u l=5u ng=1
XM5 WC VPRO WD WD sg13_lv_pmos w=0.15u l=5u ng=1
XM6 OUT VPRO WD WD sg13_lv_pmos w=0.15u l=5u ng=1

* REPLICA COPY
* Every device matches its counterpart in korbist_bias, so that VPRO - OUT equals VPR - VOCM. The step
* current returns into the OTA output. Stage 2 drives that node with 2 uA and its CMFB takes the step
* as common mode, so unlike VOCM it needs no folded sink.
XMSH SREP VBP VDD VDD sg13_lv_pmos w=1u l=8u ng=1 $ as XMSHP
XRSH1 SREP SH1 VSS rppd w=0.5u l=90u b=5 $ 10 core-resistor units, as XRSH1 to XRSH10
XRSH2 SH1 SH2 VSS rppd w=0.5u l=90u b=5
XRSH3 SH2 SH3 VSS rppd w=0.5u l=90u b=5
XRSH4 SH3 SH4 VSS rppd w=0.5u l=90u b=5
XRSH5 SH4 SH5 VSS rppd w=0.5u l=90u b=5
XRSH6 SH5 SH6 VSS rppd w=0.5u l=90u b=5
XRSH7 SH6 SH7 VSS rppd w=0.5u l=90u b=5
XRSH8 SH7 SH8 VSS rppd w=0.5u l=90u b=5
XRSH9 SH8 SH9 VSS rppd w=0.5u l=90u b=5
XRSH10 SH9 OUT VSS rppd w=0.5u l=90u b=5
XMREP VPRO VPRO SREP SREP sg13_lv_pmos w=0.75u l=5u ng=5 $ as XMREP, 5 element fingers
XMREPS VPRO FOLD VSS VSS sg13_lv_nmos w=0.3u l=80u ng=1 $ as XMREPS

* WIRE LOADS
XCPVPRO VPRO VSS cparasitic c=50f
.ends korbist_prchain

.subckt korbist_rstsw VDD VSS VG OUT OCM RST
* A single NMOS from the virtual ground to the output rectified the output swing when off, as the
* pseudo-resistor chain did: with the output below the virtual ground, the output is its source and its
* leakage grows as e^(V/nUT). Two halves in series with their middle held at the outputs' common mode
* leave the half on the virtual ground with almost no voltage across it.
* Minimum width on the virtual ground: its N+ junction leaks about 0.1 pA to the substrate at 125 C,
* and the drain overlap adds gate tunnelling when RST is low.
XMA VG RST MID VSS sg13_lv_nmos w=0.15u l=0.25u ng=1 $ with XMB, the on-resistance of one 0.15u/0.5u
XMB MID RST OUT VSS sg13_lv_nmos w=0.15u l=0.25u ng=1
XMH MID RST OCM VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 $ only carries XMB's leakage, pA
.ends korbist_rstsw
