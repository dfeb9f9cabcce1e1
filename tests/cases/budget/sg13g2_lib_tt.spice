* budget: IHP SG13G2 through .lib: typical MOS lv, HBT, resistor and capacitor sections; one nfet, .op
* The figure is the time to read the models (design review, finding DR-9); the device is only a load.
* sourcepath and the osdi models come from the kit's .spiceinit, copied beside this deck (PDK=ihp-sg13g2).
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
vd d 0 1.2
vg g 0 0.6
xm1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
.control
set num_threads=1
op
let id_a = -i(vd)
echo "id_a = $&id_a"
.endc
.end
