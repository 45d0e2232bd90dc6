.subckt korbist_chopper_in VDD VSS INP INN STHI STLO CP CN ISON ISOP SHN SHP SLN SLP A1N A1P B1N B1P A2N A2P B2N B2P
* Every TG here is NMOS 80u and PMOS 160u at minimum length, ng 16 and 32. Both halves sit near threshold at
* VDD/2 at ss_cold, and this width keeps Ron under 1 kOhm there. Charge injection goes into the bridge's
* 2.5 kOhm, so it does not reach Cin as an error.

* INPUT ISOLATION
XMIAN INP ISON INA VSS sg13_lv_nmos w=80u l=0.13u ng=16
XMIAP INP ISOP INA VDD sg13_lv_pmos w=160u l=0.13u ng=32
XMIBN INN ISON INB VSS sg13_lv_nmos w=80u l=0.13u ng=16
XMIBP INN ISOP INB VDD sg13_lv_pmos w=160u l=0.13u ng=32

* STIMULUS, HIGH ON A
XMSHAN STHI SHN INA VSS sg13_lv_nmos w=80u l=0.13u ng=16
XMSHAP STHI SHP INA VDD sg13_lv_pmos w=160u l=0.13u ng=32
XMSHBN STLO SHN INB VSS sg13_lv_nmos w=80u l=0.13u ng=16
XMSHBP STLO SHP INB VDD sg13_lv_pmos w=160u l=0.13u ng=32

* STIMULUS, LOW ON A
XMSLAN STLO SLN INA VSS sg13_lv_nmos w=80u l=0.13u ng=16
XMSLAP STLO SLP INA VDD sg13_lv_pmos w=160u l=0.13u ng=32
XMSLBN STHI SLN INB VSS sg13_lv_nmos w=80u l=0.13u ng=16
XMSLBP STHI SLP INB VDD sg13_lv_pmos w=160u l=0.13u ng=32

* CHOPPER, PHASE 1 STRAIGHT
XMA1N INA A1N CP VSS sg13_lv_nmos w=80u l=0.13u ng=16
XMA1P INA A1P CP VDD sg13_lv_pmos w=160u l=0.13u ng=32
XMB1N INB B1N CN VSS sg13_lv_nmos w=80u l=0.13u ng=16
XMB1P INB B1P CN VDD sg13_lv_pmos w=160u l=0.13u ng=32

* CHOPPER, PHASE 2 CROSSED
XMA2N INA A2N CN VSS sg13_lv_nmos w=80u l=0.13u ng=16
XMA2P INA A2P CN VDD sg13_lv_pmos w=160u l=0.13u ng=32
XMB2N INB B2N CP VSS sg13_lv_nmos w=80u l=0.13u ng=16
XMB2P INB B2P CP VDD sg13_lv_pmos w=160u l=0.13u ng=32

.ends korbist_chopper_in
