* clkgen: Levsum two-phase non-overlapping clock generator (Wang and Harjani, section 6.6).
* Ports: VDDD VSSD supply; CLK 10 MHz in; P1 P2 non-overlapping phases (P1 high while CLK high);
* P1D P2D delayed copies (P falls and rises before PD); P1B P2B P1DB P2DB true complements.
* A cross-coupled NOR loop: each phase's NOR takes the clock and the other phase's delayed output PD,
* so a phase rises only after the other's PD (the last copy to fall) is down. Per phase: NOR, two
* sizing inverters, then a P path (pre-driver + driver) and a PD path (long-channel delay pair,
* restoring inverters, pre-driver, driver). Each complement comes from the same node through an
* always-on transmission gate that matches the pre-driver's delay, so P and PB cross together.
* Feedback PD -> other NOR passes a long-channel stage and a restoring inverter, which set
* P1D-fall to P2D-rise >= 1 ns at the fast corner.
.subckt clkgen VDDD VSSD CLK P1 P1B P1D P1DB P2 P2B P2D P2DB
* ---- clock input: ck (true) through two inverters, ckb through one inverter and a TG
XMI0N ckb0 CLK VSSD VSSD sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1    ; small input load on the 50 ohm source
XMI0P ckb0 CLK VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1    ; 2:1 for a mid-rail threshold
XMI1N ck ckb0 VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1       ; drives one NOR input
XMI1P ck ckb0 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1       ; 2:1 for equal edges
XMI2N ckbd VDDD ckb0 VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1    ; TG always on, matches inverter XMI1
XMI2P ckb0 VSSD ckbd VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1    ; TG always on, matches inverter XMI1
*
* ---- phase 1: NOR(ckbd, fb2) -> n10 high while CLK high and P2D low
XM1AN n10 ckbd VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1     ; NOR pull-down, clock input
XM1BN n10 fb2 VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1      ; NOR pull-down, feedback input
XM1AP n1s ckbd VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1     ; series pull-up, 3x for two in series
XM1BP n10 fb2 n1s VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1       ; series pull-up, 3x for two in series
XM11N n11 n10 VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1      ; fanout 3 from the NOR
XM11P n11 n10 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1      ; 2:1 for equal edges
XM12N n12 n11 VSSD VSSD sg13_lv_nmos w=2u l=0.13u ng=1 m=1      ; drives P path, PB TG, delay pair
XM12P n12 n11 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1      ; 2:1 for equal edges
* P1 and P1B
XM13N n13 n12 VSSD VSSD sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1      ; pre-driver, fanout 3 to the driver
XM13P n13 n12 VDDD VDDD sg13_lv_pmos w=5u l=0.13u ng=1 m=1      ; 2:1 for equal edges
XM14N n14 VDDD n12 VSSD sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1      ; TG matching pre-driver XM13
XM14P n12 VSSD n14 VDDD sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1      ; TG matching pre-driver XM13
XM15N P1 n13 VSSD VSSD sg13_lv_nmos w=7u l=0.13u ng=2 m=1       ; 300 fF in 0.3 ns at slow
XM15P P1 n13 VDDD VDDD sg13_lv_pmos w=14u l=0.13u ng=4 m=1      ; 300 fF in 0.3 ns at slow
XM16N P1B n14 VSSD VSSD sg13_lv_nmos w=7u l=0.13u ng=2 m=1      ; as the P1 driver
XM16P P1B n14 VDDD VDDD sg13_lv_pmos w=14u l=0.13u ng=4 m=1     ; as the P1 driver
* P1D and P1DB: long-channel pair delays P1D after P1 (>= 0.3 ns at fast)
XM17N n17 n12 VSSD VSSD sg13_lv_nmos w=0.5u l=1u ng=1 m=1       ; delay stage, long L
XM17P n17 n12 VDDD VDDD sg13_lv_pmos w=1u l=1u ng=1 m=1         ; delay stage, long L
XM18N n18 n17 VSSD VSSD sg13_lv_nmos w=0.5u l=1u ng=1 m=1       ; delay stage, long L
XM18P n18 n17 VDDD VDDD sg13_lv_pmos w=1u l=1u ng=1 m=1         ; delay stage, long L
XM19N n19 n18 VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1      ; restores the slow edge
XM19P n19 n18 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1      ; restores the slow edge
XM1AAN n1a n19 VSSD VSSD sg13_lv_nmos w=2u l=0.13u ng=1 m=1     ; high-active copy for the TG
XM1AAP n1a n19 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1     ; 2:1 for equal edges
XM1CN n1c n1a VSSD VSSD sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1      ; pre-driver
XM1CP n1c n1a VDDD VDDD sg13_lv_pmos w=5u l=0.13u ng=1 m=1      ; pre-driver
XM1DN n1d VDDD n1a VSSD sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1      ; TG matching pre-driver
XM1DP n1a VSSD n1d VDDD sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1      ; TG matching pre-driver
XM1EN P1D n1c VSSD VSSD sg13_lv_nmos w=10u l=0.13u ng=2 m=1     ; 400 fF in 0.3 ns at slow
XM1EP P1D n1c VDDD VDDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1     ; 400 fF in 0.3 ns at slow
XM1FN P1DB n1d VSSD VSSD sg13_lv_nmos w=10u l=0.13u ng=2 m=1    ; as the P1D driver
XM1FP P1DB n1d VDDD VDDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1    ; as the P1D driver
* feedback P1D -> phase 2 NOR through a long-channel pair
XM1GN n1g P1D VSSD VSSD sg13_lv_nmos w=0.5u l=1u ng=1 m=1       ; loop delay stage, long L
XM1GP n1g P1D VDDD VDDD sg13_lv_pmos w=1u l=1u ng=1 m=1         ; loop delay stage, long L
XM1HN fb1 n1g VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1      ; restores the edge into the NOR
XM1HP fb1 n1g VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1      ; restores the edge into the NOR
*
* ---- phase 2: NOR(ck, fb1) -> n20 high while CLK low and P1D low (mirror of phase 1)
XM2AN n20 ck VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1       ; NOR pull-down, clock input
XM2BN n20 fb1 VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1      ; NOR pull-down, feedback input
XM2AP n2s ck VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1       ; series pull-up, 3x for two in series
XM2BP n20 fb1 n2s VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1       ; series pull-up, 3x for two in series
XM21N n21 n20 VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1      ; fanout 3 from the NOR
XM21P n21 n20 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1      ; 2:1 for equal edges
XM22N n22 n21 VSSD VSSD sg13_lv_nmos w=2u l=0.13u ng=1 m=1      ; drives P path, PB TG, delay pair
XM22P n22 n21 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1      ; 2:1 for equal edges
XM23N n23 n22 VSSD VSSD sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1      ; pre-driver, fanout 3 to the driver
XM23P n23 n22 VDDD VDDD sg13_lv_pmos w=5u l=0.13u ng=1 m=1      ; 2:1 for equal edges
XM24N n24 VDDD n22 VSSD sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1      ; TG matching pre-driver XM23
XM24P n22 VSSD n24 VDDD sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1      ; TG matching pre-driver XM23
XM25N P2 n23 VSSD VSSD sg13_lv_nmos w=7u l=0.13u ng=2 m=1       ; 300 fF in 0.3 ns at slow
XM25P P2 n23 VDDD VDDD sg13_lv_pmos w=14u l=0.13u ng=4 m=1      ; 300 fF in 0.3 ns at slow
XM26N P2B n24 VSSD VSSD sg13_lv_nmos w=7u l=0.13u ng=2 m=1      ; as the P2 driver
XM26P P2B n24 VDDD VDDD sg13_lv_pmos w=14u l=0.13u ng=4 m=1     ; as the P2 driver
XM27N n27 n22 VSSD VSSD sg13_lv_nmos w=0.5u l=1u ng=1 m=1       ; delay stage, long L
XM27P n27 n22 VDDD VDDD sg13_lv_pmos w=1u l=1u ng=1 m=1         ; delay stage, long L
XM28N n28 n27 VSSD VSSD sg13_lv_nmos w=0.5u l=1u ng=1 m=1       ; delay stage, long L
XM28P n28 n27 VDDD VDDD sg13_lv_pmos w=1u l=1u ng=1 m=1         ; delay stage, long L
XM29N n29 n28 VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1      ; restores the slow edge
XM29P n29 n28 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1      ; restores the slow edge
XM2AAN n2a n29 VSSD VSSD sg13_lv_nmos w=2u l=0.13u ng=1 m=1     ; high-active copy for the TG
XM2AAP n2a n29 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1     ; 2:1 for equal edges
XM2CN n2c n2a VSSD VSSD sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1      ; pre-driver
XM2CP n2c n2a VDDD VDDD sg13_lv_pmos w=5u l=0.13u ng=1 m=1      ; pre-driver
XM2DN n2d VDDD n2a VSSD sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1      ; TG matching pre-driver
XM2DP n2a VSSD n2d VDDD sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1      ; TG matching pre-driver
XM2EN P2D n2c VSSD VSSD sg13_lv_nmos w=10u l=0.13u ng=2 m=1     ; 400 fF in 0.3 ns at slow
XM2EP P2D n2c VDDD VDDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1     ; 400 fF in 0.3 ns at slow
XM2FN P2DB n2d VSSD VSSD sg13_lv_nmos w=10u l=0.13u ng=2 m=1    ; as the P2D driver
XM2FP P2DB n2d VDDD VDDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1    ; as the P2D driver
XM2GN n2g P2D VSSD VSSD sg13_lv_nmos w=0.5u l=1u ng=1 m=1       ; loop delay stage, long L
XM2GP n2g P2D VDDD VDDD sg13_lv_pmos w=1u l=1u ng=1 m=1         ; loop delay stage, long L
XM2HN fb2 n2g VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1      ; restores the edge into the NOR
XM2HP fb2 n2g VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1      ; restores the edge into the NOR
* ---- estimated wire loads (schematic; the layout's extraction replaces them) ----
XCW1 n17 VSSD cparasitic C=5f                      ; estimated wire load, delay stage output
XCW2 n18 VSSD cparasitic C=5f                      ; estimated wire load, delay stage output
XCW3 n1g VSSD cparasitic C=5f                      ; estimated wire load, delay stage output
XCW4 n27 VSSD cparasitic C=5f                      ; estimated wire load, delay stage output
XCW5 n28 VSSD cparasitic C=5f                      ; estimated wire load, delay stage output
XCW6 n2g VSSD cparasitic C=5f                      ; estimated wire load, delay stage output
XCW7 ckb0 VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW8 ck VSSD cparasitic C=2f                       ; estimated wire load, local net
XCW9 ckbd VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW10 n10 VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW11 fb2 VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW12 n1s VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW13 n11 VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW14 n12 VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW15 n13 VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW16 n14 VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW17 n19 VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW18 n1a VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW19 n1c VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW20 n1d VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW21 fb1 VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW22 n20 VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW23 n2s VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW24 n21 VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW25 n22 VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW26 n23 VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW27 n24 VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW28 n29 VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW29 n2a VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW30 n2c VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW31 n2d VSSD cparasitic C=2f                     ; estimated wire load, local net
.ends clkgen
