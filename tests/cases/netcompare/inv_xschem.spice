.subckt inv VDD VSS A Y
*.PININFO VDD:B VSS:B A:I Y:O
XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XCW1 Y VSS cparasitic C=2f
.ends
