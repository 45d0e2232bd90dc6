.subckt korbist_chopper_in VDD VSS INP INN STHI STLO CP CN ISON ISOP SHN SHP SLN SLP A1N A1P B1N B1P A2N A2P B2N B2P
.ends korbist_chopper_in
