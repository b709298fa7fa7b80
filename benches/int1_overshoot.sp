Levsum int1_overshoot: small-step overshoot of the first integrator against its measured phase margin
* The int1 rig (int1 with its bias, clock generator, both DACs, int2's real switched sampling network and
* the comparator's load) integrates a small step in each P2: u = 1/8 of the reference (62.5 mV
* differential) with the DACs' bit lines Y and YB both held low by the bench (through 100 ohm), so that
* the DAC plates rest on the references in SH and float in DR: no reference charge, and the only charge
* in each P2 is the input's, 2 Cs Vin. x1 moves by (2 Cs/Cint1) Vin = 0.25 x 62.5 mV = +15.625 mV
* differential a cycle, 1/16 of the largest one-cycle step (int1_step's 0.25 V): far from slewing, a
* clean small-signal closed-loop step (with y = +-1 the reference and input packets, 0.5 pC each, enter
* at different rates and their difference, not the loop, shapes the first nanoseconds).
* Two decks, run one after the other by python/levsum/rigbench.py. The first
* (benches/int1_overshoot_net.sp) holds ota_loop's frozen loop networks (benches/int_loop_net.inc)
* alone: their .op gives this corner's VCMO, VCMI and CMC levels, and their .ac the margin below. This
* second deck holds the rig alone; it receives those levels (@NET_X1_CM_V@, @NET_SUM_CM_V@, @NET_CMC_V@)
* and sets them as .ic on the rig's outputs, summing nodes and CMC nodes (benches/opstate.inc) before
* the transient, so the run starts at the operating state; it receives the overshoot the margin predicts
* (@OS_PRED_PCT@) for os_agree_pct. The third full P2 is measured.
* Figures:
*   os_meas_pct   overshoot of x1 past its true final value, in % of the step, between P2D's rise and
*                 P2's fall; the true final value is the charge balance: x1 at the end of the previous
*                 P2 (Cint1 floats and keeps it through P1) plus the ideal step +15.625 mV (finite-gain
*                 and wire-load errors, under 2% of the step, are the reading's tolerance)
*   pm_int1p2_deg the differential phase margin of int1's integration-phase loop (ota_loop's method:
*                 Tian's probe at the OTA's inputs, the same network frozen in P2)
*   os_pred_pct   the overshoot that margin predicts for a second-order loop: damping zeta from
*                 tan(PM) = 2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2), i.e.
*                 zeta^2 = 1 / sqrt((4/tan(PM)^2 + 2)^2 - 4), overshoot 100 exp(-pi zeta / sqrt(1 - zeta^2))
*                 for zeta < 1, else 0
*   os_agree_pct  os_meas_pct - os_pred_pct: they agree when within +-5 points (own row)
*   step_mv       the measured step (x1 at this P2's fall minus the previous P2's), against the ideal
*                 +15.625 mV
*   vcmo_v, vcmi_v, x1_cm_err_mv, sum_cm_err_mv, cmc_v  the state at the measured P2's rise
* With both bit lines low the summing nodes' CM is not where it runs in operation: it falls by some 25 mV
* a cycle in P2 (sum_cm_err_mv -28 to -34 mV at the measured P2's rise, about -90 mV at its end; `signoff
* sim` at the four corners), where with y alternating it stays within 3 mV of VCMI (int1_offset). A state
* of this bench alone; the small step is read in it, the margin at the networks' operating point.
.param uin=0.125 trst=0
.include benches/fixture.inc
.include benches/clock.inc
XDUT VDDA VDDD VINP VINN VREFP VREFN CLK Y YB RST_N int1_rig
.include benches/int1_rig.inc
.include benches/opstate.inc
* the bit lines both low: the DAC plates float in DR (no reference charge)
VY_S y_src 0 0
RY y_src Y 100
VYB_S yb_src 0 0
RYB yb_src YB 100
.control
set x1cmv = "@NET_X1_CM_V@"
set sacmv = "@NET_SUM_CM_V@"
set cmclv = "@NET_CMC_V@"
set ospredv = "@OS_PRED_PCT@"
* ---- the step, from the operating state ----
alterparam ic_vcmo = $x1cmv
alterparam ic_vcmi = $sacmv
alterparam ic_vbx = $cmclv
reset
save v(xdut.x1p) v(xdut.x1n) v(xdut.xi1.sa) v(xdut.xi1.sb) v(xdut.xi1.cmc) v(xdut.p2) v(xdut.p2d)
+ v(xdut.vcmo) v(xdut.vcmi) v(vddd_src)
* largest step 1 ns: with the print step alone (0.1 ns) ngspice capped every step at 0.1 ns over the
* whole 330 ns; the steps are now the truncation error's, and the figures stay those of the 0.1 ns cap
* (typ_1p20V_27C: os_meas_pct -0.20608 both ways, step_mv 15.568 against 15.567)
tran 0.1n 330n 0 1n
let outd = v(xdut.x1p) - v(xdut.x1n)
let half = v(vddd_src)[0]/2
meas tran tp2r when v(xdut.p2)=$&half rise=1 td=250n
set tp2rv = "$&tp2r"
meas tran tp2dr when v(xdut.p2d)=$&half rise=1 td=$tp2rv
set tp2drv = "$&tp2dr"
meas tran tp2f when v(xdut.p2)=$&half fall=1 td=$tp2rv
set tp2fv = "$&tp2f"
meas tran tprev when v(xdut.p2)=$&half fall=1 td=150n
set tprevv = "$&tprev"
meas tran v0 find outd at=$tprevv
set v0v = "$&v0"
meas tran vend find outd at=$tp2fv
set vendv = "$&vend"
meas tran vmax max outd from=$tp2drv to=$tp2fv
set vmaxv = "$&vmax"
meas tran vcmo0 find v(xdut.vcmo) at=$tp2rv
meas tran vcmi0 find v(xdut.vcmi) at=$tp2rv
let x1cmt = 0.5*(v(xdut.x1p)+v(xdut.x1n)) - v(xdut.vcmo)
let sacmt = 0.5*(v(xdut.xi1.sa)+v(xdut.xi1.sb)) - v(xdut.vcmi)
meas tran x1cme find x1cmt at=$tp2rv
meas tran sacme find sacmt at=$tp2rv
meas tran cmc find v(xdut.xi1.cmc) at=$tp2rv
let ideal = 15.625e-3
let vfin = $v0v + ideal
let osm = 100*($vmaxv - vfin)/ideal
let agree = osm - $ospredv
let stepmv = ($vendv - $v0v)*1000
let x1cmemv = x1cme*1000
let sacmemv = sacme*1000
echo "os_meas_pct = $&osm"
echo "os_agree_pct = $&agree"
echo "step_mv = $&stepmv"
echo "vcmo_v = $&vcmo0"
echo "vcmi_v = $&vcmi0"
echo "x1_cm_err_mv = $&x1cmemv"
echo "sum_cm_err_mv = $&sacmemv"
echo "cmc_v = $&cmc"
.endc
.end
