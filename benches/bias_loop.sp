Levsum bias_loop: loop gain and phase margin of bias_wsc's VBN loop (replica drain ND, follower, VBN), .ac
* The loop: XMNN (gate VBN) sinks against XMP3's 5 uA at the replica's drain ND, which drives the
* follower XMNF whose source is VBN. It closes through two nets, ND and VBN, so its loop gain follows
* from the 2x2 impedance matrix of those nets, with nothing opened: two .ac runs inject a unit current
* into ND and then into VBN, giving z_dd, z_nd and z_dn, z_nn; with Y = Z^-1 the loop gain is
* T = -y_dn y_nd / (y_dd y_nn) = -z_dn z_nd / (z_dd z_nn), and det Y = y_dd y_nn (1 + T) = 0 gives
* the closed loop's poles. Check of the reading: T's phase at 1 kHz must be within 20 deg of 0
* (negative feedback); a loop that has no unity-gain crossing below 1 GHz gives no figure.
* Load: both OTAs' gates on the lines as in bias_start (inputs at VCMI, CMC at VBX, outputs on 2 pF): the
* fixed sinks' 90-160 pF on VBN are the loop's dominant pole. The comparator's tail adds a little more
* on VBN in the modulator, which raises the margin.
* The operating point: Newton, gmin stepping and source stepping, no transient operating point
* (optran 1 1 1 0 0 0 after each reset); an op that fails leaves its vectors empty and the deck prints
* no figure and quits 1. The state measured is printed: vbn_v and nd_v.
* Figures: a0_db (|T| at 1 kHz), fc_mhz (unity-gain frequency), pm_deg (180 deg + T's phase there).
XB  VDDA VSSA VBP VBPC VBN VBNC VBX VCMO VCMI bias_wsc
XA1 VDDA VSSA VCMI VCMI O1P O1N VBX VBP VBPC VBN VBNC ota_fc
XA2 VDDA VSSA VCMI VCMI O2P O2N VBX VBP VBPC VBN VBNC ota_fc
C1P O1P 0 2p
C1N O1N 0 2p
C2P O2P 0 2p
C2N O2N 0 2p
VDDA VDDA 0 {vdd}
VSSA VSSA 0 0
* rppd bodies (sub!) to the substrate at ground
.global sub!
VSUB sub! 0 0
* the two test currents (no DC): into ND (inner net of the cell) and into VBN
.param ind=1 invbn=0
IND 0 xb.nd dc 0 ac {ind}
INVBN 0 VBN dc 0 ac {invbn}
.control
* run 1: unit current into ND
alterparam ind=1
alterparam invbn=0
reset
optran 1 1 1 0 0 0
op
set ok = 0
if length(v(VBN)) > 0
  set ok = 1
end
if $ok = 0
  echo "bias_loop: the operating point did not converge; no figure printed"
  quit 1
end
let vbn = v(VBN)
let nd = v(xb.nd)
echo "vbn_v = $&vbn"
echo "nd_v = $&nd"
ac dec 40 100 1g
set pd = $curplot
let zdd = v(xb.nd)
let znd = v(VBN)
* run 2: unit current into VBN
alterparam ind=0
alterparam invbn=1
reset
optran 1 1 1 0 0 0
ac dec 40 100 1g
set ok = 0
if length(v(VBN)) > 0
  set ok = 1
end
if $ok = 0
  echo "bias_loop: the second .ac gave no vectors; no figure printed"
  quit 1
end
let zdn = v(xb.nd)
let znn = v(VBN)
let t = -(zdn*{$pd}.znd)/({$pd}.zdd*znn)
let tm = mag(t)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac a0_db find tdb at=1e3
meas ac ph_lf find tph at=1e3
meas ac fc when tm=1 fall=1
meas ac ph_c find tph when tm=1 fall=1
set ok = 0
if length(fc) > 0
  if length(ph_c) > 0
    if length(a0_db) > 0
      if length(ph_lf) > 0
        set ok = 1
      end
    end
  end
end
if $ok = 0
  echo "bias_loop: no unity-gain crossing (or no low-frequency gain); no figure printed"
  quit 1
end
if abs(ph_lf) > 20
  echo "bias_loop: the loop's phase at 1 kHz is not that of negative feedback; no figure printed"
  quit 1
end
let fcm = fc/1e6
let pm = 180 + ph_c
echo "fc_mhz = $&fcm"
echo "pm_deg = $&pm"
.endc
.end
