* budget stand-in bench: one nfet at {vdd}, .op; run by signoff to time its model load per run
* (design review, finding DR-9). The cell nfet_standin is the kit's nfet; the figure is only a load.
vd d 0 {vdd}
vg g 0 0.6
x1 d g 0 nfet_standin
.control
op
let id_ua = -i(vd)*1e6
echo "id_ua = $&id_ua"
.endc
.end
