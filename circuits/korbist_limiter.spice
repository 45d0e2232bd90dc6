.subckt korbist_limiter VDD VSS DP DN TEST TESTB VBP STHI STLO LIM OSC

* LADDER
* 721 units of 6.7 Ohm from VDD to VSS. VS is 3 units and VH is 64 units, so 32 VS / VH is exactly 1.5.
* The units are low in value because the stimulus taps drive 16 pF through the chopper, and a tap
* resistance near 1.2 kOhm keeps that lag under 2% of the half period. The cost is about 0.25 mA, in test
* mode only.
XMLAD LADTOP TESTB VDD VDD sg13_lv_pmos w=120u l=0.3u ng=12 $ about 40 Ohm, 7 units off the top segment; long for low leakage when hot
XRTOP LADTOP STHI VSS rppd w=30u l=270.6u b=0 $ 352 units

* Stimulus taps
XRS1 STLO ST1 VSS rppd w=30u l=0.5u b=0
XRS2 ST1 ST2 VSS rppd w=30u l=0.5u b=0
XRS3 ST2 STHI VSS rppd w=30u l=0.5u b=0

XRMID STLO THHI VSS rppd w=30u l=66.7u b=0 $ 87 units

* Threshold taps
XRT01 THLO TH01 VSS rppd w=30u l=0.5u b=0
XRT02 TH01 TH02 VSS rppd w=30u l=0.5u b=0
XRT03 TH02 TH03 VSS rppd w=30u l=0.5u b=0
XRT04 TH03 TH04 VSS rppd w=30u l=0.5u b=0
XRT05 TH04 TH05 VSS rppd w=30u l=0.5u b=0
XRT06 TH05 TH06 VSS rppd w=30u l=0.5u b=0
XRT07 TH06 TH07 VSS rppd w=30u l=0.5u b=0
XRT08 TH07 TH08 VSS rppd w=30u l=0.5u b=0
XRT09 TH08 TH09 VSS rppd w=30u l=0.5u b=0
XRT10 TH09 TH10 VSS rppd w=30u l=0.5u b=0
XRT11 TH10 TH11 VSS rppd w=30u l=0.5u b=0
XRT12 TH11 TH12 VSS rppd w=30u l=0.5u b=0
XRT13 TH12 TH13 VSS rppd w=30u l=0.5u b=0
XRT14 TH13 TH14 VSS rppd w=30u l=0.5u b=0
XRT15 TH14 TH15 VSS rppd w=30u l=0.5u b=0
XRT16 TH15 TH16 VSS rppd w=30u l=0.5u b=0
XRT17 TH16 TH17 VSS rppd w=30u l=0.5u b=0
XRT18 TH17 TH18 VSS rppd w=30u l=0.5u b=0
XRT19 TH18 TH19 VSS rppd w=30u l=0.5u b=0
XRT20 TH19 TH20 VSS rppd w=30u l=0.5u b=0
XRT21 TH20 TH21 VSS rppd w=30u l=0.5u b=0
XRT22 TH21 TH22 VSS rppd w=30u l=0.5u b=0
XRT23 TH22 TH23 VSS rppd w=30u l=0.5u b=0
XRT24 TH23 TH24 VSS rppd w=30u l=0.5u b=0
XRT25 TH24 TH25 VSS rppd w=30u l=0.5u b=0
XRT26 TH25 TH26 VSS rppd w=30u l=0.5u b=0
XRT27 TH26 TH27 VSS rppd w=30u l=0.5u b=0
XRT28 TH27 TH28 VSS rppd w=30u l=0.5u b=0
XRT29 TH28 TH29 VSS rppd w=30u l=0.5u b=0
XRT30 TH29 TH30 VSS rppd w=30u l=0.5u b=0
XRT31 TH30 TH31 VSS rppd w=30u l=0.5u b=0
XRT32 TH31 TH32 VSS rppd w=30u l=0.5u b=0
XRT33 TH32 TH33 VSS rppd w=30u l=0.5u b=0
XRT34 TH33 TH34 VSS rppd w=30u l=0.5u b=0
XRT35 TH34 TH35 VSS rppd w=30u l=0.5u b=0
XRT36 TH35 TH36 VSS rppd w=30u l=0.5u b=0
XRT37 TH36 TH37 VSS rppd w=30u l=0.5u b=0
XRT38 TH37 TH38 VSS rppd w=30u l=0.5u b=0
XRT39 TH38 TH39 VSS rppd w=30u l=0.5u b=0
XRT40 TH39 TH40 VSS rppd w=30u l=0.5u b=0
XRT41 TH40 TH41 VSS rppd w=30u l=0.5u b=0
XRT42 TH41 TH42 VSS rppd w=30u l=0.5u b=0
XRT43 TH42 TH43 VSS rppd w=30u l=0.5u b=0
XRT44 TH43 TH44 VSS rppd w=30u l=0.5u b=0
XRT45 TH44 TH45 VSS rppd w=30u l=0.5u b=0
XRT46 TH45 TH46 VSS rppd w=30u l=0.5u b=0
XRT47 TH46 TH47 VSS rppd w=30u l=0.5u b=0
XRT48 TH47 TH48 VSS rppd w=30u l=0.5u b=0
XRT49 TH48 TH49 VSS rppd w=30u l=0.5u b=0
XRT50 TH49 TH50 VSS rppd w=30u l=0.5u b=0
XRT51 TH50 TH51 VSS rppd w=30u l=0.5u b=0
XRT52 TH51 TH52 VSS rppd w=30u l=0.5u b=0
XRT53 TH52 TH53 VSS rppd w=30u l=0.5u b=0
XRT54 TH53 TH54 VSS rppd w=30u l=0.5u b=0
XRT55 TH54 TH55 VSS rppd w=30u l=0.5u b=0
XRT56 TH55 TH56 VSS rppd w=30u l=0.5u b=0
XRT57 TH56 TH57 VSS rppd w=30u l=0.5u b=0
XRT58 TH57 TH58 VSS rppd w=30u l=0.5u b=0
XRT59 TH58 TH59 VSS rppd w=30u l=0.5u b=0
XRT60 TH59 TH60 VSS rppd w=30u l=0.5u b=0
XRT61 TH60 TH61 VSS rppd w=30u l=0.5u b=0
XRT62 TH61 TH62 VSS rppd w=30u l=0.5u b=0
XRT63 TH62 TH63 VSS rppd w=30u l=0.5u b=0
XRT64 TH63 THHI VSS rppd w=30u l=0.5u b=0

XRBOT THLO LADBOT VSS rppd w=30u l=155.2u b=0 $ 202 units

* LADDER REST LEVEL
* With TEST low both ladder switches open and the ladder rests on a PMOS diode, 0.42 to 0.47 V above VSS
* over the corners, so the off stimulus NMOS see a negative Vgs and carry picoamps from the bridge. At
* VSS they carried some 150 nA each at 125 C, and their mismatch was 65 uV of input offset. The pull-up
* sets the level when cold, where every switch leaks less than a picoamp.
XMLADB LADBOT TEST VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ about 40 Ohm like XMLAD, 6 units off the bottom segment; minimum length leaks least when hot
XMREST VSS VSS LADBOT VDD sg13_lv_pmos w=1u l=1u ng=1 $ diode; its level moves least over the corners of the diodes tried
XMRPU LADBOT VBP VDD VDD sg13_lv_pmos w=0.5u l=16u ng=1 $ about 16 nA, the same as the clock generator's ramp sources

* THRESHOLD SELECT
* LIM low compares DP - DN with +VH, LIM high with -VH. Only gates hang on REFP and REFN, so NMOS
* switches near VDD/3 are fast enough.
XMSPH REFP LIMB THHI VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMSPL REFP LIM THLO VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMSNL REFN LIMB THLO VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMSNH REFN LIM THHI VSS sg13_lv_nmos w=1u l=0.13u ng=1

* INPUT STAGE
* Each pair compares one output with its own threshold tap, so both pairs sit near balance at the trip
* point and keep their full gm, although DP - DN is 107 mV there.
XMENX TAILXS TESTB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMTX TAILX VBP TAILXS VDD sg13_lv_pmos w=8u l=2u ng=1 $ 2 uA
XMXP OA DP TAILX VDD sg13_lv_pmos w=4u l=0.5u ng=1
XMXR OB REFP TAILX VDD sg13_lv_pmos w=4u l=0.5u ng=1
XMENY TAILYS TESTB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMTY TAILY VBP TAILYS VDD sg13_lv_pmos w=8u l=2u ng=1 $ 2 uA
XMYN OB DN TAILY VDD sg13_lv_pmos w=4u l=0.5u ng=1
XMYR OA REFN TAILY VDD sg13_lv_pmos w=4u l=0.5u ng=1
XMLA OA OA VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMLB OB OA VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1

* GAIN STAGE
XMENS GAINS TESTB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMLS GAIN VBP GAINS VDD sg13_lv_pmos w=8u l=2u ng=1 $ 2 uA, matches the mirror current
XMCS GAIN OB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMOFF GAIN TEST VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ holds GAIN high, so LIM starts low when TEST rises

* OUTPUT
XINV LIMRAW GAIN VDD VSS sg13g2_inv_1

* OUTPUT KEEPER
* A weak latch around XINV, so that GAIN crosses the inverter's threshold once per edge. Without it the
* common-mode kick of the stimulus TGs pulled GAIN back across within a nanosecond, and the windows with
* HALF = 1 counted two edges per period at ff_hot.
XMKPS KP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 $ 0.5 uA, a quarter of XMLS
XMKPW GAIN LIMRAW KP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ switch only, XMKPS sets the current
XMKN GAIN LIMRAW VSS VSS sg13_lv_nmos w=0.15u l=40u ng=1 $ long, to stay well under the 2 uA of XMLS at every corner
XAND LIM LIMRAW TEST VDD VSS sg13g2_and2_1
XINB LIMB LIM VDD VSS sg13g2_inv_1
XBOSC OSC LIM VDD VSS sg13g2_buf_2

* WIRE LOADS
XCPSH STHI VSS cparasitic c=50f
XCPSL STLO VSS cparasitic c=50f
XCPLIM LIM VSS cparasitic c=20f
XCPOSC OSC VSS cparasitic c=20f
.ends korbist_limiter
