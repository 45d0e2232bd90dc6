.subckt korbist_capnet VDD VSS CP CN VGP VGN OUTP OUTN VPR RST RSTLO
* Top plates (PLUS) sit on the virtual grounds, so each bottom plate and its substrate load hangs on a
* driven node (CP, CN or an OTA output).

* INPUT CAPACITOR P, 32 UNITS
XCINP1 VGP CP cap_cmim w=18.26u l=18.26u $ 0.5 pF unit
XCINP2 VGP CP cap_cmim w=18.26u l=18.26u
XCINP3 VGP CP cap_cmim w=18.26u l=18.26u
XCINP4 VGP CP cap_cmim w=18.26u l=18.26u
XCINP5 VGP CP cap_cmim w=18.26u l=18.26u
XCINP6 VGP CP cap_cmim w=18.26u l=18.26u
XCINP7 VGP CP cap_cmim w=18.26u l=18.26u
XCINP8 VGP CP cap_cmim w=18.26u l=18.26u
XCINP9 VGP CP cap_cmim w=18.26u l=18.26u
XCINP10 VGP CP cap_cmim w=18.26u l=18.26u
XCINP11 VGP CP cap_cmim w=18.26u l=18.26u
XCINP12 VGP CP cap_cmim w=18.26u l=18.26u
XCINP13 VGP CP cap_cmim w=18.26u l=18.26u
XCINP14 VGP CP cap_cmim w=18.26u l=18.26u
XCINP15 VGP CP cap_cmim w=18.26u l=18.26u
XCINP16 VGP CP cap_cmim w=18.26u l=18.26u
XCINP17 VGP CP cap_cmim w=18.26u l=18.26u
XCINP18 VGP CP cap_cmim w=18.26u l=18.26u
XCINP19 VGP CP cap_cmim w=18.26u l=18.26u
XCINP20 VGP CP cap_cmim w=18.26u l=18.26u
XCINP21 VGP CP cap_cmim w=18.26u l=18.26u
XCINP22 VGP CP cap_cmim w=18.26u l=18.26u
XCINP23 VGP CP cap_cmim w=18.26u l=18.26u
XCINP24 VGP CP cap_cmim w=18.26u l=18.26u
XCINP25 VGP CP cap_cmim w=18.26u l=18.26u
XCINP26 VGP CP cap_cmim w=18.26u l=18.26u
XCINP27 VGP CP cap_cmim w=18.26u l=18.26u
XCINP28 VGP CP cap_cmim w=18.26u l=18.26u
XCINP29 VGP CP cap_cmim w=18.26u l=18.26u
XCINP30 VGP CP cap_cmim w=18.26u l=18.26u
XCINP31 VGP CP cap_cmim w=18.26u l=18.26u
XCINP32 VGP CP cap_cmim w=18.26u l=18.26u

* INPUT CAPACITOR N, 32 UNITS
XCINN1 VGN CN cap_cmim w=18.26u l=18.26u
XCINN2 VGN CN cap_cmim w=18.26u l=18.26u
XCINN3 VGN CN cap_cmim w=18.26u l=18.26u
XCINN4 VGN CN cap_cmim w=18.26u l=18.26u
XCINN5 VGN CN cap_cmim w=18.26u l=18.26u
XCINN6 VGN CN cap_cmim w=18.26u l=18.26u
XCINN7 VGN CN cap_cmim w=18.26u l=18.26u
XCINN8 VGN CN cap_cmim w=18.26u l=18.26u
XCINN9 VGN CN cap_cmim w=18.26u l=18.26u
XCINN10 VGN CN cap_cmim w=18.26u l=18.26u
XCINN11 VGN CN cap_cmim w=18.26u l=18.26u
XCINN12 VGN CN cap_cmim w=18.26u l=18.26u
XCINN13 VGN CN cap_cmim w=18.26u l=18.26u
XCINN14 VGN CN cap_cmim w=18.26u l=18.26u
XCINN15 VGN CN cap_cmim w=18.26u l=18.26u
XCINN16 VGN CN cap_cmim w=18.26u l=18.26u
XCINN17 VGN CN cap_cmim w=18.26u l=18.26u
XCINN18 VGN CN cap_cmim w=18.26u l=18.26u
XCINN19 VGN CN cap_cmim w=18.26u l=18.26u
XCINN20 VGN CN cap_cmim w=18.26u l=18.26u
XCINN21 VGN CN cap_cmim w=18.26u l=18.26u
XCINN22 VGN CN cap_cmim w=18.26u l=18.26u
XCINN23 VGN CN cap_cmim w=18.26u l=18.26u
XCINN24 VGN CN cap_cmim w=18.26u l=18.26u
XCINN25 VGN CN cap_cmim w=18.26u l=18.26u
XCINN26 VGN CN cap_cmim w=18.26u l=18.26u
XCINN27 VGN CN cap_cmim w=18.26u l=18.26u
XCINN28 VGN CN cap_cmim w=18.26u l=18.26u
XCINN29 VGN CN cap_cmim w=18.26u l=18.26u
XCINN30 VGN CN cap_cmim w=18.26u l=18.26u
XCINN31 VGN CN cap_cmim w=18.26u l=18.26u
XCINN32 VGN CN cap_cmim w=18.26u l=18.26u

* FEEDBACK CAPACITORS
XCFP VGP OUTN cap_cmim w=18.26u l=18.26u $ same unit as Cin, gain 32 by ratio
XCFN VGN OUTP cap_cmim w=18.26u l=18.26u

* PSEUDO-RESISTORS
* Six minimum-width elements per side. At 125 C each P+ junction conducts like about 45 GOhm at zero
* bias, so two elements could never reach 70 GOhm at ff_hot. Elements pair up on a shared well, so exactly
* one junction sits across each element and none carries DC current.
XMPSP1 VGP VPR PXA PXA sg13_lv_pmos w=0.15u l=5u ng=1 $ same finger as the bias replica
XMPSP2 PXB VPR PXA PXA sg13_lv_pmos w=0.15u l=5u ng=1
XMPSP3 PXB VPR PXM PXM sg13_lv_pmos w=0.15u l=5u ng=1
XMPSP4 PXC VPR PXM PXM sg13_lv_pmos w=0.15u l=5u ng=1
XMPSP5 PXC VPR PXD PXD sg13_lv_pmos w=0.15u l=5u ng=1
XMPSP6 OUTN VPR PXD PXD sg13_lv_pmos w=0.15u l=5u ng=1
XMPSN1 VGN VPR NXA NXA sg13_lv_pmos w=0.15u l=5u ng=1
XMPSN2 NXB VPR NXA NXA sg13_lv_pmos w=0.15u l=5u ng=1
XMPSN3 NXB VPR NXM NXM sg13_lv_pmos w=0.15u l=5u ng=1
XMPSN4 NXC VPR NXM NXM sg13_lv_pmos w=0.15u l=5u ng=1
XMPSN5 NXC VPR NXD NXD sg13_lv_pmos w=0.15u l=5u ng=1
XMPSN6 OUTP VPR NXD NXD sg13_lv_pmos w=0.15u l=5u ng=1

* RESET SWITCHES
* Minimum width: the N+ junction on the virtual ground leaks about 0.1 pA to the substrate at 125 C,
* and the drain overlap adds gate tunnelling when RST is low.
XMRSTP VGP RST OUTN VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XMRSTN VGN RST OUTP VSS sg13_lv_nmos w=0.15u l=0.5u ng=1

* OUTPUT PULL-DOWN
XMLOP OUTP RSTLO VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ overrides the 1 uA stage-2 load
XMLON OUTN RSTLO VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* WIRE LOADS
XCPCP CP VSS cparasitic c=100f
XCPCN CN VSS cparasitic c=100f
XCPVGP VGP VSS cparasitic c=100f
XCPVGN VGN VSS cparasitic c=100f
XCPOUTP OUTP VSS cparasitic c=50f
XCPOUTN OUTN VSS cparasitic c=50f
.ends korbist_capnet
