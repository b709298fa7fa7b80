Levsum bias_start: start-up of bias_wsc on supply ramps of 1 us and 100 us, and from its dead state
* Three runs. Ramps: VDDA ramps from 0 to its corner value, through 0.5 ohm, starting at 1 us, in 1 us
* and in 100 us. Dead state: VDDA is at its corner value from the start while the core is held in its
* zero-current state (NA at VDDA, NB at ground, .ic) by the operating point, and released at t = 0:
* the state the start-up exists for (on a ramp, leakage alone can lift the beta multiplier out of it).
* bias_wsc drives the gates of two ota_fc (both integrators; inputs at VCMI, CMC at VBX, outputs on 2 pF),
* fed from their own supply with the same waveform so that power_uw is the bias alone.
* Each run prints settle_us (from the end of the ramp, or from the release, until VBP, VBPC, VBN, VBNC,
* VBX, VCMO and VCMI all stay within 1% of their values 30 us later), iref_ua (current of the reference
* diode at the end of the run) and vbn_v (VBN then); signoff judges the worst of the three.
* The .ic holds NA and NB only in each run's operating point: in the ramp runs that point has VDDA at 0,
* and the held charge drains within nanoseconds, a microsecond before the ramp begins.
.param tr=1u dead=0
VDDA vdda_src 0 pwl(0 {dead*vdd} 1u {dead*vdd} {1u+tr} {vdd})
RDDA vdda_src VDDA 0.5
VDDO vddo_src 0 pwl(0 {dead*vdd} 1u {dead*vdd} {1u+tr} {vdd})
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
.ic v(xb.na)={vdd} v(xb.nb)=0
.control
save v(VBP) v(VBPC) v(VBN) v(VBNC) v(VBX) v(VCMO) v(VCMI) i(VDDA) v(vdda_src)
set fail = 0
* run 1: 1 us ramp; run 2: 100 us ramp; run 3: dead state released at t = 0
foreach run 1 2 3
  if $run = 1
    alterparam tr=1e-6
    alterparam dead=0
    set tendv = 2e-6
  end
  if $run = 2
    alterparam tr=100e-6
    alterparam dead=0
    set tendv = 101e-6
  end
  if $run = 3
    alterparam tr=1e-6
    alterparam dead=1
    set tendv = 0
  end
  reset
  let tend = $tendv
  let tstop = tend + 30e-6
  tran 10n $&tstop 0 20n
  let tsl = 0
  foreach node VBP VBPC VBN VBNC VBX VCMO VCMI
    let vf = v($node)[length(v($node))-1]
    let e = abs(v($node) - vf)/vf
    * a node within 1% over the whole run (a reference already up in the dead-state run) has no
    * crossing: it counts as settled from the start
    let emax = vecmax(e)
    if emax >= 0.01
      meas tran tl when e=0.01 cross=LAST
      if length(tl) < 1
        set fail = 1
      else
        if tl > tsl
          let tsl = tl
        end
      end
    end
  end
  if $fail = 1
    echo "bias_start: a settling measurement failed in run $run; no figure printed"
    quit 1
  end
  let st = (tsl - tend)*1e6
  if st < 0
    let st = 0
  end
  * the device's state after the run is that of the last time point
  let iref = @n.xb.xmn2.nsg13_lv_nmos[ids]*1e6
  let vbn = v(VBN)[length(time)-1]
  echo "run $run"
  echo "settle_us = $&st"
  echo "iref_ua = $&iref"
  echo "vbn_v = $&vbn"
end
let pw = -i(VDDA)[length(time)-1]*v(vdda_src)[length(time)-1]*1e6
echo "power_uw = $&pw"
.endc
.end
