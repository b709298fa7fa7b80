* inv: CMOS inverter, a test cell for the schematic generator and netlist compare.
* Ports: VDD VSS A Y (A in, Y out). No phases.
* inputs: A
* outputs: Y
.subckt inv VDD VSS A Y
XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1      ; minimum L, fast edge
XM2 Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1      ; twice the NMOS width for equal edges
XCW1 Y VSS cparasitic C=2f                             ; estimated wire load
.ends inv
