.subckt korbist_bias VDD VSS VBP VOCM VPR FOLD

* BETA MULTIPLIER
* The NMOS pair sets the current near weak inversion. Each branch runs 0.25 uA, so a w=2u l=2u
* mirror from VBP carries 0.5 uA.
XMPA VBN VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMPB VBP VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMNA VBN VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1 $ W/L 1 keeps the diode drain near 0.1 V when fast and hot
XMNB VBP VBN DEG VSS sg13_lv_nmos w=32u l=4u ng=8 $ K = 8
XRDEG DEG VSS VSS rppd w=0.5u l=90u b=5 $ sets I = n VT ln(8) / R
XCVBP VBP VDD cap_cmim w=25.8u l=25.8u $ 1 pF decoupling against the clock logic

* START-UP
* The pull-up gate sits at VDD/2 on the divider, so it sources only tens of nA. Once the core runs,
* XMSUS sinks more than that and holds the start-up device off.
XMSUP SU T3 VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1
XMSUS SU VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XMSUK VBP SU VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ long, so its leakage when fast and hot stays under 1 nA

* COMMON-MODE REFERENCE
XRT1 VDD T1 VSS rhigh w=0.5u l=122u b=2 $ 1 MOhm units, 0.2 uA at 1.2 V
XRT2 T1 T2 VSS rhigh w=0.5u l=122u b=2
XRT3 T2 T3 VSS rhigh w=0.5u l=122u b=2
XRT4 T3 VOCM VSS rhigh w=0.5u l=122u b=2
XRB1 VOCM B1 VSS rhigh w=0.5u l=122u b=2
XRB2 B1 VSS VSS rhigh w=0.5u l=122u b=2
XCVOCM VOCM VSS cap_cmim w=18.26u l=18.26u

* PSEUDO-RESISTOR REPLICA
* The replica source sits a PTAT step above VOCM, a fixed share of the core current on copies of the
* core resistor, so an element at VOCM carries a fixed fraction of a replica finger's current. The
* step current returns through VOCM, and an equal copy folded through XMFN takes it out again. FOLD also
* sets the sinks of the output-side replica copies in korbist_capnet.
XMSHP SREP VBP VDD VDD sg13_lv_pmos w=1u l=8u ng=1
XRSH1 SREP SH1 VSS rppd w=0.5u l=90u b=5 $ 10 units: each chain near 50 GOhm at every corner, for the static DM drop
XRSH2 SH1 SH2 VSS rppd w=0.5u l=90u b=5
XRSH3 SH2 SH3 VSS rppd w=0.5u l=90u b=5
XRSH4 SH3 SH4 VSS rppd w=0.5u l=90u b=5
XRSH5 SH4 SH5 VSS rppd w=0.5u l=90u b=5
XRSH6 SH5 SH6 VSS rppd w=0.5u l=90u b=5
XRSH7 SH6 SH7 VSS rppd w=0.5u l=90u b=5
XRSH8 SH7 SH8 VSS rppd w=0.5u l=90u b=5
XRSH9 SH8 SH9 VSS rppd w=0.5u l=90u b=5
XRSH10 SH9 VOCM VSS rppd w=0.5u l=90u b=5
XMFP FOLD VBP VDD VDD sg13_lv_pmos w=1u l=8u ng=1
XMFN FOLD FOLD VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XMSHS VOCM FOLD VSS VSS sg13_lv_nmos w=0.9u l=8u ng=1
XMREP VPR VPR SREP SREP sg13_lv_pmos w=0.75u l=5u ng=5 $ 5 fingers of the 0.15u/5u element
XMREPS VPR FOLD VSS VSS sg13_lv_nmos w=0.3u l=80u ng=1 $ a few nA, only its logarithm matters

* WIRE LOADS
XCPVBP VBP VSS cparasitic c=200f
XCPVOCM VOCM VSS cparasitic c=200f
XCPVPR VPR VSS cparasitic c=100f
.ends korbist_bias
