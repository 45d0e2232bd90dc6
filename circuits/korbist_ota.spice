.subckt korbist_ota VDD VSS INP INN OUTP OUTN VBP VOCM TEST TESTB LATCH LSA LSB

* STAGE 1 TAIL, 3 UA
* Twelve units of the CMFB tail's own size, so the common-mode balance rests on a count: 2u units against
* 1u CMFB tails carried 5 % less per width and put the output common mode 40 mV low when hot. Test mode
* runs the stage on XMT1 and XMT2 alone, a sixth of the current, which slows the loop by about four with
* the same Cc. The other ten are switched at their drains: a switch at VDD took 1 to 4 % of their current,
* and a switch on their gates sat near threshold at ss_cold, where Newton then failed.
XMT1 TAIL VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1 $ 0.25 uA, as XMTA1
XMT2 TAIL VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMT3 TSW VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMT4 TSW VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMT5 TSW VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMT6 TSW VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMT7 TSW VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMT8 TSW VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMT9 TSW VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMT10 TSW VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMT11 TSW VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMT12 TSW VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMTS TAIL TEST TSW VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ 6 mV at 2.5 uA; leaks 9 nA into the test-mode tail at ff_hot

* INPUT PAIR
* 1600 um2 per device for the noise row. Wide and short, so the pair sits deep in weak inversion at the
* lowest Vsg its current allows: the gate current into each virtual ground then stays at 30 to 200 pA at
* every corner, and the capacitor network's sinks take it out.
XMIP DP INP TAIL TAIL sg13_lv_pmos w=200u l=8u ng=20
XMIN DN INN TAIL TAIL sg13_lv_pmos w=200u l=8u ng=20

* CASCODES
* Gates at VDD/6 leave the pair about VDD/6 and give the rest above AP to the cascode. With the gates on
* VSS the cascodes sat near triode and stage 1 lost 10 dB when hot. Each cascode sits on its own load
* and trades sides with it (LOAD SWAP), because the cascode's Vsg sets the pair's drain voltage, and the
* pair's gate current follows that through the drain overlap.
XMKA LDA VKC SA SA sg13_lv_pmos w=16u l=0.5u ng=1 $ wide, so the pair keeps 4 VT across it when hot
XMKB LDB VKC SB SB sg13_lv_pmos w=16u l=0.5u ng=1
XRK1 VDD K1 VSS rhigh w=0.5u l=122u b=2 $ 1 MOhm units, 0.2 uA
XRK2 K1 K2 VSS rhigh w=0.5u l=122u b=2
XRK3 K2 K3 VSS rhigh w=0.5u l=122u b=2
XRK4 K3 K4 VSS rhigh w=0.5u l=122u b=2
XRK5 K4 VKC VSS rhigh w=0.5u l=122u b=2
XRK6 VKC VSS VSS rhigh w=0.5u l=122u b=2

* STAGE 1 LOADS
* Self-cascoded: the narrow lower device runs near triode under a wide upper one, which raises the output
* resistance within the low drain voltage that AP leaves. Each load is six fingers of the CMFB diode's
* finger, so the load takes exactly three times the diode's current at every corner. In test mode five
* fingers leave at their drains and the sixth keeps the normal current density, so the diode still
* matches; turned off at their gates, the five leaked 40 nA at ff_hot, a tenth of the test-mode current.
XMLAT LDA VCF LA VSS sg13_lv_nmos w=5.4u l=4u ng=1 $ one finger
XMLAB LA VCF VSS VSS sg13_lv_nmos w=1.35u l=8u ng=1 $ 54 um2 per load in all for 1/f noise
XMLBT LDB VCF LB VSS sg13_lv_nmos w=5.4u l=4u ng=1
XMLBB LB VCF VSS VSS sg13_lv_nmos w=1.35u l=8u ng=1
XMLATS LDAS VCF LAS VSS sg13_lv_nmos w=27u l=4u ng=5 $ five fingers
XMLABS LAS VCF VSS VSS sg13_lv_nmos w=6.75u l=8u ng=5
XMLBTS LDBS VCF LBS VSS sg13_lv_nmos w=27u l=4u ng=5
XMLBBS LBS VCF VSS VSS sg13_lv_nmos w=6.75u l=8u ng=5
XMQA LDAS TESTB LDA VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ 2 mV at 2 uA; minimum length leaks least when hot
XMQB LDBS TESTB LDB VSS sg13_lv_nmos w=1u l=0.13u ng=1

* LOAD SWAP
* Each load with its cascode trades sides every second chopping period (LSA, LSB), because their
* mismatch sets how the tail splits and where the pair's drains sit, and the pair's gate current follows
* both. Held on LSA in test mode. The PMOS switches at the pair's drains have their wells on the pair
* side, which carries the current, to keep body effect out of their gate drive.
XMSAP LDA LSA AP VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMSAN LDB LSA AN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMSBP LDB LSB AP VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMSBN LDA LSB AN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMTAP SA LSAN DP DP sg13_lv_pmos w=16u l=0.13u ng=1 $ a few kOhm at ss_cold, a few mV off the pair's drain
XMTAN SB LSAN DN DN sg13_lv_pmos w=16u l=0.13u ng=1
XMTBP SB LSBN DP DP sg13_lv_pmos w=16u l=0.13u ng=1
XMTBN SA LSBN DN DN sg13_lv_pmos w=16u l=0.13u ng=1
XILSA LSAN LSA VDD VSS sg13g2_inv_1
XILSB LSBN LSB VDD VSS sg13g2_inv_1

* STAGE 2, 2 UA PER SIDE
* Twice the first cut's current, so that during a reset it charges both virtual grounds (some 35 pF each)
* from zero at about 50 mV/us and the power-on reset stays near 15 us (design notes, Reset).
XMOPT OUTP AP SP VSS sg13_lv_nmos w=24u l=1u ng=1 $ self-cascode, as the loads
XMOPB SP AP VSS VSS sg13_lv_nmos w=3u l=4u ng=1 $ narrow, lifts AP for the load headroom; 2u left SP too high at 1.08 V when hot
XMONT OUTN AN SN VSS sg13_lv_nmos w=24u l=1u ng=1
XMONB SN AN VSS VSS sg13_lv_nmos w=3u l=4u ng=1
XMPP1 OUTP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMPP2 OUTP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMPP3 OUTP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMPP4 OUTP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMPN1 OUTN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMPN2 OUTN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMPN3 OUTN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMPN4 OUTN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1

* COMPENSATION
* Nulling resistor of the same rppd as the bias resistor, so Rz gm2 holds over process
XRZP OUTP ZP VSS rppd w=0.5u l=160u b=0
XRZN OUTN ZN VSS rppd w=0.5u l=160u b=0
XCCP ZP AP cap_cmim w=10.5u l=10.5u
XCCN ZN AN cap_cmim w=10.5u l=10.5u
* Oxide part of Cc, well on the resistor side. With about 0.1 V across it sits in depletion, so only
* part of its value follows the oxide.
XMCP ZP AP ZP ZP sg13_lv_pmos w=5u l=5u ng=1
XMCN ZN AN ZN ZN sg13_lv_pmos w=5u l=5u ng=1

* CMFB
* The pairs are degenerated to cut their gm by about sixteen. The common-mode loop has no 1/38 feedback
* factor, so an undegenerated CMFB would cross over above the second pole, and the stage-1 loads slow
* the pole at VCF. With 2 MOhm the loop kept 14 to 39 degrees with the present loads; the resistor's own
* capacitance adds a lead near crossover. The output common mode then rests on the counts of tail units
* and load fingers, not on the CMFB's gain.
XMTA1 SA1 VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1 $ 0.25 uA
XMTA2 SA2 VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMTB1 SB1 VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMTB2 SB2 VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMCA1 VCF OUTP SA1 SA1 sg13_lv_pmos w=1u l=2u ng=1
XMCA2 CMS VOCM SA2 SA2 sg13_lv_pmos w=1u l=2u ng=1
XMCB1 VCF OUTN SB1 SB1 sg13_lv_pmos w=1u l=2u ng=1
XMCB2 CMS VOCM SB2 SB2 sg13_lv_pmos w=1u l=2u ng=1
XRDA SA1 SA2 VSS rhigh w=0.5u l=1472u b=0 $ 4 MOhm
XRDB SB1 SB2 VSS rhigh w=0.5u l=1472u b=0
XMDCT VCF VCF LC VSS sg13_lv_nmos w=10.8u l=4u ng=2 $ two load fingers: 0.5 uA against 1.5 uA per load
XMDCB LC VCF VSS VSS sg13_lv_nmos w=2.7u l=8u ng=2

* LATCH DETECTOR
* The VOCM sides of both CMFB pairs return through XMLS. With the outputs at their common mode they
* carry half of the four 0.25 uA CMFB tails, 0.5 uA, whatever the differential signal; with both outputs
* high, as in the latched state where the input pair is off, most of the 1 uA (the tails near VDD lose
* some of it to headroom at ss_cold). XMLM compares it with 0.69 uA (2.75 tail units) from XMLU1 and
* XMLU2, and LATCH rises when the outputs have stayed high for some microseconds (XCLAT). XMLH then
* drops XMLU2, so LATCH stays high until the reset has pulled the outputs below 2 units; without it,
* LATN sat at the inverter's threshold on a slow ramp and the run stopped there. The clock generator
* restarts the power-on reset while LATCH is high (design notes).
XMLS CMS CMS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ long, for matching with XMLM at 0.5 to 1 uA
XMLM LATN CMS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMLU1 LATN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 $ two CMFB tail units
XMLU2 LH VBP VDD VDD sg13_lv_pmos w=0.75u l=2u ng=1 $ three quarters of a unit
XMLH LATN LATCH LH VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ drops XMLU2 once LATCH rises: hysteresis, clean edges
XCLAT LATN VSS cap_cmim w=18.26u l=18.26u $ 0.5 pF: 0.15 uA takes about 2 us to pull it through VDD/2
XILAT LATCH LATN VDD VSS sg13g2_inv_1

* WIRE LOADS
XCPAP AP VSS cparasitic c=10f
XCPAN AN VSS cparasitic c=10f
XCPOP OUTP VSS cparasitic c=20f
XCPON OUTN VSS cparasitic c=20f
.ends korbist_ota
