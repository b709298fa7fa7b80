* buf2: two inverters in series, a test cell that instantiates another cell.
* Ports: VDD VSS A Y.
* inputs: A
* outputs: Y
.subckt buf2 VDD VSS A Y
X1 VDD VSS A MID inv                                    ; first stage
X2 VDD VSS MID Y inv                                    ; second stage drives Y
XCW1 MID VSS cparasitic C=1f                            ; estimated wire load
.ends buf2
