Levsum int1_op_tran, first deck: the operating point of ota_loop's frozen loop networks
* The first of int1_op_tran's two decks (python/levsum/rigbench.py runs both): ota_loop's frozen loop
* networks (benches/int_loop_net.inc, int1 and int2, in P2) alone, at their operating point, the one
* ota_ac, ota_loop, int1_overshoot and int1_psr measure in. It prints int1's P2 network's levels, which
* the second deck (benches/int1_op_tran.sp, the clocked rig) compares its own nodes against:
*   net_x1_cm_v   x1's common mode (the OTA's outputs)
*   net_sum_cm_v  the summing nodes' common mode
*   net_cmc_v     the CMFB's CMC node
.global sub!
VSUB sub! 0 0
.include benches/int_loop_net.inc
.control
op
let x1cm = 0.5*(v(l1outp) + v(l1outn))
let sacm = 0.5*(v(l1sa) + v(l1sb))
let cmc = v(l1cmx)
echo "net_x1_cm_v = $&x1cm"
echo "net_sum_cm_v = $&sacm"
echo "net_cmc_v = $&cmc"
.endc
.end
