* budget: SKY130 combined library through .lib, tt; one nfet, .op
* The figure is the time to read the models (design review, finding DR-9); the device is only a load.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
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
