.subckt korbist_ota VDD VSS INP INN OUTP OUTN VBP VOCM TEST TESTB
.ends korbist_ota
