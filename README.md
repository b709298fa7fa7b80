# Levsum

Levsum is a second-order switched-capacitor delta-sigma modulator IP for on-die supply and temperature
telemetry, in IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd) at 1.2 V (1.08 to 1.32 V, 0 to 105 C). A 10 MHz
clock, a 0.5 V differential reference and a differential input give a one-bit stream; a sinc3 decimator
by 32 (doc/sinc3.md) turns it into 16-bit words at 312.5 kS/s. The first integrator uses gain-squared
autozeroing (Wang and Harjani, *Design of Modulators for Oversampled Converters*, section 6.3), which
restores the gain that a folded cascode loses at 1.2 V, and stores the OTA's offset on the sampling
capacitors in both phases.

```
             VDDA (analog, shared with switching logic)                   VDDD
              |                                                            |
VINP/VINN -->[int1: cross-sampled Cs, C3 hold, replicas C4s/C4r]--x1-->[int2]--x2-->[comp]--> output DFF --> BIT
VREFP/VREFN ->[refsw: Cr]  [refsw: C4r]                      [refsw: Cr2]   ^            |
                 ^             ^                                  ^          |            |
                 +-------------+---------------- y, yb -----------+----------+------------+
CLK --> [clkgen: P1 P1D P2 P2D and complements] --> every switch, the comparator, the DFF
        [bias_wsc: self-biased beta multiplier, start-up] --> VBP VBPC VBN VBNC VBX VCMO VCMI
RST_N --> clears x1 and x2 (differential charge only: side A shorted to side B) and the output DFF
```

Scaled MOD2, both integrators delaying: x1 += 0.25 (u - y), x2 += 0.4 x1 - 0.2 y, y = sign(x2), with
u = (VINP - VINN)/(VREFP - VREFN). Every DAC is split in halves (one half of each side rests on each
reference), so a bit moves no common-mode charge into a summing node.

## Results

Every figure is from a schematic simulation (xschem netlists of the leaf cells with junction areas and
estimated wire loads; the modulator top in SPICE with kit standard cells as transistors), made by
`signoff run signoff/levsum.toml` in a clean clone at commit b962792 (run C of the CI time record,
doc/ci-time.md; the landing's CI repeats it) at typ = typ_1p20V_27C, slow-hot = slow_1p08V_105C,
slow-cold = slow_1p08V_0C, fast = fast_1p32V_0C. Worst over the corners unless a corner is named. The
first integrator is now drawn (doc/layout.md); its row on the extracted netlist is in the second table.
The figures below are that schematic run's. signoff/levsum.toml now simulates the drawn cells (int1,
ota_fc, cmfb_sc, also as int2's OTA and CMFB) from their extracted netlists, with no estimated wire loads
(`make reduced`; figures at typ in doc/layout.md); the table is renewed by the next whole run.

| row | limit | figure (schematic) | bench |
|---|---|---|---|
| ones-density at 1/8 of the reference, 256 cycles after 32 (after a 5 us reset) | 0.5525 to 0.5725 | 0.5625 at every corner | mod_eighth |
| ones-density at zero | 0.49 to 0.51 | 0.5000 (typ) | mod_zero |
| ones-density at 1/4 of the reference | 0.615 to 0.635 | 0.6250 (typ) | mod_quarter |
| integrators' output CM error, end of every phase | <= 30 mV | 8.63 mV (slow-hot); 3.95 mV and up elsewhere | mod_eighth |
| power: VDDA, VDDD, VREFP and VREFN | <= 2.8 mW | 1.46 mW (typ) | mod_eighth |
| OTA DC gain | >= 48 dB | 48.8 dB (slow-hot) to 52.7 dB | ota_ac |
| int1 full-scale step to 0.1% of its stretched phase's final value, driving int2's sampling network | <= 40 ns | 29.9 ns (slow-hot); 20.0 ns and up elsewhere | int1_step |
| differential loop phase margin, four networks, Tian's probe on the integrators' own networks | >= 55 deg | 78.5 deg (fast) | ota_loop |
| common-mode loop phase margin | >= 55 deg | 89.4 deg (fast) | ota_loop |
| supply rejection at 100 kHz, 12 mismatch samples | >= 50 dB | 69.1 dB (typ, worst sample) | int1_psr |
| bias start-up after 1 us and 100 us ramps and from its dead state | <= 5 us | 5.77 us at slow-hot: unmet, open (3.8 to 5.0 us elsewhere) | bias_start |
| bias reference current after start-up | >= 1 uA | 3.42 uA (slow-cold) | bias_start |
| stretch: offset after autozeroing, 12 samples | <= 1 mV | 0.42 mV (typ, worst sample) | int1_offset |
| sinc3: words against the bench's reference, Icarus Verilog and Verilator | 0 failures | 0 in 2 x 1200 words (logic; an ideal MOD2 stood in for the model: doc/sinc3.md) | sinc3_sim |
| sinc3: unknown outputs after reset (Icarus Verilog) | 0 | 0 | sinc3_sim |
| sinc3: violations after detailed routing (stock OpenROAD flow, sg13g2_stdcell) | 0 | 0 | sinc3_flow |
| sinc3: worst setup / hold slack, 100 ns clock, 5% derate | >= 0 ns | setup 67.0 ns (slow), hold 0.107 ns (fast) (routed, OpenRCX: doc/sinc3.md) | sinc3_flow |
| SNDR at -6 dBFS (model, parameters from this corner's schematic block simulations; `signoff sim` at commit 662ff0e, doc/model.md) | >= 66 dB | 67.9 dB (fast); 68.7 to 69.4 dB elsewhere; noiseless SQNR 69.6 to 70.7 dB, so the 72 dB stretch is out of this loop's reach | model |

The drawn first integrator (`signoff run signoff/int1.toml` at commit 6f6f449; int1 extracted by Magic,
capacitance only, the bench's other blocks on their schematics):

| row | limit | figure (extracted int1) | bench |
|---|---|---|---|
| DRC (KLayout, the kit's decks), int1, ota_fc, cmfb_sc | no violation | none | drc |
| LVS (Magic and netgen) | match | match | lvs |
| int1 full-scale step to 0.1%, extracted | <= 40 ns | 33.3 ns (slow-hot); 22.1 ns (fast) to 32.6 ns | int1_step |
| capacitor groups against Cint1, extracted, to the drawn units | <= 0.5% | 0.0% | extcap |
| area of int1 (with its OTA and CMFB) | | 119,530 um2 (349.2 x 342.2 um) | lvs |

The settling row stays open while the bench's other blocks are undrawn (signoff counts it met on the
schematic until then), and a row on the extraction's own error stands open with a 'tool:' reason
(signoff/pending).

What the gain-squared autozero buys (int1_leak, own row at least 70 dB): the first integrator's effective
DC gain 1/leak is 71.1 dB at slow-cold and up to 82.2 dB elsewhere, against the OTA's own 48.5 to
52.6 dB in the same runs (run C).

The project's own rows (design review findings and block budgets) are in `signoff/levsum.toml`; their
figures, and every open item, are in doc/review.md and `signoff/pending`.

## What the project needs, and how to run it

The sign-off is `signoff` (see `signoff help`): it is a tool the project needs, installed on the
project's machines, and it judges every row of the specification over the corners and mismatch. Only
its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed is on the list of
open items, `signoff/pending`, which `make test` prints. Levsum is not signed off yet: the list is not
empty.

Also needed: ngspice 45, Icarus Verilog 13 and Verilator 5 (the model), xschem, Magic, netgen and KLayout (the layout, its DRC and LVS), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with its venv module,
GNU make. make creates the project's Python environment (build/venv, numpy and pytest from PyPI) before
anything that runs Python. On a fresh machine of the project's kind, two commands do the whole set-up
and run:

    make run     # the main job: the modulator at typical with a 1/8 DC input: ones-density, CM error, power
    make test    # the tests: check-sch, netlists, pytest, the layout, then signoff run on each configuration

`.ci/run` installs what these use and calls `make test`. Outside CI: `make ron` (the switch table's
deck) and `make crossings` (each block's shortest bench at the crossings of the specification's ranges,
written to doc/crossings.md) and `make model-sweep` (the model's SNDR against amplitude and its stable DC
range at typical, recorded in doc/model.md).

## Layout of the project

- `cells/`: the leaf cells, one hand-written SPICE subcircuit a file, each size with its reason beside
  the device: `ota_fc`, `cmfb_sc`, `bias_wsc`, `int1`, `int2`, `comp`, `clkgen`, `refsw`.
- `xschem/`: their xschem schematics and symbols, generated by `tools/spice2sch.py` (`make sch`); the
  netlists that signoff simulates are xschem's (`make netlist`), proven equal to `cells/` by
  `tools/netcompare.py`.
- `spice/levsum_mod.spice`: the modulator top; `spice/levsum_logic.spice`: the output DFF and drivers, kit
  standard cells as transistors.
- `benches/`: plain ngspice decks, one a bench, named as the rows name them; `fixture.inc` (supplies,
  references, input and reset through their source impedances), `clock.inc`, `opstate.inc` (the start
  state of every transient), `int1_rig.inc` (int1 with int2's sampling network and the DACs). Benches
  that hold int2 include its netlist (build/xschem/int2.spice) as a level above the listed leaf cells.
- `layout/int1.tcl`: the Magic script that draws the first integrator (ota_fc and cmfb_sc as subcells,
  the common-centroid capacitor array, the switches); `make layout` writes build/layout.
- `tools/layout_png.py`: draws the layout picture of doc/ from a GDS.
- `tools/reduce_extracted.py`: writes the drawn cells' netlists that signoff simulates (`make reduced`,
  into build/reduced): Magic's extraction (`signoff extract signoff/extract/drawn.toml`) with each
  transistor's fingers one device again, every parasitic capacitor kept.
- `model/`: the real-number SystemVerilog model of the modulator (`levsum_model.sv`), its bench top
  (`model_tb.sv`) and the block decks that give its parameters (`decks/`); doc/model.md.
- `python/levsum/`: measurement code (ones-density, settling, CM error, power, reference state, the
  comparator's trip point, the first integrator's leak), the model's parameter extraction and runs (modelrun.py) and the SNDR (sndr.py) with its tests in `tests/`.
- `signoff/levsum.toml`: the configuration; `signoff/levsum.limits.toml`: the locked copy of the
  specification's rows; `signoff/int1.toml` (with the locked `signoff/int1.limits.toml`): the drawn first
  integrator; `signoff/pending`: the open items.
- `doc/`: the design review record (review.md, and design_review.rst for the plan's second review), the
  switch table, the failure notes, the CI time record, the crossings.
