Levsum cmfb_tau: on-resistance and time constant of cmfb_sc's transmission gates
* One transmission gate of cmfb_sc (all sixteen are alike: NMOS 1.5u/0.5u with its gate at VDDA,
* PMOS 1.5u/0.13u with its gate at 0; NMOS body at VSSA, PMOS n-well at VDDA), 5 mV across it while
* the common node sweeps 0 to 1 V; Ron = 5 mV / I, as ron_switches measures the other switch kinds.
* The gates pass VBX (~0.32-0.35 V), CMC, VCMO (0.47 VDDA) and the outputs (VCMO +-0.2 V): the worst
* Ron over 0.2 to 0.8 V times the switched capacitor CC (0.1 pF) is the time constant, tau_ns, against
* the plan's 2 ns at slow_1p08V_0C. Keep the sizes in step with cells/cmfb_sc.spice.
*   ron_max_kohm  worst Ron over 0.2 to 0.8 V;  ron_vcmo_kohm  Ron at VCMO;  tau_ns  ron_max x 0.1 pF
VDDA vdda_src 0 {vdd}
RDDA vdda_src VDDA 0.5
VSW a 0 0
VT t a 5m
XN t VDDA a 0 sg13_lv_nmos w=1.5u l=0.5u ng=1 m=1
XP t 0 a VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
.control
dc VSW 0 1.0 0.01
let r = 5m/abs(i(VT))
let vcmo = 0.47*v(VDDA)[0]
meas dc rmax max r from=0.2 to=0.8
set rmaxv = "$&rmax"
meas dc rcm find r at=$&vcmo
set rcmv = "$&rcm"
let ronk = $rmaxv/1000
let rcmk = $rcmv/1000
let tau = $rmaxv*0.1e-12*1e9
echo "ron_max_kohm = $&ronk"
echo "ron_vcmo_kohm = $&rcmk"
echo "tau_ns = $&tau"
.endc
.end
