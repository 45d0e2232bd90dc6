.subckt korbist_bias VDD VSS VBP VOCM VPR
XR1 VDD VOCM VSS rhigh w=0.5u l=20u b=0
XR2 VOCM VSS VSS rhigh w=0.5u l=10u b=0
.ends korbist_bias
