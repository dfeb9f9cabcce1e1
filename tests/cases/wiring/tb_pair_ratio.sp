* Pair bench stand-in of the fixture run
.include cells.spice
.param i_r8=5u
Vvdd vdd 0 {vdd}
Ir8_ref vdd r8_ref {i_r8}
Vr8_d1 r8_ref r8_d1 0
xr8 r8_d1 r8_d1 r8_d2 0 0 0 nfet_pair_1_8
Er8_d1 r8_copy 0 r8_d1 0 1
Vr8_d2 r8_copy r8_d2 0

* Stand-in for the kit's nfet
* A resistor from drain to source, with the process in rdev and a temperature coefficient.
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 pd=0 as=0 ps=0
r1 d s {rdev*l/w} tc1=4e-3
.ends

.control
op
let r8_i1 = i(vr8_d1)
let r8_ratio = i(vr8_d2)/r8_i1
let r8_err = 100*(r8_ratio - 1)
let r8_abs = abs(r8_err)
let r8_i1_ua = 1e6*r8_i1
echo nfet_pair_1_8_d1_ua = $&r8_i1_ua
echo nfet_pair_1_8_d2_err_pct = $&r8_err
echo nfet_pair_1_8_d2_err_abs_pct = $&r8_abs
.endc
.end
