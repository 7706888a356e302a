.subckt tiq_unit VH TAP TRIM TRIMB C1 C2 F0 F1 F2 F3 F4 F5 OUT VDDA VSS
R1 VH OUT 1k
.ends tiq_unit
