# Levsum datasheet

Levsum is a second-order switched-capacitor delta-sigma modulator IP for on-die supply and temperature
telemetry, in IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd) at 1.2 V. A 10 MHz clock, a 0.5 V differential
reference and a differential input give a one-bit stream at 10 MS/s; the sinc3 decimator by 32 turns it
into 16-bit words at 312.5 kS/s. Signal band 78.1 kHz (oversampling ratio 64). The first integrator
uses gain-squared autozeroing (Wang and Harjani, *Design of Modulators for Oversampled Converters*,
section 6.3), which cancels the OTA's offset and most of its finite-gain error.

Status: not signed off. `signoff run` gives SIGNOFF OPEN: the rows and items in signoff/pending are
open, each with its figure. Figures below name the run that made them and whether they come from the
model, the schematics or the extracted layout.

## Block diagram

```
             VDDA (analog, shared with switching logic)                   VDDD
              |                                                            |
VINP/VINN -->[int1: cross-sampled Cs, C3 hold, replicas C4s/C4r]--x1-->[int2]--x2-->[comp]--> output DFF --> BIT
VREFP/VREFN ->[refsw: Cr]  [refsw: C4r]                      [refsw: Cr2]   ^            |        |
                 ^             ^                                  ^          |            |   [sinc3 /32]
                 +-------------+---------------- y, yb -----------+----------+------------+        |
CLK --> [clkgen: P1 P1D P2 P2D and complements] --> every switch, the comparator, the DFF    DOUT[15:0], DVALID
        [bias_wsc: self-biased beta multiplier, start-up] --> VBP VBPC VBN VBNC VBX VCMO VCMI
RST_N --> clears x1 and x2 (differential charge only) and the output DFF
```

Loop (scaled MOD2, both integrators delaying): x1 += 0.25 (u - y), x2 += 0.4 x1 - 0.2 y, y = sign(x2),
u = (VINP - VINN)/(VREFP - VREFN). Every DAC capacitor is split in halves, so a bit moves no common-mode
charge into a summing node.

## Pins

| pin | block | direction | level | notes |
|---|---|---|---|---|
| VDDA, VSSA | modulator | supply | 1.08 to 1.32 V | analog supply: OTAs, bias, comparator; shared with switching logic |
| VDDD, VSSD | modulator | supply | as VDDA | clock generator, DAC switches' gate drive, output register |
| VINP, VINN | modulator | analog in | CM 0.60 V, differential within +-0.5 V | sampled by int1's Cs (0.5 pF a side) each phase |
| VREFP, VREFN | modulator | analog in | 0.85 V and 0.35 V (0.5 V differential) | drawn by the split DACs every cycle |
| CLK | modulator | digital in | VDDD levels, 10 MHz, 50% duty | P1 while CLK is high, P2 while it is low (the clock generator's non-overlapping phases) |
| RST_N | modulator, decimator | digital in | VDDD levels, active low | see Reset |
| BIT | modulator | digital out | VDDD levels | the bitstream; drives 20 fF plus the decimator's input |
| clk, rst_n, bit_in | decimator | digital in | sg13g2_stdcell levels | clk is the modulator's CLK; bit_in is BIT |
| dout[15:0], dvalid | decimator | digital out | sg13g2_stdcell levels | two's complement word and its strobe |

## Supplies, references, clock and their source impedances

Every figure below was simulated with these sources (benches/fixture.inc, benches/clock.inc):

- VDDA and VDDD: 1.08 to 1.32 V (the corners take 1.08, 1.20 and 1.32 V), each from 0.5 ohm; no
  decoupling on chip beyond the blocks' own capacitance.
- VINP and VINN: 1 kohm a side, common mode 0.60 V.
- VREFP 0.85 V and VREFN 0.35 V, each from 50 ohm with 100 pF to ground (off-chip decoupling).
- CLK: 10 MHz from 50 ohm with 0.2 ns edges, on VDDD's levels.
- Temperature 0 to 105 C. The common-mode references VCMO = 0.47 VDDA and VCMI = 0.25 VDDA are made
  inside (bias_wsc, an rppd divider of about 10 uA with 15 pF and 20 pF).

## Reset

RST_N low clears the integrators' differential charge (each integrating capacitor's plates of side A
shorted to side B's, so no common-mode charge moves into VCMI or VCMO) and the output register (BIT
low). The bias has its own start-up and needs no reset; it settles within the row bias_startup_time
after the supply (open at slow_1p08V_105C, see the table). Hold RST_N low for at least 5 us after the
supply is up: mod_eighth releases it after 5 us and its first 32 cycles are not counted. The decimator's
rst_n is asynchronous and active low; dout and dvalid read 0 during reset and until the first word.

## Bitstream and word timing

Each 100 ns cycle: P1 (CLK high, about 47 ns) int1 autozeroes and holds x1, int2 samples it; the
comparator decides x2's sign from P2D's fall; the output register takes the decision at P1D's fall, and
BIT follows after the register's clock-to-Q and the buffer (bench logic_path). The DACs use that bit in
the next P2 (Cr, Cr2) and P1 (C4r). BIT = 1 means y = +1 (the reference fed back with the input's
sign). With a DC input u, BIT's ones-density is (1 + u)/2: 0.5625 at u = 1/8 (9 ones in 16).

The decimator: three integrators at the clock rate, three combs at the word rate; word m is written
at the clock edge 32 m + 31 after reset and holds for 32 clocks; dvalid is high for the one clock after
it. DOUT = (2 d - 1) 2^15 with d the ones-density of the sinc3 window (94 bits), saturated at +32767;
its LSB is always 0 (doc/sinc3.md).

## Rows

<!-- rows: written by tools/datasheet_table.py from the run named in the table -->
<!-- end of rows -->

## Power and area

@POWER@

## Plots

@PLOTS@
