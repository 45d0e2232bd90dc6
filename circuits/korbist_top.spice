.include korbist_core.spice
.include korbist_capnet.spice
.include korbist_bias.spice
.include korbist_limiter.spice
.include korbist_clkgen.spice

.subckt korbist_top VDD VSS INP INN OUTP OUTN CLK TEST PHASE HALF OSC
XBIAS VDD VSS VBP VOCM VPR FOLD korbist_bias
XCLK VDD VSS CLK TEST PHASE HALF LIM VBP TESTB P1 P2 A1N A1P B1N B1P A2N A2P B2N B2P ISON ISOP SHN SHP SLN SLP RST RSTLO LATCH LSA LSB QA QB korbist_clkgen
XCORE VDD VSS INP INN STHI STLO CP CN VGP VGN OP ON DP DN OUTP OUTN VBP VOCM TEST TESTB
+ ISON ISOP SHN SHP SLN SLP A1N A1P B1N B1P A2N A2P B2N B2P P1 P2 LATCH LSA LSB korbist_core
XCAP VDD VSS CP CN VGP VGN OP ON VPR VBP FOLD RST RSTLO QA QB korbist_capnet
XLIM VDD VSS DP DN TEST TESTB VBP STHI STLO LIM OSC korbist_limiter

.ends korbist_top
