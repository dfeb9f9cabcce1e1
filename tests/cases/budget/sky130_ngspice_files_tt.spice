* budget: SKY130 ngspice library, the files of its tt section included one by one; one nfet, .op
* The same files as `.lib ... ngspice/sky130.lib.spice tt`, in the section's order.
.param mc_mm_switch=0
.param mc_pr_switch=0
.include $PDK_ROOT/sky130A/libs.tech/ngspice/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical.spice
.include $PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice
.include $PDK_ROOT/sky130A/libs.tech/ngspice/corners/tt/specialized_cells.spice
vd d 0 1.8
vg g 0 0.9
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.control
set num_threads=1
op
let id_a = -i(vd)
echo "id_a = $&id_a"
.endc
.end
