.subckt korbist_limiter VDD VSS DP DN TEST TESTB VBP STHI STLO LIM OSC
.ends korbist_limiter
