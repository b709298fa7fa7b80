Levsum bias_boost: bias_wsc's VBN boost is off at the operating point (no loop left on VBN but the replica's)
* The boost: a detector XMND (gate VBN) against the load XMPD drives ND, the gate of the follower XMNF
* whose source is VBN. While VBN is low ND is high and the follower charges VBN; near VBN's level the
* detector wins and pulls ND low. If it did not, the boost would close a loop through ND and VBN with
* a gain that makes it oscillate with light loads on VBN (its crossover ~ loop gain x gm / C).
* Figures: off_margin_mv = VBN - ND at the operating point (the follower's gate under its source);
* boost_loop_atten_db, how far under 0 dB the largest |T| from 100 Hz to 1 GHz lies, of the loop through ND and VBN, from the 2x2
* impedance matrix of those nets with nothing opened: two .ac runs inject a unit current into ND and
* then into VBN (z_dd, z_nd; z_dn, z_nn); with Y = Z^-1, T = -y_dn y_nd / (y_dd y_nn) =
* -z_dn z_nd / (z_dd z_nn), and det Y = y_dd y_nn (1 + T): a loop whose |T| stays well under 1 cannot
* move the poles of the replica's own one-pole diode.
* Load: both OTAs' gates on the lines as in bias_start (inputs at VCMI, CMC at VBX, outputs on 2 pF).
* The operating point: Newton, gmin stepping and source stepping, no transient operating point
* (optran 1 1 1 0 0 0 after each reset); an op or .ac that fails leaves its vectors empty and the deck
* prints no figure and quits 1. The state measured is printed: vbn_v and nd_v.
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
  echo "bias_boost: the operating point did not converge; no figure printed"
  quit 1
end
let vbn = v(VBN)
let nd = v(xb.nd)
let margin = (vbn - nd)*1e3
echo "vbn_v = $&vbn"
echo "nd_v = $&nd"
echo "off_margin_mv = $&margin"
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
  echo "bias_boost: an .ac run gave no vectors; no figure printed"
  quit 1
end
let zdn = v(xb.nd)
let znn = v(VBN)
let t = -(zdn*{$pd}.znd)/({$pd}.zdd*znn)
let tatt = -vecmax(db(t))
echo "boost_loop_atten_db = $&tatt"
.endc
.end
