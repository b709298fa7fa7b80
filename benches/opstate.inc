* Levsum start state of the transient benches (the modulator, XDUT levsum_mod, and the int1 rig, XDUT
* int1_rig, share the instance names). A transient starts from the operating state of its first phase,
* P2 (CLK low): the nodes that see only capacitors and gates there are set by .ic, which holds them in
* the operating point and frees them at t = 0; no simulator shunt decides where they sit:
* - integrator outputs at VCMO and summing nodes at VCMI (the integrators start cleared: x1 = x2 = 0);
* - each CMC node at VBX: the switched-capacitor CMFB settles where out_cm - CMC = VCMO - VBX, so
*   out_cm = VCMO puts CMC at VBX (its CM-control sinks then carry their replica current).
* The bench reads VCMO, VCMI and VBX from a first operating point of the bias (their DC paths are the
* bias's own) and sets ic_vcmo, ic_vcmi and ic_vbx with alterparam before the transient; the values
* below are only the starting guesses of that first point.
.param ic_vcmo={0.47*vdd} ic_vcmi={0.25*vdd} ic_vbx=0.37
.ic v(xdut.x1p)={ic_vcmo} v(xdut.x1n)={ic_vcmo} v(xdut.x2p)={ic_vcmo} v(xdut.x2n)={ic_vcmo}
.ic v(xdut.xi1.sa)={ic_vcmi} v(xdut.xi1.sb)={ic_vcmi} v(xdut.xi2.ta)={ic_vcmi} v(xdut.xi2.tb)={ic_vcmi}
.ic v(xdut.xi1.cmc)={ic_vbx} v(xdut.xi2.cmc)={ic_vbx}
.nodeset v(xdut.vcmo)={0.47*vdd} v(xdut.vcmi)={0.25*vdd} v(xdut.vbx)=0.37
