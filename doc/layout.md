# The first integrator's layout

int1 is drawn in Magic on IHP SG13G2 by one script, layout/int1.tcl (`make layout`, into build/layout),
from the kit's device generators: ota_fc and cmfb_sc as subcells, the capacitor array as a subcell of its
own (int1_caps), and the switches, routing and ports in int1. Nothing of the layout is committed but the
script and the picture below; the picture is drawn by tools/layout_png.py from the GDS that
`signoff extract signoff/int1.toml int1` writes.

![int1, drawn](int1_layout.png)

int1 at commit 6f6f449: 349.2 x 342.2 um, 119,530 um2 (signoff's int1.area_um2, the cell's outline;
ota_fc 13,920 um2 and cmfb_sc 1,914 um2 of it). The capacitor array is the upper part, the switch row under
it, the OTA at the bottom centre and the CMFB to its right.

## What is drawn, and why
- **Capacitor array** (int1_caps): the 72 units of 12.86 um (0.25 pF) in 12 columns and 6 rows inside a
  ring of 40 dummy units (both plates on VSSA). Each quadrant place (c, r) gives four units: side A at
  (c, r) and (11 - c, 5 - r), side B at the mirror images, so every group of either side has its centroid
  at the array's centre, and side B is side A mirrored left to right (a two-unit group cannot be both
  centred and point-symmetric to its twin). Cs and Cr (the input and reference ratios to Cint1) take
  the two middle columns, C4s and C4r the next, C3 and Cint1 the outside.
- **Plates**: every top plate (TopMetal1, the device's first terminal) is on a summing or replica node
  (SA, IA1, QA and side B's); the bottom plates (Metal5) go toward the switches on Metal4 tracks in the
  outer channels, so the centre channel carries no bottom plate. A grounded Metal4 plane under the array,
  slit where the rules ask, shields it from the devices and the substrate.
- **Summing nodes**: the SA and SB buses run between two VSSA Metal3 lines, and every Metal4 rise of SA or
  SB has a VSSA Metal3 strip under it where it crosses the clock rows.
- **Switches**: one row under the array, NMOS in p-tap rings on VSSA, PMOS in n-wells with n-tap rings on
  VDDA, side B mirroring side A about the centre; the reset devices in the middle (not mirrored).
- **ota_fc**: every device in two-finger units (drain in the middle). The fixed sinks in four
  checkerboard rows (common-centroid), the CM-control sinks and the NMOS cascodes each in one
  interdigitated row; the PMOS cascodes, loads and tail halves in two VDDA wells, the left one the
  right one's mirror with A and B swapped; the input pair in the centre in its own well on TAIL, in two
  rows ABBA/BAAB (common-centroid). Dummies at every row end (the pair's on TAIL, since p+ on VDDA in a
  well on TAIL would forward-bias). Metal1 to Metal3 only.
- **cmfb_sc**: the sense capacitors side by side, their CMC plates joined on the axis; the four switched
  capacitors mirrored about it; 16 transmission-gate columns, each PMOS over its NMOS, the gates to CMC
  next to the axis so that CMC stays short; clock lines inside the rings, CMC crossing them on Metal3
  over a VSSA Metal2 strip.

## Checks (signoff run signoff/int1.toml, commit 6f6f449)
- DRC: no violation in the kit's KLayout decks for int1, ota_fc and cmfb_sc (density and antenna rules
  are not run).
- LVS: int1 (with its subcells, flat), ota_fc (13 devices, 11 ports) and cmfb_sc (38 devices, 11 ports)
  match their schematics.
- Settling on the extracted netlist (int1_step, the other blocks of the bench on their schematics):
  25.8 ns typ_1p20V_27C, 33.3 slow_1p08V_105C, 32.6 slow_1p08V_0C, 22.1 fast_1p32V_0C, against 40; the
  schematic's were 20.0 to 29.9 ns. signoff counts the row met only on the schematic while the bench's
  other blocks are not drawn (signoff/pending).
- The planted layout fault (tests/faults/int1_cint_place_to_c3.patch: one quadrant place of Cint1
  written as C3's) is caught by LVS.

## The extraction against the drawn units (python/levsum/extcap.py, bench extcap in signoff/int1.toml)
Magic's extraction of int1 (capacitance only), commit 6f6f449:
- Each capacitor group extracts at its drawn size: one unit 250.1 fF (1.5 fF/um2 x 165.4 um2 plus
  0.04 fF/um x 51.4 um), Cs 500.3, Cr 1000.5, Cint1 4002.0, C3 2001.0, C4s 500.3, C4r 1000.5 fF a side;
  ratio error to the drawn unit counts 0.0%, side A against side B 0.0%.
- Magic adds 1.6 to 1.8 fF of wiring capacitance between each unit's own plates (TopMetal1 over the
  Metal5 bottom plate, where the MIM's own top electrode lies between them): 0.80% of a group at worst
  (row int1_mim_plate_extra, open with a 'tool:' reason). It is proportional, so the ratios hold. In a
  one-unit test cell (outside the project) Magic also gave a lone top plate 1.1 to 3.4 fF to the
  substrate although its bottom plate lies wholly under it: the top plate's stray to the substrate is
  over-counted, as has been reported for this kit; both errors make the extracted integrator slower,
  not faster.
- Strays on the top-plate nets (wiring, to every other net): SA 109.4 fF, SB 111.6, QA 196.5, QB 199.4,
  IA1 240.4, IB1 242.6 fF; the schematic had estimated 15 fF on SA and 10 fF on QA. Most of it is the
  top-plate tracks over the grounded Metal4 plane inside the array; SA to SB is 11.3 fF.
- ota_fc alone (signoff extract, commit 5b7c625 of the OTA's branch): INP 29.95 fF, INN 29.84, OUTP
  102.0, OUTN 102.3, TAIL 115.6, CMC 43.1, FP 230.4 and FN 313.1 fF. FP and FN differ by 83 fF (35%): FN
  is the top track of the sink and cascode rows, next to the VBN/VBNC gate straps. Not mended (below).
- cmfb_sc alone: the sense capacitors 402.6 fF each as devices (plus 1.56 fF between their plates), the
  switched capacitors 101.2 fF; CMC's stray 26.5 fF against the 5 fF estimated (8 fF of it the sense
  capacitors' bottom plates to the substrate, as the schematic puts the bottom plate on CMC).

## The netlists that the benches simulate (tools/reduce_extracted.py, `make reduced`)
Magic writes every finger of a transistor as a device of its own, and the rows' end dummies and the
array's dummy ring as devices too. The schematic writes a transistor once, with ng fingers. Counts at
commit 7c1fdd1 (its layout), elements of Magic's flat netlist (`signoff extract`) against the
schematic's:

| cell | MOS instances (extracted / schematic) | of them shorted dummies | MIM instances | parasitic C | nets |
|---|---|---|---|---|---|
| int1 (with its OTA and CMFB) | 527 / 78 | 48 | 118 / 78 (40 dummies) | 805 (5593 fF) | 57 / 55 |
| ota_fc | 416 / 13 | 48 | 0 | 112 (1706 fF) | |
| cmfb_sc | 32 / 32 | 0 | 6 / 6 | 149 (143 fF) | |

Every PSP instance is evaluated at every time step, so the modulator with int1 extracted as written ran
at half the schematic's speed: a 40-cycle copy of mod_zero (outside the project) at typ_1p20V_27C
reached 3.0 us in 5.0 CPU-minutes, where the schematic had finished all 4.3 us in 3.8, and then stopped
on 'timestep too small' (node vdda). The capacitors are not what costs: the same deck with the fingers
merged and all 805 capacitors kept took 3.6 CPU-minutes, the schematic's time. There are no extra nets to
speak of (the extraction names its nets as the schematic does), and no parallel capacitors.

tools/reduce_extracted.py therefore writes Magic's netlist with the fingers of each transistor (same
model, length, gate, bulk and pair of diffusion nets) as one device, w and ng summed, and as, ad, ps, pd
summed on their own sides; it leaves out transistors with all four terminals on one net and MIMs with
both plates on one net (no current, no charge; LVS leaves them out too), and keeps every parasitic
capacitor: 100% of Magic's capacitance (signoff's pex: 5593, 1706 and 143 fF). One more difference is
mended on the way: where Magic put a shared diffusion's area on another finger and wrote as = 0, the kit's
model takes as = 0 as 'not given' and puts its own estimate on both sides (14 fingers of int1, the
output-side dummy switches on IA2 and IB2); merged, the sums are Magic's, and a device whose source sum
is still 0 is written drain-first. signoff checks each netlist against the layout before it simulates it.

Runs of `signoff sim ... --corner typ_1p20V_27C` on the cells of commit 7c1fdd1, two at once on the shared
machine (CPU time, one thread; the schematic's mod_zero took 24.3 minutes here against 11.7 in run C of
the CI time record, doc/ci-time.md, so the machine ran at about half that speed):

| bench | schematic | extracted (reduced) | Magic's netlist as written |
|---|---|---|---|
| mod_zero, CPU time | 24.3 min | 25.7 min | |
| mod_zero: ones_density | 0.5000 | 0.5000 | |
| mod_zero: cm_err_mv | 6.674 | 5.203 | |
| mod_zero: power_mw | 1.4615 | 1.4695 | |
| mod_zero: sum_cm_mv, sum2_cm_mv | 2.050, -4.767 | 0.495, -4.528 | |
| mod_zero: vcmo_err_mv, vcmi_err_mv | 1.550, 1.376 | 1.276, 1.236 | |
| mod_zero: vcmo_ripple_mv, vcmi_ripple_mv | 1.476, 5.038 | 1.673, 3.736 | |
| int1_step: settle_ns (signoff/levsum.toml) | 22.90 | 25.60 | |
| int1_step: x1_diff_mv, x1_cm_err_mv, sum_cm_mv | -4.733, -16.30, -11.67 | -0.935, -7.31, -8.64 | |
| int1_step, CPU time | 3.0 min | 3.2 min | |
| int1_step: settle_ns, CPU time (signoff/int1.toml) | | 25.59, 3.0 min | 25.75, 5.7 min (int2 listed: its OTA and CMFB on their schematics) |

'Extracted' here is int1, ota_fc and cmfb_sc extracted (int2's OTA and CMFB too), the other blocks on
their schematics.

## Open in the layout
- FP and FN of the OTA are 83 fF apart (the track order is the same in every row; alternating it between
  rows would balance them).
- The reset devices in the middle of the switch row are not mirror-symmetric.
- Antenna and density rules are not run.
- The other blocks (bias, clock generator, second integrator, DAC switches, comparator) are not drawn.
