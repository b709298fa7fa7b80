.subckt buf2 VDD VSS A Y
*.PININFO VDD:B VSS:B A:I Y:O
X1 VDD VSS A MID inv
X2 VDD VSS MID Y inv
XCW1 MID VSS cparasitic C=1f
.ends

* expanding   symbol:  inv.sym # of pins=4
.subckt inv VDD VSS A Y
*.PININFO VDD:B VSS:B A:I Y:O
XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XCW1 Y VSS cparasitic C=2f
.ends

