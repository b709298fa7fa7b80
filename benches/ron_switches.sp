* ron_switches: on-resistance of the Levsum switch kinds over their pass range (review item plan-3)
* Each switch is held on (NMOS gate at VDDD, PMOS gate at VSSD) with 5 mV across it; the common node
* is swept from 0 to VDDA and Ron = 5 mV / I. NMOS bodies at VSSA, PMOS bodies (n-well) at VDDA.
* tau = Ron max over the switch's pass range times the capacitor it charges. Sizes are the ones
* proposed in the Levsum switch table; the refsw devices are the ones in the refsw cell.

VDDA vdda_src 0 {vdd}
RDDA vdda_src VDDA 0.5
VDDD vddd_src 0 {vddd}
RDDD vddd_src VDDD 0.5
VSW a 0 0

* refsw PMOS to VREFP (0.85 V), one half-plate switch
VPR pr a 5m
XPR1 pr 0 a VDDA sg13_lv_pmos w=6u l=0.13u ng=2 m=1
* refsw NMOS to VREFN (0.35 V)
VNR nr a 5m
XNR1 nr VDDD a 0 sg13_lv_nmos w=4u l=0.2u ng=2 m=1
* (a) int1 input sampling TG, 0.475-0.725 V, Cs 0.5 pF
VTA ta a 5m
XTA1 ta VDDD a 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XTA2 ta 0 a VDDA sg13_lv_pmos w=5u l=0.13u ng=1 m=1
* (b) summing-node NMOS, 0.30-0.40 V, up to 4 pF
VSB sb a 5m
XSB1 sb VDDD a 0 sg13_lv_nmos w=10u l=0.2u ng=2 m=1
* (c) output-side TG, 0.3-0.8 V, 4 pF
VTC tc a 5m
XTC1 tc VDDD a 0 sg13_lv_nmos w=32u l=0.5u ng=8 m=1
XTC2 tc 0 a VDDA sg13_lv_pmos w=32u l=0.13u ng=8 m=1
* (d) Cs2 bottom plate TG, 0.3-0.8 V, 0.6 pF
VTD td a 5m
XTD1 td VDDD a 0 sg13_lv_nmos w=6u l=0.5u ng=2 m=1
XTD2 td 0 a VDDA sg13_lv_pmos w=6u l=0.13u ng=2 m=1
* (e) reset TG across Cint1 / Cint2, 0.3-0.8 V
VTE te a 5m
XTE1 te VDDD a 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XTE2 te 0 a VDDA sg13_lv_pmos w=4u l=0.13u ng=1 m=1

.control
dc VSW 0 1.32 0.01
let r_pr = 5m/abs(i(VPR))
let r_nr = 5m/abs(i(VNR))
let r_ta = 5m/abs(i(VTA))
let r_sb = 5m/abs(i(VSB))
let r_tc = 5m/abs(i(VTC))
let r_td = 5m/abs(i(VTD))
let r_te = 5m/abs(i(VTE))
set wr_singlescale
set wr_vecnames
wrdata ron.dat r_pr r_nr r_ta r_sb r_tc r_td r_te
meas dc ron_refp_ohm find r_pr at=0.85
meas dc ron_refn_ohm find r_nr at=0.35
meas dc ron_a_ohm max r_ta from=0.475 to=0.725
meas dc ron_b_ohm max r_sb from=0.30 to=0.40
meas dc ron_c_ohm max r_tc from=0.30 to=0.80
meas dc ron_d_ohm max r_td from=0.30 to=0.80
meas dc ron_e_ohm max r_te from=0.30 to=0.80
let tau_refp_ns = ron_refp_ohm*0.5e-12*1e9
let tau_refn_ns = ron_refn_ohm*0.5e-12*1e9
let tau_a_ns = ron_a_ohm*0.5e-12*1e9
let tau_b_ns = ron_b_ohm*4e-12*1e9
let tau_c_ns = ron_c_ohm*4e-12*1e9
let tau_d_ns = ron_d_ohm*0.6e-12*1e9
let tau_e_ns = ron_e_ohm*4e-12*1e9
echo "tau_refp_ns = $&tau_refp_ns"
echo "tau_refn_ns = $&tau_refn_ns"
echo "tau_a_ns = $&tau_a_ns"
echo "tau_b_ns = $&tau_b_ns"
echo "tau_c_ns = $&tau_c_ns"
echo "tau_d_ns = $&tau_d_ns"
echo "tau_e_ns = $&tau_e_ns"
.endc
.end
