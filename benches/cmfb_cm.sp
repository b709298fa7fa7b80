Levsum cmfb_cm: output common mode held by cmfb_sc over 20 clock cycles
* ota_fc with cmfb_sc and bias_wsc, in the first integrator's integration-phase network (Cint1 4 pF
* feedback, Cs + Cr 1.5 pF on each summing node, C3 2 pF to VCMI per output). The CMFB is clocked by
* bench phases P1D, P2D and their complements on VDDD (10 MHz, 50 ohm, 0.2 ns edges; P1D high 1 to
* 48.5 ns, P2D high 51 to 98.5 ns). The summing nodes have bench-only 1 Gohm paths to VCMI (5 ms, off
* over the run) and CMC a 1 Gohm path for its operating point. cm_err_p1_mv and cm_err_p2_mv: worst
* |output CM - VCMO| at the end of P1D and of P2D over cycles 10 to 19.
VDDA vdda_src 0 {vdd}
RDDA vdda_src VDDA 0.5
VSSA VSSA 0 0
* rppd bodies (sub!) to the substrate at ground
.global sub!
VSUB sub! 0 0
VP1D  p1d_s 0 pulse(0 {vddd} 1n 0.2n 0.2n 47.3n 100n)
RP1D  p1d_s P1D 50
VP1DB p1db_s 0 pulse({vddd} 0 1n 0.2n 0.2n 47.3n 100n)
RP1DB p1db_s P1DB 50
VP2D  p2d_s 0 pulse(0 {vddd} 51n 0.2n 0.2n 47.3n 100n)
RP2D  p2d_s P2D 50
VP2DB p2db_s 0 pulse({vddd} 0 51n 0.2n 0.2n 47.3n 100n)
RP2DB p2db_s P2DB 50
XB  VDDA VSSA VBP VBPC VBN VBNC VBX VCMO VCMI bias_wsc
XA  VDDA VSSA SNP SNN OUTP OUTN CMC VBP VBPC VBN VBNC ota_fc
XF  VDDA VSSA OUTP OUTN CMC VBX VCMO P1D P1DB P2D P2DB cmfb_sc
CFP OUTN SNP 4p
CFN OUTP SNN 4p
CSP SNP 0 1.5p
CSN SNN 0 1.5p
C3P OUTP VCMI 2p
C3N OUTN VCMI 2p
RDP SNP VCMI 1g
RDN SNN VCMI 1g
* starting guesses for the operating point (it does not converge from zero at slow_1p08V_0C)
.nodeset v(VBP)={vdd-0.55} v(VBPC)={vdd-0.72} v(VBN)=0.32 v(VBNC)=0.52 v(VBX)=0.35
.nodeset v(VCMO)={0.47*vdd} v(VCMI)={0.25*vdd} v(OUTP)={0.47*vdd} v(OUTN)={0.47*vdd} v(CMC)=0.35
ECM cmdc 0 vol='V(VBX) + 0.5*(V(OUTP)+V(OUTN)) - V(VCMO)'
RCM cmdc CMC 1g
.control
save v(OUTP) v(OUTN) v(VCMO) v(CMC)
tran 0.1n 2u 0 0.5n
let cm = (v(OUTP)+v(OUTN))/2 - v(VCMO)
let e1 = 0
let e2 = 0
set fail = 0
meas tran a find cm at=1048n
meas tran b find cm at=1098n
if length(a) < 1 or length(b) < 1
  set fail = 1
else
  if abs(a) > e1
    let e1 = abs(a)
  end
  if abs(b) > e2
    let e2 = abs(b)
  end
end
meas tran a find cm at=1148n
meas tran b find cm at=1198n
if length(a) < 1 or length(b) < 1
  set fail = 1
else
  if abs(a) > e1
    let e1 = abs(a)
  end
  if abs(b) > e2
    let e2 = abs(b)
  end
end
meas tran a find cm at=1248n
meas tran b find cm at=1298n
if length(a) < 1 or length(b) < 1
  set fail = 1
else
  if abs(a) > e1
    let e1 = abs(a)
  end
  if abs(b) > e2
    let e2 = abs(b)
  end
end
meas tran a find cm at=1348n
meas tran b find cm at=1398n
if length(a) < 1 or length(b) < 1
  set fail = 1
else
  if abs(a) > e1
    let e1 = abs(a)
  end
  if abs(b) > e2
    let e2 = abs(b)
  end
end
meas tran a find cm at=1448n
meas tran b find cm at=1498n
if length(a) < 1 or length(b) < 1
  set fail = 1
else
  if abs(a) > e1
    let e1 = abs(a)
  end
  if abs(b) > e2
    let e2 = abs(b)
  end
end
meas tran a find cm at=1548n
meas tran b find cm at=1598n
if length(a) < 1 or length(b) < 1
  set fail = 1
else
  if abs(a) > e1
    let e1 = abs(a)
  end
  if abs(b) > e2
    let e2 = abs(b)
  end
end
meas tran a find cm at=1648n
meas tran b find cm at=1698n
if length(a) < 1 or length(b) < 1
  set fail = 1
else
  if abs(a) > e1
    let e1 = abs(a)
  end
  if abs(b) > e2
    let e2 = abs(b)
  end
end
meas tran a find cm at=1748n
meas tran b find cm at=1798n
if length(a) < 1 or length(b) < 1
  set fail = 1
else
  if abs(a) > e1
    let e1 = abs(a)
  end
  if abs(b) > e2
    let e2 = abs(b)
  end
end
meas tran a find cm at=1848n
meas tran b find cm at=1898n
if length(a) < 1 or length(b) < 1
  set fail = 1
else
  if abs(a) > e1
    let e1 = abs(a)
  end
  if abs(b) > e2
    let e2 = abs(b)
  end
end
meas tran a find cm at=1948n
meas tran b find cm at=1998n
if length(a) < 1 or length(b) < 1
  set fail = 1
else
  if abs(a) > e1
    let e1 = abs(a)
  end
  if abs(b) > e2
    let e2 = abs(b)
  end
end
if $fail = 1
  echo "cmfb_cm: a measurement failed; no figure printed"
  quit 1
end
let e1 = e1*1000
let e2 = e2*1000
echo "cm_err_p1_mv = $&e1"
echo "cm_err_p2_mv = $&e2"
.endc
.end
