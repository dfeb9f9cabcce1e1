# IHP SG13G2 kit adapter
namespace eval ::krab::kit::sg13g2 {
    # Magic tech, kit folder, device library
    variable tech ihp-sg13g2
    variable pdk ihp-sg13g2
    variable devlib sg13g2

    # Wiring layers
    variable layers {m1 metal1 m2 metal2 m3 metal3}

    # Layers of a unit's .mag
    # The kit has no local interconnect: a contact's area is stored as the contact's type and
    # counts as metal1.
    variable unit_layers {
        m1      {metal1 ndiffc pdiffc polycont}
        outline {metal1 poly ndiff pdiff ndiffc pdiffc polycont}
        diffusion {ndiff pdiff ndiffc pdiffc}
    }

    # Tap stripes without metal1
    # Every contact here lands on metal1, so the array has no tap stripe that its metal1 risers
    # may cross.
    variable local_taps 0

    # MOS roles
    variable mos {
        nmos {gencell sg13_lv_nmos type n symbol sg13g2_pr/sg13_lv_nmos.sym model sg13_lv_nmos wmin 0.15 lmin 0.13}
        pmos {gencell sg13_lv_pmos type p symbol sg13g2_pr/sg13_lv_pmos.sym model sg13_lv_pmos wmin 0.15 lmin 0.13}
    }

    # Rule values in um
    # They come from the rules in Magic's ihp-sg13g2 tech file. unit_space is Act.b (0.21 um)
    # raised to M1.e (0.22 um), the spacing of metal1 wider than 0.3 um. tap_space is pSD.i and
    # pSD.j with pSD.d1 and pSD.c1, from a gate to a tap of the other implant (0.33 um).
    # ring_min is a 0.16 um contact with 0.07 um of tap each side (Cnt.a, Cnt.c). nwell_over is
    # NW.c, NW.d and NW.e at once (0.31 um). Magic draws a via as the cut and 0.005 um more each
    # side, 0.2 um (V1.a, V2.a); bus_w covers it with 0.05 um of metal each side (V1.c1, M2.c1).
    # route_pitch is bus_w plus the metal2 spacing (M2.b) with margin. col_w and col_pitch keep
    # the sky130 adapter's values, over M3.e's 0.24 um for wide lines. m1_area is M1.d, in um2.
    # device_grid is the 10 nm grid of finger widths, off which the kit's parametric cells draw
    # fingers without contacts. latchup_reach is LU.a and LU.b, 20 um from the tap, counted here
    # from the centre line of a ring_min tap. Magic grows the tap diffusion by 20 um to check it.
    variable rules {
        grid        0.005
        device_grid 0.01
        unit_space  0.22
        tap_space   0.33
        ring_width  0.50
        ring_min    0.30
        nwell_over  0.31
        m1_w        0.16
        m1_s        0.18
        m2_w        0.20
        m2_s        0.21
        m3_w        0.20
        m3_s        0.21
        bus_w       0.30
        route_pitch 0.56
        col_w       0.40
        col_pitch   1.12
        margin      0.60
        riser_w     0.26
        m1_overlap  0.05
        m1_area     0.09
        latchup_reach 20.15
    }
}

# Device generator parameters
# The unit has gate contacts on top only and no guard ring of its own.
proc krab::kit::sg13g2::mos_params {role w l nf} {
    return [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 full_metal 1 \
                viasrc 0 viadrn 0 viagate 0 diffcov 100 polycov 100 doports 0]
}

# xschem instance of one unit
# The kit symbol's w is the total width of all fingers, ng their number.
proc krab::kit::sg13g2::mos_symbol {role w l nf} {
    variable mos
    set device [dict get $mos $role]
    set total_width [krab::fmt [expr {$w * $nf}]]
    return [list symbol [dict get $device symbol] \
                pins {D d G g S s B b} \
                params [list l [krab::fmt $l]u w ${total_width}u ng $nf m 1 model [dict get $device model] spiceprefix X]]
}

# Tap stripe with contacts to metal1
# It returns the contact's rectangle.
proc krab::kit::sg13g2::tap {type x1 y1 x2 y2} {
    if {$type eq "p"} { set tap_layer psd; set contact_layer psc } else { set tap_layer nsd; set contact_layer nsc }

    # Check the stripe width
    set width [expr {min($x2 - $x1, $y2 - $y1)}]
    if {$width < 0.30 - 1e-9} { error "tap stripe narrower than 0.30 um" }

    # Centre a contact stripe along the long side
    # On a stripe of an odd number of 5 nm grid steps, the contact is one step wider, so that its
    # edges stay on the grid. krab::paint rounds a half-step edge either way, and a contact of
    # 0.155 um gets no cut. The narrowest such stripe, 0.305 um, keeps 0.07 um of tap each side.
    set contact_width 0.16
    if {round($width / 0.005) % 2} { set contact_width 0.165 }
    if {$x2 - $x1 >= $y2 - $y1} {
        set centre_y [expr {($y1 + $y2) / 2.0}]
        set contact_rect [list [expr {$x1 + 0.07}] [expr {$centre_y - $contact_width/2}] [expr {$x2 - 0.07}] [expr {$centre_y + $contact_width/2}]]
    } else {
        set centre_x [expr {($x1 + $x2) / 2.0}]
        set contact_rect [list [expr {$centre_x - $contact_width/2}] [expr {$y1 + 0.07}] [expr {$centre_x + $contact_width/2}] [expr {$y2 - 0.07}]]
    }

    # Stack tap, contact and metal1
    krab::paint $tap_layer $x1 $y1 $x2 $y2
    krab::paint $contact_layer {*}$contact_rect
    krab::paint metal1 {*}[krab::grow $contact_rect 0.05]
    return $contact_rect
}

# Tap stripe without metal1
# The kit has none; krab::plan_taps does not plan one here.
proc krab::kit::sg13g2::tap_local {type x1 y1 x2 y2} {
    error "tap_local: the sg13g2 kit has no contact below metal1"
}

# via1 with its pads
proc krab::kit::sg13g2::via1 {x y} {
    krab::paint metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    krab::paint metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    krab::paint via1   [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# via2 with its pads
proc krab::kit::sg13g2::via2 {x y} {
    krab::paint metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    krab::paint metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    krab::paint via2   [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# n-well over a rectangle
proc krab::kit::sg13g2::nwell {x1 y1 x2 y2} {
    krab::paint nwell $x1 $y1 $x2 $y2
}

# ---------------------------------------------------------------------------------------------
# Unit resistor of krab::resarray

# rhigh resistor
# The unit is the kit's KLayout PCell, written to GDS by sg13g2_pcell.py and read into Magic after
# `gds readonly true`, so that Magic writes its GDS unchanged. Magic's own rhigh generator writes
# no nSD (7/0) and no EXTBlock (111/0), and without nSD Magic's GDS reader and the kit's deck both
# read the body as rppd. Units stand res_space apart, so that their pSD, nSD, EXTBlock and
# SalBlock, which reach 0.18 um to 0.2 um beyond the poly, merge between them.
namespace eval ::krab::kit::sg13g2 {
    variable resistor {
        source  pcell
        wmin    0.5
        wmax    20
        lmin    0.96
        layers  {m1 {metal1 polycont} outline {poly polycont xpolyres metal1}}
    }
    variable rules
    dict set rules res_space 0.3
}

# PCell call of one unit
proc krab::kit::sg13g2::res_cell {w l} {
    set name rhigh_w[string map {. p} [krab::fmt $w]]_l[string map {. p} [krab::fmt $l]]
    return [list source pcell script [file join $krab::prims kit sg13g2_pcell.py] device rhigh cell $name \
                params [list w [krab::fmt $w]u l [krab::fmt $l]u b 0]]
}

# xschem instance of one unit
# The symbol has no body pin; its body is a property. Its value is set here, by the symbol's own
# formula for no bends, because this xschem writes the symbol's expr_eng() unevaluated into the LVS
# netlist, which the kit's deck can't read.
proc krab::kit::sg13g2::res_symbol {w l body} {
    set ohms [expr {1.6e-4 / ($w * 1e-6) + 1360.0 * $l / ($w - 0.04)}]
    return [list symbol sg13g2_pr/rhigh.sym \
                pins {P p M m} \
                params [list w [krab::fmt $w]e-6 l [krab::fmt $l]e-6 model rhigh body $body spiceprefix X b 0 m 1 \
                            value [krab::fmt $ohms]]]
}

# ---------------------------------------------------------------------------------------------
# NPN array

namespace eval ::krab::kit::sg13g2 {
    # NPN units
    # Each is the kit's cell from sg13g2_pr.gds, read read-only so that Magic writes the kit's own
    # bytes to GDS: the kit's npn generator in Magic draws GDS that the kit's DRC deck refuses. The
    # cell's origin is the emitter's centre. bbox is its p+ (pSD) edge. Its p+ ring, 0.5 um wide
    # and 0.2 um inside that edge, has no contacts and ties the substrate only through the
    # p-well. Units overlap by space, so that the rings of neighbours fall on one another and
    # every unit stands in a hole of p+ tap, where the kit's LVS deck finds an npn. pins are the
    # collector's metal1 bar, the base's metal1 bar and the emitter's metal2 pad. ring is the
    # outer edge of the p+ ring's Activ, ring_w its width.
    variable npn {
        npn13G2 {
            gds sg13g2_pr/gds/sg13g2_pr.gds cell npn13G2 model npn13G2
            bbox {-3.35 -3.33 3.35 3.78} space -0.9 ring {-3.15 -3.13 3.15 3.58} ring_w 0.5
            pins {c {-0.915 1.01 0.925 1.25} b {-0.965 -1.26 0.975 -1.02} e {-0.745 -0.78 0.745 0.77}}
        }
    }
}

# Geometry of an NPN unit, without drawing
# Each unit has its own collector, so every pin reaches a metal2 track of its row: the collector
# and the base by metal1 past their bars and a via1, the emitter by a via2 on its pad and a
# metal3 stub down past the base's track. The tracks keep clear of the emitter's metal2. A
# dummy's base, emitter and collector bars are tied on metal1 through the emitter's metal1.
proc krab::kit::sg13g2::npn_geometry {role} {
    variable npn
    variable rules
    set unit [dict get $npn $role]
    set c_y 2.0
    set b_y -2.0
    set e_y -2.7
    set half 0.15
    set c_bar [dict get $unit pins c]
    set b_bar [dict get $unit pins b]
    set connect [dict create \
        c [list [list metal1 -$half [lindex $c_bar 1] $half [expr {$c_y + $half}]] [list via1 0 $c_y]] \
        b [list [list metal1 -$half [expr {$b_y - $half}] $half [lindex $b_bar 3]] [list via1 0 $b_y]] \
        e [list [list via2 0 0] [list metal3 -$half [expr {$e_y - $half}] $half $half] [list via2 0 $e_y]]]
    set tie [list [list metal1 -$half [lindex $b_bar 1] $half [lindex $c_bar 3]]]
    return [dict create bbox [dict get $unit bbox] space [dict get $unit space] q2_space [dict get $unit space] \
                tracks [dict create c [list 0 $c_y] b [list 0 $b_y] e [list 0 $e_y]] \
                track_w [dict get $rules bus_w] connect $connect tie $tie tie_pin c]
}

# Read the kit's NPN cell once and save it
# It returns the unit's cell name. Reading the library leaves another cell loaded, so the
# generator calls it before it starts its own cell.
proc krab::kit::sg13g2::npn_draw {role magdir} {
    variable npn
    variable pdk
    set unit [dict get $npn $role]
    set name [dict get $unit cell]
    if {[cellname list exists $name] in {0 ""}} {
        set readonly [gds readonly]
        gds readonly true
        set rc [catch {gds read [file join $::env(PDK_ROOT) $pdk libs.ref [dict get $unit gds]]} msg]
        gds readonly $readonly
        if {$rc} { error "npn_draw: reading [dict get $unit gds]: $msg" }
        if {[cellname list exists $name] in {0 ""}} { error "npn_draw: [dict get $unit gds] has no cell $name" }
    }

    # Save it and its child in this build folder
    foreach cell [concat [list $name] [cellname list children $name]] {
        if {![file exists [file join $magdir $cell.mag]]} {
            cellname timestamp $cell 1
            load $cell
            krab::save_cell $cell $magdir
        }
    }
    if {$magdir ni [path search]} { addpath $magdir }
    return $name
}

# Wells between the units
# Each npn13G2 brings its own collector, so there are none to draw.
proc krab::kit::sg13g2::npn_wells {q1_box q2_box gaps} {}

# Contacts on the units' shared rings
# Each lane where the rings of neighbours coincide gets a contact stripe on its centre line and
# metal1 over it out to the centre line of the outer ring, so that every unit's own ring is a
# substrate tie on VSS. Uncontacted, the inner collectors of an 11 x 11 array lie over 20 um
# (LU.b) from a tie. Every other lane would keep them within 3.75 um, but every lane is
# contacted, so that each unit has the same tie on all four sides as its neighbours.
proc krab::kit::sg13g2::npn_ties {role units outer ring_width} {
    variable npn
    set unit [dict get $npn $role]
    lassign [dict get $unit ring] rx1 ry1 rx2 ry2
    set half [expr {[dict get $unit ring_w] / 2.0}]

    # Find the lanes and the rings' outer edge
    set lanes_x [dict create]
    set lanes_y [dict create]
    set columns [dict create]
    set rows [dict create]
    set edge ""
    foreach u $units {
        lassign $u name kind r c x y
        dict set columns $c 1
        dict set rows $r 1
        foreach lane [list [expr {$x + $rx1 + $half}] [expr {$x + $rx2 - $half}]] { dict set lanes_x [krab::fmt $lane] 1 }
        foreach lane [list [expr {$y + $ry1 + $half}] [expr {$y + $ry2 - $half}]] { dict set lanes_y [krab::fmt $lane] 1 }
        set box [list [expr {$x + $rx1}] [expr {$y + $ry1}] [expr {$x + $rx2}] [expr {$y + $ry2}]]
        if {$edge eq ""} { set edge $box }
        set edge [list [expr {min([lindex $edge 0], [lindex $box 0])}] [expr {min([lindex $edge 1], [lindex $box 1])}] \
                       [expr {max([lindex $edge 2], [lindex $box 2])}] [expr {max([lindex $edge 3], [lindex $box 3])}]]
    }

    # Check that neighbours share their rings
    if {[dict size $lanes_x] != [dict size $columns] + 1 || [dict size $lanes_y] != [dict size $rows] + 1} {
        error "npn_ties: the units' rings do not coincide, so there are no shared lanes to contact"
    }

    # Contact each lane and join it to the outer ring
    # The contact stripe keeps 0.07 um of tap at the lane's ends (Cnt.c) and metal1 covers it by
    # 0.05 um (M1.c1).
    lassign $edge ex1 ey1 ex2 ey2
    lassign $outer ox1 oy1 ox2 oy2
    set ring_half [expr {$ring_width / 2.0}]
    set contact_half 0.08
    set metal_half 0.13
    foreach x [lsort -real [dict keys $lanes_x]] {
        krab::paint psc [expr {$x - $contact_half}] [expr {$ey1 + 0.07}] [expr {$x + $contact_half}] [expr {$ey2 - 0.07}]
        krab::paint metal1 [expr {$x - $metal_half}] [expr {$oy1 + $ring_half}] [expr {$x + $metal_half}] [expr {$oy2 - $ring_half}]
    }
    foreach y [lsort -real [dict keys $lanes_y]] {
        krab::paint psc [expr {$ex1 + 0.07}] [expr {$y - $contact_half}] [expr {$ex2 - 0.07}] [expr {$y + $contact_half}]
        krab::paint metal1 [expr {$ox1 + $ring_half}] [expr {$y - $metal_half}] [expr {$ox2 - $ring_half}] [expr {$y + $metal_half}]
    }
}

# xschem instance of one NPN unit
proc krab::kit::sg13g2::npn_symbol {role} {
    variable npn
    return [list symbol sg13g2_pr/npn13G2.sym pins {C c B b E e S s} \
                params [list model [dict get $npn $role model] Nx 1 spiceprefix X]]
}
