Levsum bias_dc: bias_wsc has one DC state: the operating points from all nets at zero and at the supply agree
* Two operating points of bias_wsc alone (its lines carry only gates and capacitors, no DC load): the
* first with every net of the cell set (.nodeset) to 0 V, the second with every net set to VDDA. A
* second DC state (a latch, or the beta multiplier's zero-current state left open by the start-up) is a
* second solution that one of the two starts can reach.
* The nets: the ports VBP VBPC VBN VBNC VBX VCMO VCMI and the inner nets NA NB NC1 ND NF NR RD1 SU YN
* YP YX, every net of the cell; a net added to the cell must be added to the .nodeset.
* How each op converges: Newton from the nodeset, and if that fails dynamic gmin stepping, which starts
* from the same nodeset (the log says "Starting dynamic gmin stepping"). Source stepping (it starts from
* zero supply, so from neither start) and the transient operating point (it passes off whatever state
* its 10 us reach as an operating point) are off: optran 1 1 0 0 0 0, given after each reset, which
* restores the defaults. An op that does not converge leaves its vectors empty: the deck then prints no
* figure and quits 1.
* Figures: state_diff_mv, the largest difference of the seven lines and of NB (the reference diode's
* gate) between the two points; iref_diff_pct, the difference of the reference current (XMN2's) in %
* of its value from zero; and each point's VBN and reference current, the state measured.
XB  VDDA VSSA VBP VBPC VBN VBNC VBX VCMO VCMI bias_wsc
VDDA VDDA 0 {vdd}
VSSA VSSA 0 0
* rppd bodies (sub!) to the substrate at ground
.global sub!
VSUB sub! 0 0
.param vsf=0
.nodeset v(VBP)={vsf*vdd} v(VBPC)={vsf*vdd} v(VBN)={vsf*vdd} v(VBNC)={vsf*vdd} v(VBX)={vsf*vdd} v(VCMO)={vsf*vdd} v(VCMI)={vsf*vdd}
+ v(xb.na)={vsf*vdd} v(xb.nb)={vsf*vdd} v(xb.nc1)={vsf*vdd} v(xb.nd)={vsf*vdd} v(xb.nf)={vsf*vdd} v(xb.nr)={vsf*vdd} v(xb.rd1)={vsf*vdd}
+ v(xb.su)={vsf*vdd} v(xb.yn)={vsf*vdd} v(xb.yp)={vsf*vdd} v(xb.yx)={vsf*vdd}
.control
* point 1: every net from 0 V
alterparam vsf=0
reset
optran 1 1 0 0 0 0
op
* a failed op leaves zero-length vectors, on which a test of 'length < 1' is no more true than one
* of 'length > 0': only a true 'length > 0' counts as converged
set ok = 0
if length(v(VBN)) > 0
  set ok = 1
end
if $ok = 0
  echo "bias_dc: the operating point from 0 V did not converge; no figure printed"
  quit 1
end
* the first point's values, kept as variables across the second analysis
set z_vbp = $&v(VBP)
set z_vbpc = $&v(VBPC)
set z_vbn = $&v(VBN)
set z_vbnc = $&v(VBNC)
set z_vbx = $&v(VBX)
set z_vcmo = $&v(VCMO)
set z_vcmi = $&v(VCMI)
set z_nb = $&v(xb.nb)
set z_iref = $&@n.xb.xmn2.nsg13_lv_nmos[ids]
* point 2: every net from VDDA
alterparam vsf=1
reset
optran 1 1 0 0 0 0
op
* a failed op leaves zero-length vectors, on which a test of 'length < 1' is no more true than one
* of 'length > 0': only a true 'length > 0' counts as converged
set ok = 0
if length(v(VBN)) > 0
  set ok = 1
end
if $ok = 0
  echo "bias_dc: the operating point from VDDA did not converge; no figure printed"
  quit 1
end
let s_iref = @n.xb.xmn2.nsg13_lv_nmos[ids]
let d = vector(8)
let d[0] = abs(v(VBP) - $z_vbp)
let d[1] = abs(v(VBPC) - $z_vbpc)
let d[2] = abs(v(VBN) - $z_vbn)
let d[3] = abs(v(VBNC) - $z_vbnc)
let d[4] = abs(v(VBX) - $z_vbx)
let d[5] = abs(v(VCMO) - $z_vcmo)
let d[6] = abs(v(VCMI) - $z_vcmi)
let d[7] = abs(v(xb.nb) - $z_nb)
let dmv = vecmax(d)*1e3
let dip = abs(s_iref - $z_iref)/$z_iref*100
let vbn0 = $z_vbn
let vbn1 = v(VBN)
let i0 = $z_iref*1e6
let i1 = s_iref*1e6
echo "vbn_zero_v = $&vbn0"
echo "vbn_supply_v = $&vbn1"
echo "iref_zero_ua = $&i0"
echo "iref_supply_ua = $&i1"
echo "state_diff_mv = $&dmv"
echo "iref_diff_pct = $&dip"
.endc
.end
