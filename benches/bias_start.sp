Levsum bias_start: start-up of bias_wsc on supply ramps of 1 us and 100 us
* VDDA ramps from 0 to its corner value, through 0.5 ohm, starting at 1 us. bias_wsc drives the gates
* of two ota_fc (both integrators; inputs at VCMI, CMC at VBX, outputs on 2 pF), fed from their own
* supply with the same ramp so that power_uw is the bias alone. settle_us: from the end of the ramp
* until VBP, VBPC, VBN, VBNC, VBX, VCMO and VCMI all stay within 1% of their values 30 us later;
* the worse of the two ramps. iref_ua: current of the reference diode at the end of the 100 us ramp.
.param tr=1u
VDDA vdda_src 0 pwl(0 0 1u 0 {1u+tr} {vdd})
RDDA vdda_src VDDA 0.5
VDDO vddo_src 0 pwl(0 0 1u 0 {1u+tr} {vdd})
RDDO vddo_src VDDO 0.5
VSSA VSSA 0 0
* rppd bodies (sub!) to the substrate at ground
.global sub!
VSUB sub! 0 0
XB  VDDA VSSA VBP VBPC VBN VBNC VBX VCMO VCMI bias_wsc
XA1 VDDO VSSA VCMI VCMI O1P O1N VBX VBP VBPC VBN VBNC ota_fc
XA2 VDDO VSSA VCMI VCMI O2P O2N VBX VBP VBPC VBN VBNC ota_fc
C1P O1P 0 2p
C1N O1N 0 2p
C2P O2P 0 2p
C2N O2N 0 2p
.control
save v(VBP) v(VBPC) v(VBN) v(VBNC) v(VBX) v(VCMO) v(VCMI) i(VDDA) v(vdda_src)
set worst = 0
set fail = 0
foreach trv 1e-6 100e-6
  alterparam tr=$trv
  reset
  let tend = 1e-6 + $trv
  let tstop = tend + 30e-6
  tran 10n $&tstop 0 20n
  let tsl = 0
  foreach node VBP VBPC VBN VBNC VBX VCMO VCMI
    let vf = v($node)[length(v($node))-1]
    let e = abs(v($node) - vf)/vf
    meas tran tl when e=0.01 cross=LAST
    if length(tl) < 1
      set fail = 1
    else
      if tl > tsl
        let tsl = tl
      end
    end
  end
  let st = (tsl - tend)*1e6
  if st < 0
    let st = 0
  end
  if st > $worst
    set worst = "$&st"
  end
end
if $fail = 1
  echo "bias_start: a settling measurement failed; no figure printed"
  quit 1
end
* the device's state after the run is that of the last time point
let iref = @n.xb.xmn2.nsg13_lv_nmos[ids]*1e6
let pw = -i(VDDA)[length(time)-1]*v(vdda_src)[length(time)-1]*1e6
echo "settle_us = $worst"
echo "iref_ua = $&iref"
echo "power_uw = $&pw"
.endc
.end
