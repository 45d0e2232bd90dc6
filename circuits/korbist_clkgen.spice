.subckt korbist_clkgen VDD VSS CLK TEST PHASE HALF LIM VBP TESTB P1 P2 A1N A1P B1N B1P A2N A2P B2N B2P ISON ISOP SHN SHP SLN SLP RST RSTLO
.ends korbist_clkgen
