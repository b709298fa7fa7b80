Levsum test case: Tian's two-injection loop gain on a bilateral loop with a known return ratio
* The combination ota_loop uses, on a loop whose forward input and return side both load the break:
* x has Rin || Cin to ground and controls G, which draws g V(x) from node o (inverting); o has
* Ro || Co, Rf from o to y, Ry from y to ground. Broken at x|y by the series probe VI and the shunt
* probe II into x; VS senses the current into the forward side. Return ratio of g in closed form:
* T = g (1/Rf) / ((Yo + 1/Rf)(Yn + 1/Rf) - 1/Rf^2), Yo = 1/Ro + jwCo, Yn = 1/Rin + jwCin + 1/Ry.
* tests/test_tian.py compares the printed t_re_N, t_im_N with that at each frequency.
.param rin=1k cin=1p ry=2k rf=1k ro=3k co=1p g=10m
VS xx x 0
RIN x 0 {rin}
CIN x 0 {cin}
G1 o 0 x 0 {g}
RO o 0 {ro}
CO o 0 {co}
RF o y {rf}
RY y 0 {ry}
VI xx y dc 0 ac 0
II 0 xx dc 0 ac 0
.control
set num_threads=1
alter @VI[acmag] = 1
ac lin 3 1e6 2e8
let tv = -v(y)/v(xx)
alter @VI[acmag] = 0
alter @II[acmag] = 1
ac lin 3 1e6 2e8
let ti = i(VI)/i(VS)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tr = real(t)
let tim = imag(t)
let f = real(frequency)
let f0 = f[0]
let r0 = tr[0]
let m0 = tim[0]
echo "f_0 = $&f0"
echo "t_re_0 = $&r0"
echo "t_im_0 = $&m0"
let f1 = f[1]
let r1 = tr[1]
let m1 = tim[1]
echo "f_1 = $&f1"
echo "t_re_1 = $&r1"
echo "t_im_1 = $&m1"
let f2 = f[2]
let r2 = tr[2]
let m2 = tim[2]
echo "f_2 = $&f2"
echo "t_re_2 = $&r2"
echo "t_im_2 = $&m2"
let tv1 = real(ac1.tv[0])
echo "tv_re_0 = $&tv1"
.endc
.end
