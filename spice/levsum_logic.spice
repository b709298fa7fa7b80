* levsum_logic: Levsum output register and bit drivers, of the kit's standard cells (sg13g2_stdcell,
* transistor netlists). Ports: VDDD VSSD logic supply; D the comparator's OUTP; P1DB the complement of
* P1D (rises at P1D's fall); RST_N active-low reset; Y YB the latched bit and its complement to the
* three refsw cells; BIT the bitstream to the sinc3 decimator.
* The register takes the comparator's decision at P1D's fall (review item plan-4): the comparator has
* held it since P2D's fall, and P2D, which starts the next DAC phase and the comparator's reset, rises
* at least 1 ns later. Y and YB come from Q and Q_N through equal buffers, so their edges stay within
* a buffer's skew of each other; the refsw gates forbid both references on a plate anyway.
.subckt levsum_logic VDDD VSSD D P1DB RST_N Y YB BIT
X1 q qn P1DB D RST_N VDDD VSSD sg13g2_dfrbp_1   ; output register, rising edge of P1DB
X2 Y q VDDD VSSD sg13g2_buf_4                    ; Y: three refsw gate loads, about 80 fF
X3 YB qn VDDD VSSD sg13g2_buf_4                  ; YB: as Y, same cell for equal delay
X4 BIT q VDDD VSSD sg13g2_buf_2                  ; BIT: 20 fF wire plus the decimator's input
XCW1 Y VSSD cparasitic C=10f                     ; estimated wire load to three refsw
XCW2 YB VSSD cparasitic C=10f                    ; estimated wire load to three refsw
.ends levsum_logic
