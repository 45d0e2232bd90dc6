.subckt korbist_chopper_out VDD VSS OP ON DP DN OUTP OUTN P1 P2 ISON ISOP
* The switches pass signals near VOCM = VDD/3, where a PMOS has too little gate drive at ss_cold, so the
* demodulator is NMOS only. 4 um keeps Ron near 10 kOhm at ss_cold, small against the 2 MOhm filter.

* DEMODULATOR
XM1P OP P1 DP VSS sg13_lv_nmos w=4u l=0.13u ng=1
XM1N ON P1 DN VSS sg13_lv_nmos w=4u l=0.13u ng=1
XM2P OP P2 DN VSS sg13_lv_nmos w=4u l=0.13u ng=1
XM2N ON P2 DP VSS sg13_lv_nmos w=4u l=0.13u ng=1

* RIPPLE FILTER
* Rf 2 MOhm per side, about 1470 squares of rhigh
XRFP DP FP VSS rhigh w=0.5u l=735u
XRFN DN FN VSS rhigh w=0.5u l=735u
* Crf 20 pF across, four 5 pF plates
XCRF1 FP FN cap_cmim w=57.74u l=57.74u
XCRF2 FN FP cap_cmim w=57.74u l=57.74u
XCRF3 FP FN cap_cmim w=57.74u l=57.74u
XCRF4 FN FP cap_cmim w=57.74u l=57.74u

* OUTPUT ISOLATION
* Small, because it is in series with 2 MOhm
XMOPN FP ISON OUTP VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMOPP FP ISOP OUTP VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMONN FN ISON OUTN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMONP FN ISOP OUTN VDD sg13_lv_pmos w=2u l=0.13u ng=1

.ends korbist_chopper_out
