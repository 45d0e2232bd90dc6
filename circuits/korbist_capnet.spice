.subckt korbist_capnet VDD VSS CP CN VGP VGN OUTP OUTN VPR RST RSTLO
.ends korbist_capnet
