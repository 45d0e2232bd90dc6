.include korbist_chopper_in.spice
.include korbist_ota.spice
.include korbist_chopper_out.spice

.subckt korbist_core VDD VSS INP INN STHI STLO CP CN VGP VGN OP ON DP DN OUTP OUTN VBP VOCM TEST TESTB
+ ISON ISOP SHN SHP SLN SLP A1N A1P B1N B1P A2N A2P B2N B2P P1 P2 LATCH LSA LSB
XCHIN VDD VSS INP INN STHI STLO CP CN ISON ISOP SHN SHP SLN SLP A1N A1P B1N B1P A2N A2P B2N B2P korbist_chopper_in
XOTA VDD VSS VGP VGN OP ON VBP VOCM TEST TESTB LATCH LSA LSB korbist_ota
XCHOUT VDD VSS OP ON DP DN OUTP OUTN P1 P2 ISON ISOP korbist_chopper_out
.ends korbist_core
