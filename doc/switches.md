# Levsum switch table

On-resistance of every switch kind of the modulator over the levels it passes, from the bench
`ron_switches` (schematic, DC sweep, 5 mV across the switch, NMOS gate at VDDD, PMOS gate at 0, NMOS
body at VSSA, PMOS n-well at VDDA). tau is the worst Ron over the pass range times the capacitor the
switch charges; the target is tau <= 2 ns at slow_1p08V_0C (review item plan-3), 1 ns for the DAC.

In SG13G2's sg13_lv devices the NMOS threshold falls as the channel gets longer (reverse short-channel
effect): at slow_1p08V_0C, 0.6 V passed, a 10 um NMOS conducts 20 kohm at L = 0.13 um, 3.7 kohm at
0.2 um, 1.9 kohm at 0.3 um and 1.6 kohm at 0.5 um. The PMOS is best at L = 0.13 um. Every mid-rail
transmission gate (TG) is therefore an NMOS at L = 0.5 um beside a PMOS at L = 0.13 um, equal widths.
No switch needs the bootstrapped cell: each TG below meets 2 ns at slow_1p08V_0C.

| switch | where | passes (V) | size (NMOS / PMOS, W/L um, fingers) | Ron max slow_1p08V_0C | cap | tau slow_1p08V_0C |
|---|---|---|---|---|---|---|
| refsw PMOS | DAC plate to VREFP | 0.85 | P 6/0.13 ng=2 | 814 ohm | 0.5 pF | 0.41 ns |
| refsw NMOS | DAC plate to VREFN | 0.35 | N 4/0.2 ng=2 | 740 ohm | 0.5 pF | 0.37 ns |
| (a) TG | int1 input sampling (Cs bottom plate) | 0.475-0.725 | N 5/0.5 ng=1, P 5/0.13 ng=1 | 2.96 kohm | 0.5 pF | 1.48 ns |
| (b) NMOS | summing-node (top-plate) switches | 0.30-0.40 | N 10/0.2 ng=2 | 326 ohm | 4 pF | 1.31 ns |
| (c) TG | output-side switches (x1 taps) | 0.30-0.80 | N 32/0.5 ng=8, P 32/0.13 ng=8 | 481 ohm | 4 pF | 1.93 ns |
| (d) TG | int2 Cs2 bottom plate to x1 and to VCMO | 0.30-0.80 | N 6/0.5 ng=2, P 6/0.13 ng=2 | 2.70 kohm | 0.6 pF | 1.62 ns |
| (e) TG | resets: side A to side B of Cint1 (bottom plates) and of int2's outputs (RST only) | 0.30-0.80 | N 4/0.5 ng=1, P 4/0.13 ng=1 | 3.85 kohm | 2 pF (two 4 pF in series) | 7.7 ns |

The reset switches act only while RST is held (many clock periods), so their tau is not a per-cycle
figure; a few tens of ns clear the differential charge to 1e-6 well inside a reset of 150 ns or more.

Worst Ron over the pass range at the other corners (same bench):

| switch | typ_1p20V_27C | slow_1p08V_105C | fast_1p32V_0C |
|---|---|---|---|
| refsw PMOS (0.85 V) | 669 ohm | 803 ohm | 541 ohm |
| refsw NMOS (0.35 V) | 401 ohm | 806 ohm | 265 ohm |
| (a) | 930 ohm | 1.89 kohm | 503 ohm |
| (b) | 167 ohm | 346 ohm | 108 ohm |
| (c) | 148 ohm | 302 ohm | 80 ohm |
| (d) | 804 ohm | 1.66 kohm | 431 ohm |
| (e) | 1.18 kohm | 2.42 kohm | 638 ohm |

Gate loads on the phases (gate area W x L; about 10 fF per um2 plus overlap, an estimate): (a) 3.2 um2,
(b) 2.0 um2, (c) 20 um2 (the largest clock load per switch, about 0.2 pF with both gates), (d) 3.8 um2.
The TG halves take the phase and its complement (NMOS on P, PMOS on PB).

Charge injection: the L = 0.5 um NMOS of (a), (c) and (d) carries about four times the channel charge of
a minimum-length device of equal width; bottom-plate switches open after the summing-node switch (P
before PD), which leaves that charge signal-independent to first order.

The refsw cell in its own bench (`refsw_tau`, schematic, int1's Cr pair on the clock generator's
P1D/P2D, 0.5 pF half-plates, references through 50 ohm with 100 pF): worst plate tau 0.40 ns at
typ_1p20V_27C, 0.54 ns at slow_1p08V_0C, 0.53 ns at slow_1p08V_105C, 0.29 ns at fast_1p32V_0C, against
the 1 ns target; the charge drawn from VREFP per cycle (0.52 pC) is the same for Y=1 and Y=0 to the
printed precision at all four corners (nominal devices, no mismatch run).

Gate loads of one refsw cell (estimate from gate area): SH, SHB, DR, DRB about 20 fF each; Y, YB
about 20 fF each.

## Every switch of the modulator, by kind

Each switch instance in the cells, with the kind above whose figures it takes, or its own figure where
it has no kind. Figures at slow_1p08V_0C, schematic.

| cell | switches | kind | tau at slow_1p08V_0C |
|---|---|---|---|
| int1 | Cs and C4s bottom plates to VINP/VINN (XMSA1-4, XMSB1-4, XM4A1-4, XM4B1-4) | (a) | 1.48 ns with 0.5 pF |
| int1 | Cint1 to the summing node, QA to VCMI and to the summing node (XMIA1, XMIB1, XMQA1-2, XMQB1-2) | (b) | 1.31 ns with 4 pF; QA carries 3.5 pF |
| int1 | Cint1 to the output (XMIA2-3, XMIB2-3) | (c) | 1.93 ns with 4 pF |
| int1 | output-side dummies (XMDA1-2, XMDB1-2): half of XMIA2/XMIA3's channel on each Cint1 output plate, on the complementary phase | none (shorted channels) | take back the output-side gate's channel charge from the floating Cint1 |
| int1 | reset: side A's Cint1 plates to side B's (XMR1 top plates, NMOS 4u/0.5u; XMR3/XMR5 bottom plates, TG of (e)) | (b)-like, (e) | acts only while RST is held; moves no common-mode charge |
| int2 | Cs2 bottom plate to x1 and to VCMO (XMBA1-4, XMBB1-4) | (d) | 1.62 ns with 0.6 pF |
| int2 | top plates of Cs2 and Cr2 to VCMI and to the summing node (XMUA1-2, XMUB1-2), NMOS 4u/0.2u | (b) at 4/20 of the width | about 0.7 ns with 0.9 pF (326 ohm x 20/4 = 1.6 kohm, scaled from (b), not simulated apart) |
| int2 | reset: summing nodes together (XMRT, NMOS 2u/0.5u) and outputs together (XMRO1-2, TG of (e)) | (e) | acts only while RST is held; moves no common-mode charge |
| refsw (three) | plates to VREFP and VREFN | refsw PMOS, refsw NMOS | 0.41 and 0.37 ns with 0.5 pF |
| cmfb_sc (two) | 16 transmission gates, NMOS 1.5u/0.5u and PMOS 1.5u/0.13u | own bench `cmfb_tau` (same method as ron_switches) | Ron 12.0 kohm worst over 0.2 to 0.8 V, 6.4 kohm at VCMO: 1.20 ns with the 0.1 pF switched caps (0.70 ns slow_1p08V_105C, 0.33 typ, 0.18 fast); the first cut's 0.5u/1u at L = 0.13 um reached 131 kohm (99 kohm at 0.5 V), about 5 ns |
