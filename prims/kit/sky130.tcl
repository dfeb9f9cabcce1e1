# SKY130 kit adapter: the kit facts the generators use (device generators, layers, rule values,
# taps, vias, xschem symbols). No generator names a device or a layer of a kit; they ask this
# file through prims/lib.tcl (krab::kit::*). Rule values in um are from the SkyWater SKY130 design
# rules as Magic's sky130A tech file states them (section "drc" of that file); each is the minimum
# the generators space by, with the margin named where one is added.
namespace eval ::krab::kit::sky130 {
    # Magic tech the adapter draws with, the kit's folders under $PDK_ROOT, and the Tcl namespace
    # of the kit's Magic device procedures (sky130::<device>_defaults, _check, _draw)
    variable tech sky130A
    variable pdk sky130A
    variable devlib sky130

    # Layers the generators draw their own wiring on: metal1 (device stripes, rings), metal2 (buses),
    # metal3 (columns and port stubs), as Magic's sky130A tech names them.
    variable layers {m1 metal1 m2 metal2 m3 metal3}
    # Layers of a unit device cell as its .mag stores them: m1, everything that is metal1 (a
    # contact's area is stored as the contact's type); outline, what sets the device's extent.
    variable unit_layers {
        m1      {metal1 viali}
        outline {metal1 viali poly ndiff pdiff ndiffc pdiffc}
    }

    # MOS roles a generator may ask for (-device); gencell = Magic device procedure of the kit,
    # symbol/model = the kit's xschem symbol and model name, wmin/lmin = the kit's minimum sizes.
    variable mos {
        nmos     {gencell sky130_fd_pr__nfet_01v8     type n symbol sky130_fd_pr/nfet_01v8.sym     model nfet_01v8     wmin 0.42 lmin 0.15}
        nmos_lvt {gencell sky130_fd_pr__nfet_01v8_lvt type n symbol sky130_fd_pr/nfet_01v8_lvt.sym model nfet_01v8_lvt wmin 0.42 lmin 0.15}
        pmos     {gencell sky130_fd_pr__pfet_01v8     type p symbol sky130_fd_pr/pfet_01v8.sym     model pfet_01v8     wmin 0.42 lmin 0.15}
        pmos_lvt {gencell sky130_fd_pr__pfet_01v8_lvt type p symbol sky130_fd_pr/pfet_01v8_lvt.sym model pfet_01v8_lvt wmin 0.42 lmin 0.35}
        pmos_hvt {gencell sky130_fd_pr__pfet_01v8_hvt type p symbol sky130_fd_pr/pfet_01v8_hvt.sym model pfet_01v8_hvt wmin 0.42 lmin 0.15}
    }

    # Rule values in um.
    variable rules {
        grid        0.005
        unit_space  0.27
        tap_space   0.27
        ring_width  0.50
        ring_min    0.41
        nwell_over  0.18
        m1_w        0.14
        m1_s        0.14
        m2_w        0.14
        m2_s        0.14
        m3_w        0.30
        m3_s        0.30
        bus_w       0.38
        route_pitch 0.56
        col_w       0.40
        col_pitch   1.12
        margin      0.60
        riser_w     0.23
        m1_overlap  0.05
        m1_area     0.083
    }
    # unit_space: diffusion to diffusion (difftap.3) between two unit devices of a row.
    # tap_space: diffusion to tap (difftap.3); the ring keeps `margin` (more than this) to the devices.
    # ring_width: tap stripe width of a guard ring, default; ring_min: a 0.17 um contact with 0.12 um
    #   of tap each side (licon.5a / difftap.8 as Magic sky130A states them).
    # nwell_over: n-well enclosure of p diffusion and n tap (nwell.5, difftap.8).
    # bus_w: width of every m2 bus and m3 column stub, over a via1 (0.26 + 2 x 0.03, via.4a) and a
    #   via2 (0.28 + 2 x 0.045, via2.4); route_pitch: bus pitch, bus_w + m2 spacing with margin.
    # col_w / col_pitch: m3 columns (met3.1 0.30, met3.2 0.30) on twice the route pitch.
    # riser_w: metal1 from a gate pad to its bus, as wide as the device's own metal1 stripes;
    #   m1_overlap: how far a dummy's shorting metal1 reaches down into its stripes.
    # m1_area: metal1 minimum area in um2 (met1.6).
}

# The device cell of the kit for ROLE with finger width W, length L and NF fingers, with a
# gate contact on top only (botc 0), no guard ring of its own (our ring surrounds the array),
# metal1 on every source, drain and gate contact.
proc krab::kit::sky130::mos_params {role w l nf} {
    return [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 full_metal 1 \
                viasrc 100 viadrn 100 viagate 100 diffcov 100 polycov 100]
}

# The xschem instance of one unit: symbol, pin map (symbol pin -> terminal) and attributes.
# The kit symbol's W is the total width of all fingers and nf the finger count.
proc krab::kit::sky130::mos_symbol {role w l nf} {
    variable mos
    set d [dict get $mos $role]
    set wt [krab::fmt [expr {$w * $nf}]]
    return [list symbol [dict get $d symbol] \
                pins {D d G g S s B b} \
                params [list L [krab::fmt $l] W $wt nf $nf mult 1 model [dict get $d model] spiceprefix X]]
}

# Paint a stripe of substrate (p) or well (n) tap with contacts and metal1 over the rectangle
# (um). SKY130: diffusion tap, its contacts to local interconnect, li, mcon and metal1 stacked.
proc krab::kit::sky130::tap {type x1 y1 x2 y2} {
    if {$type eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    set c 0.17 ;# licon.1 contact width
    set w [expr {min($x2 - $x1, $y2 - $y1)}]
    if {$w < 0.41 - 1e-9} { error "tap stripe narrower than 0.41 um" }
    # contact stripe along the long side, centred; li (li.5: 0.08 over the contact at its ends)
    if {$x2 - $x1 >= $y2 - $y1} {
        set cy [expr {($y1 + $y2) / 2.0}]
        set cr [list [expr {$x1 + 0.12}] [expr {$cy - $c/2}] [expr {$x2 - 0.12}] [expr {$cy + $c/2}]]
    } else {
        set cx [expr {($x1 + $x2) / 2.0}]
        set cr [list [expr {$cx - $c/2}] [expr {$y1 + 0.12}] [expr {$cx + $c/2}] [expr {$y2 - 0.12}]]
    }
    krab::paint $diff $x1 $y1 $x2 $y2
    krab::paint locali {*}[krab::grow $cr 0.08]
    krab::paint $cont {*}$cr
    krab::paint viali {*}$cr
    krab::paint metal1 {*}[krab::grow $cr 0.06]
}

# via1 (metal1 to metal2) and via2 (metal2 to metal3) centred at (x, y), with their metal pads.
proc krab::kit::sky130::via1 {x y} {
    krab::paint metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    krab::paint metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    krab::paint via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc krab::kit::sky130::via2 {x y} {
    krab::paint metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    krab::paint metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    krab::paint via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# n-well over a rectangle (um): the well of p devices and of an n-tap ring.
proc krab::kit::sky130::nwell {x1 y1 x2 y2} {
    krab::paint nwell $x1 $y1 $x2 $y2
}
