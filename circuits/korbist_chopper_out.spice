.subckt korbist_chopper_out VDD VSS OP ON DP DN OUTP OUTN P1 P2 ISON ISOP
.ends korbist_chopper_out
