Levsum int1_overshoot, first deck: the phase margin of int1's integration-phase loop
* The first of int1_overshoot's two decks (python/levsum/rigbench.py runs both): ota_loop's frozen loop
* networks (benches/int_loop_net.inc, int1 and int2) alone. Their .op gives this corner's x1 CM, summing
* nodes' CM and CMC levels, which the second deck (benches/int1_overshoot.sp, the int1 rig) sets as .ic
* on the rig's outputs, summing nodes and CMC nodes; their .ac gives the margin the step is read against.
* Figures (see benches/int1_overshoot.sp): pm_int1p2_deg, os_pred_pct; and the levels it passes on,
* net_x1_cm_v, net_sum_cm_v, net_cmc_v (volts).
* rppd bodies (sub!) to the substrate at ground
.global sub!
VSUB sub! 0 0
.include benches/int_loop_net.inc
.control
* ---- the loop: int1 in P2, Tian's two injections at the OTA's inputs ----
alterparam p2on=1
reset
op
let x1cm = 0.5*(v(l1outp)+v(l1outn))
let sacm = 0.5*(v(l1sa)+v(l1sb))
let cmcl = v(l1cmx)
set x1cmv = "$&x1cm"
set sacmv = "$&sacm"
set cmclv = "$&cmcl"
alter @VI1P[acmag] = 1
alter @VI1N[acmag] = 1
ac dec 20 1k 10g
let tv = -(v(l1sb)-v(l1sa))/(v(l1xp)-v(l1xn))
alter @VI1P[acmag] = 0
alter @VI1N[acmag] = 0
alter @II1P[acmag] = 1
alter @II1N[acmag] = 1
ac dec 20 1k 10g
let ti = (i(VI1P)-i(VI1N))/(i(VS1P)-i(VS1N))
alter @II1P[acmag] = 0
alter @II1N[acmag] = 0
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
set fuv = "$&fu"
meas ac phu find tph at=$fuv
set phuv = "$&phu"
let pm = 180 + $phuv
set pmv = "$&pm"
let tpm = tan(pm*pi/180)
let z2 = 1/sqrt((4/(tpm*tpm) + 2)^2 - 4)
let zeta = sqrt(z2)
let ospred = 0
if zeta < 1
  let ospred = 100*exp(-pi*zeta/sqrt(1 - z2))
end
set ospredv = "$&ospred"
echo "pm_int1p2_deg = $pmv"
echo "os_pred_pct = $ospredv"
echo "net_x1_cm_v = $x1cmv"
echo "net_sum_cm_v = $sacmv"
echo "net_cmc_v = $cmclv"
.endc
.end
