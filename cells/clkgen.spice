* clkgen: Levsum two-phase non-overlapping clock generator (Wang and Harjani, section 6.6).
* Ports: VDDD VSSD supply; CLK 10 MHz in; P1 P2 non-overlapping phases (P1 high while CLK high);
* P1D P2D delayed copies (P falls and rises before PD); P1B P2B P1DB P2DB true complements.
* inputs: CLK
* outputs: P1 P1B P1D P1DB P2 P2B P2D P2DB
* A cross-coupled NOR loop: each phase's NOR takes the clock and the other phase's delayed line PD
* (the last copy to fall), so a phase rises only after the other's PD is down. Per phase: NOR, two
* inverters, then a P path (pre-driver, driver) and a PD path (an RC delay, two restoring inverters,
* pre-driver, driver). Each complement comes from the same node through an always-on transmission
* gate that matches the pre-driver's delay, so P and PB cross together.
* Delays are rppd + cap_cmim RC stages, each driven by a minimum-length inverter and read by a small
* restoring inverter: the capacitor (74 fF) is large against the reader's gate (< 3 fF), so no
* gate-drain coupling lifts a delay node beyond the rails, and the delay tracks R and C (+-10 % each)
* rather than the transistors' corners, which keeps the lost time within 3 ns at the slow corners
* while P1D-fall to P2D-rise stays above 1 ns at the fast corner. Every gate is minimum length.
* The resistors' body is the substrate under them, tied to VSSD here, so the cell needs no global net.
* Timing (per edge): lost time = P1D-fall to P2D-rise = NOR-to-P + (P to PD) + (PD to the other NOR).
.subckt clkgen VDDD VSSD CLK P1 P1B P1D P1DB P2 P2B P2D P2DB
* ---- clock input: ck (true) through two inverters, ckbd through one inverter and a TG
XMI0N ckb0 CLK VSSD VSSD sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1    ; small input load on the 50 ohm source
XMI0P ckb0 CLK VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1    ; 2:1 for a mid-rail threshold
XMI1N ck ckb0 VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1       ; drives one NOR input
XMI1P ck ckb0 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1       ; 2:1 for equal edges
XMI2N ckbd VDDD ckb0 VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1     ; TG always on, matches inverter XMI1
XMI2P ckb0 VSSD ckbd VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1     ; TG always on, matches inverter XMI1
*
* ---- phase 1: NOR(ckbd, fb2) -> n10 high while CLK high and P2D low
XM1AN n10 ckbd VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1      ; NOR pull-down, clock input
XM1BN n10 fb2 VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1       ; NOR pull-down, feedback input
XM1AP n1s ckbd VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1      ; series pull-up, 3x for two in series
XM1BP n10 fb2 n1s VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1        ; series pull-up, 3x for two in series
XM11N n11 n10 VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1       ; fanout 3 from the NOR
XM11P n11 n10 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1       ; 2:1 for equal edges
XM12N n12 n11 VSSD VSSD sg13_lv_nmos w=3u l=0.13u ng=1 m=1       ; drives both pre-drivers, the TG and the delay resistor
XM12P n12 n11 VDDD VDDD sg13_lv_pmos w=6u l=0.13u ng=1 m=1       ; 2:1 for equal edges
* P1 and P1B
XM13N n13 n12 VSSD VSSD sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1       ; pre-driver, fanout ~3 to the driver
XM13P n13 n12 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1       ; 2:1 for equal edges
XM14N n14 VDDD n12 VSSD sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1       ; TG always on, matches pre-driver XM13
XM14P n12 VSSD n14 VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1       ; TG always on, matches pre-driver XM13
XM15N P1 n13 VSSD VSSD sg13_lv_nmos w=5u l=0.13u ng=2 m=1       ; P1 or P1B (<= 100 fF measured + wire), 0.25 ns at slow
XM15P P1 n13 VDDD VDDD sg13_lv_pmos w=10u l=0.13u ng=4 m=1       ; P1 or P1B (<= 100 fF measured + wire), 0.25 ns at slow
XM16N P1B n14 VSSD VSSD sg13_lv_nmos w=5u l=0.13u ng=2 m=1      ; as the P1 driver
XM16P P1B n14 VDDD VDDD sg13_lv_pmos w=10u l=0.13u ng=4 m=1      ; as the P1 driver
* P1D and P1DB: RC delay from n12 (high while P1 high; its load holds it against kicks), restored twice
XR17 n12 n1r VSSD rppd w=0.5u l=7.5u m=1 b=0                      ; ~4 kohm from n12: with XC17, P to PD 0.39 ns fast, 0.54 typ
XC17 n1r VSSD cap_cmim w=7u l=7u m=1                             ; 74 fF: large against the reader's gate
XM18N n18 n1r VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1     ; small reader on the slow RC node
XM18P n18 n1r VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1       ; 2:1 for a mid-rail threshold
XM19N n19 n18 VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1       ; restores the edge, fanout ~5 to pre-drivers and TG
XM19P n19 n18 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1       ; 2:1 for equal edges
XM1CN n1c n19 VSSD VSSD sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1       ; pre-driver, fanout ~3 to the driver
XM1CP n1c n19 VDDD VDDD sg13_lv_pmos w=5u l=0.13u ng=2 m=1      ; 2:1 for equal edges
XM1DN n1d VDDD n19 VSSD sg13_lv_nmos w=2u l=0.13u ng=1 m=1       ; TG always on, matches pre-driver XM1C
XM1DP n19 VSSD n1d VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1       ; TG always on, matches pre-driver XM1C
XM1EN P1D n1c VSSD VSSD sg13_lv_nmos w=8u l=0.13u ng=2 m=1      ; P1D line (170 fF) in < 0.3 ns at slow, sized as P2D
XM1EP P1D n1c VDDD VDDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1      ; P1D line (170 fF) in < 0.3 ns at slow, sized as P2D
XM1FN P1DB n1d VSSD VSSD sg13_lv_nmos w=8u l=0.13u ng=2 m=1     ; as the P1D driver
XM1FP P1DB n1d VDDD VDDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1     ; as the P1D driver
* feedback P1D -> phase 2 NOR through an RC delay, tapped from P1DB so that the reader and its
* restoring inverter give the right sense; fb1 is high while P1D is high
XM1GN n1g P1DB VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1      ; small tap on P1DB (crosses with P1D), drives the resistor
XM1GP n1g P1DB VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1      ; 2:1 for equal edges
XR1G n1g n1f VSSD rppd w=0.5u l=13u m=1 b=0                      ; ~7 kohm: with XC1G, P1D-fall to P2D-rise 1.17 ns fast, 2.6 slow
XC1G n1f VSSD cap_cmim w=7u l=7u m=1                             ; 74 fF: large against the reader's gate
XM1HN n1h n1f VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1     ; small reader on the slow RC node
XM1HP n1h n1f VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1       ; 2:1 for a mid-rail threshold
XM1IN fb1 n1h VSSD VSSD sg13_lv_nmos w=2u l=0.13u ng=1 m=1       ; restores the edge and holds the NOR input firm
XM1IP fb1 n1h VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1       ; 2:1 for equal edges
*
* ---- phase 2: NOR(ck, fb1) -> n20 high while CLK low and P1D low (mirror of phase 1)
XM2AN n20 ck VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1        ; NOR pull-down, clock input
XM2BN n20 fb1 VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1       ; NOR pull-down, feedback input
XM2AP n2s ck VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1        ; series pull-up, 3x for two in series
XM2BP n20 fb1 n2s VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1        ; series pull-up, 3x for two in series
XM21N n21 n20 VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1       ; fanout 3 from the NOR
XM21P n21 n20 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1       ; 2:1 for equal edges
XM22N n22 n21 VSSD VSSD sg13_lv_nmos w=3u l=0.13u ng=1 m=1       ; drives both pre-drivers, the TG and the delay resistor
XM22P n22 n21 VDDD VDDD sg13_lv_pmos w=6u l=0.13u ng=1 m=1       ; 2:1 for equal edges
XM23N n23 n22 VSSD VSSD sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1       ; pre-driver, fanout ~3 to the driver
XM23P n23 n22 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1       ; 2:1 for equal edges
XM24N n24 VDDD n22 VSSD sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1       ; TG always on, matches pre-driver XM23
XM24P n22 VSSD n24 VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1       ; TG always on, matches pre-driver XM23
XM25N P2 n23 VSSD VSSD sg13_lv_nmos w=5u l=0.13u ng=2 m=1       ; P2 or P2B (<= 100 fF measured + wire), 0.25 ns at slow
XM25P P2 n23 VDDD VDDD sg13_lv_pmos w=10u l=0.13u ng=4 m=1       ; P2 or P2B (<= 100 fF measured + wire), 0.25 ns at slow
XM26N P2B n24 VSSD VSSD sg13_lv_nmos w=5u l=0.13u ng=2 m=1      ; as the P2 driver
XM26P P2B n24 VDDD VDDD sg13_lv_pmos w=10u l=0.13u ng=4 m=1      ; as the P2 driver
XR27 n22 n2r VSSD rppd w=0.5u l=7.5u m=1 b=0                      ; as XR17
XC27 n2r VSSD cap_cmim w=7u l=7u m=1                             ; as XC17
XM28N n28 n2r VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1     ; small reader on the slow RC node
XM28P n28 n2r VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1       ; 2:1 for a mid-rail threshold
XM29N n29 n28 VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1       ; restores the edge, fanout ~5 to pre-drivers and TG
XM29P n29 n28 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1       ; 2:1 for equal edges
XM2CN n2c n29 VSSD VSSD sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1       ; pre-driver, fanout ~3 to the driver
XM2CP n2c n29 VDDD VDDD sg13_lv_pmos w=5u l=0.13u ng=2 m=1      ; 2:1 for equal edges
XM2DN n2d VDDD n29 VSSD sg13_lv_nmos w=2u l=0.13u ng=1 m=1       ; TG always on, matches pre-driver XM2C
XM2DP n29 VSSD n2d VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1       ; TG always on, matches pre-driver XM2C
XM2EN P2D n2c VSSD VSSD sg13_lv_nmos w=8u l=0.13u ng=2 m=1      ; P2D line (270 fF, the heaviest) in 0.27 ns at slow-hot
XM2EP P2D n2c VDDD VDDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1      ; P2D line (270 fF, the heaviest) in 0.27 ns at slow-hot
XM2FN P2DB n2d VSSD VSSD sg13_lv_nmos w=8u l=0.13u ng=2 m=1     ; as the P2D driver
XM2FP P2DB n2d VDDD VDDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1     ; as the P2D driver
XM2GN n2g P2DB VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1      ; small tap on P2DB (crosses with P2D), drives the resistor
XM2GP n2g P2DB VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1      ; 2:1 for equal edges
XR2G n2g n2f VSSD rppd w=0.5u l=13u m=1 b=0                      ; as XR1G
XC2G n2f VSSD cap_cmim w=7u l=7u m=1                             ; as XC1G
XM2HN n2h n2f VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1     ; small reader on the slow RC node
XM2HP n2h n2f VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1       ; 2:1 for a mid-rail threshold
XM2IN fb2 n2h VSSD VSSD sg13_lv_nmos w=2u l=0.13u ng=1 m=1       ; restores the edge and holds the NOR input firm
XM2IP fb2 n2h VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1       ; 2:1 for equal edges
* ---- estimated wire loads (schematic; the layout's extraction replaces them) ----
XCW1 ckb0 VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW2 ck VSSD cparasitic C=3f                       ; estimated wire load, clock to the phase-2 NOR
XCW3 ckbd VSSD cparasitic C=3f                     ; estimated wire load, clock to the phase-1 NOR
XCW4 n10 VSSD cparasitic C=2f                      ; estimated wire load, local net
XCW5 n1s VSSD cparasitic C=1f                      ; estimated wire load, series node
XCW6 n11 VSSD cparasitic C=2f                      ; estimated wire load, local net
XCW7 n12 VSSD cparasitic C=2f                      ; estimated wire load, local net
XCW8 n13 VSSD cparasitic C=3f                      ; estimated wire load, driver gate
XCW9 n14 VSSD cparasitic C=3f                      ; estimated wire load, driver gate
XCW11 n1r VSSD cparasitic C=2f                     ; estimated wire load, delay node
XCW12 n18 VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW13 n19 VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW14 n1c VSSD cparasitic C=3f                     ; estimated wire load, driver gate
XCW15 n1d VSSD cparasitic C=3f                     ; estimated wire load, driver gate
XCW16 n1g VSSD cparasitic C=1f                     ; estimated wire load, resistor end
XCW17 n1f VSSD cparasitic C=2f                     ; estimated wire load, delay node
XCW34 n1h VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW18 fb1 VSSD cparasitic C=5f                     ; estimated wire load, feedback across the cell
XCW19 n20 VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW20 n2s VSSD cparasitic C=1f                     ; estimated wire load, series node
XCW21 n21 VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW22 n22 VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW23 n23 VSSD cparasitic C=3f                     ; estimated wire load, driver gate
XCW24 n24 VSSD cparasitic C=3f                     ; estimated wire load, driver gate
XCW26 n2r VSSD cparasitic C=2f                     ; estimated wire load, delay node
XCW27 n28 VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW28 n29 VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW29 n2c VSSD cparasitic C=3f                     ; estimated wire load, driver gate
XCW30 n2d VSSD cparasitic C=3f                     ; estimated wire load, driver gate
XCW31 n2g VSSD cparasitic C=1f                     ; estimated wire load, resistor end
XCW32 n2f VSSD cparasitic C=2f                     ; estimated wire load, delay node
XCW35 n2h VSSD cparasitic C=2f                     ; estimated wire load, local net
XCW33 fb2 VSSD cparasitic C=5f                     ; estimated wire load, feedback across the cell
.ends clkgen
