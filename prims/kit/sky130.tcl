# SKY130 kit adapter
namespace eval ::krab::kit::sky130 {
    # Magic tech, kit folder, device library
    variable tech sky130A
    variable pdk sky130A
    variable devlib sky130

    # Wiring layers
    variable layers {m1 metal1 m2 metal2 m3 metal3}

    # Layers of a unit's .mag
    # A .mag stores a contact's area as the contact's type, so viali counts as metal1.
    variable unit_layers {
        m1      {metal1 viali}
        outline {metal1 viali poly ndiff pdiff ndiffc pdiffc}
        diffusion {ndiff pdiff ndiffc pdiffc}
    }

    # Tap stripes without metal1
    # Their contacts land on li, so the array's metal1 risers may cross them.
    variable local_taps 1

    # MOS roles
    variable mos {
        nmos     {gencell sky130_fd_pr__nfet_01v8     type n symbol sky130_fd_pr/nfet_01v8.sym     model nfet_01v8     wmin 0.42 lmin 0.15}
        nmos_lvt {gencell sky130_fd_pr__nfet_01v8_lvt type n symbol sky130_fd_pr/nfet_01v8_lvt.sym model nfet_01v8_lvt wmin 0.42 lmin 0.15}
        pmos     {gencell sky130_fd_pr__pfet_01v8     type p symbol sky130_fd_pr/pfet_01v8.sym     model pfet_01v8     wmin 0.42 lmin 0.15}
        pmos_lvt {gencell sky130_fd_pr__pfet_01v8_lvt type p symbol sky130_fd_pr/pfet_01v8_lvt.sym model pfet_01v8_lvt wmin 0.42 lmin 0.35}
        pmos_hvt {gencell sky130_fd_pr__pfet_01v8_hvt type p symbol sky130_fd_pr/pfet_01v8_hvt.sym model pfet_01v8_hvt wmin 0.42 lmin 0.15}
    }

    # Rule values in um
    # They come from the rules in Magic's sky130A tech file. unit_space and tap_space are
    # difftap.3. The array generators keep margin, which is more, between devices and ring, and a
    # guard ring around one device keeps tap_space.
    # ring_min is a 0.17 um contact with 0.12 um of tap each side (licon.5a, difftap.8).
    # nwell_over is nwell.5 and difftap.8. bus_w covers a via1 (0.26 + 2 x 0.03, via.4a) and a
    # via2 (0.28 + 2 x 0.045, via2.4). route_pitch is bus_w plus the metal2 spacing with margin.
    # col_w and col_pitch are met3.1 and met3.2 on twice the route pitch. riser_w is as wide as
    # the device's own metal1 stripes. m1_overlap is how far a dummy's shorting metal1 reaches
    # down into its stripes. m1_area is met1.6, in um2. device_grid is the grid on which the kit's
    # device generator draws w and l: it works in lambda, 0.01 um, and draws a size between two
    # steps one step larger, so the generators refuse such a size. latchup_reach is LU.2 and LU.3,
    # from a tap contact's centre to any diffusion. Magic grows the 0.17 um contacts by 14.915 um
    # to check it.
    variable rules {
        grid        0.005
        device_grid 0.01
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
        latchup_reach 15.0
    }
}

# Device generator parameters
# The unit has gate contacts on top only and no guard ring of its own.
proc krab::kit::sky130::mos_params {role w l nf} {
    return [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 full_metal 1 \
                viasrc 100 viadrn 100 viagate 100 diffcov 100 polycov 100]
}

# xschem instance of one unit
# The kit symbol's W is the total width of all fingers.
proc krab::kit::sky130::mos_symbol {role w l nf} {
    variable mos
    set device [dict get $mos $role]
    set total_width [krab::fmt [expr {$w * $nf}]]
    return [list symbol [dict get $device symbol] \
                pins {D d G g S s B b} \
                params [list L [krab::fmt $l] W $total_width nf $nf mult 1 model [dict get $device model] spiceprefix X]]
}

# Tap stripe with contacts to metal1
proc krab::kit::sky130::tap {type x1 y1 x2 y2} {
    set contact_rect [tap_local $type $x1 $y1 $x2 $y2]

    # Stack mcon and metal1
    krab::paint viali {*}$contact_rect
    krab::paint metal1 {*}[krab::grow $contact_rect 0.06]
}

# Tap stripe with contacts to li only
# It carries no metal1, so that the array's metal1 risers cross it. Its li joins the ring's li
# where it meets the ring. It returns the contact's rectangle.
proc krab::kit::sky130::tap_local {type x1 y1 x2 y2} {
    if {$type eq "p"} { set tap_layer psd; set contact_layer psc } else { set tap_layer nsd; set contact_layer nsc }

    # Check the stripe width
    set width [expr {min($x2 - $x1, $y2 - $y1)}]
    if {$width < 0.41 - 1e-9} { error "tap stripe narrower than 0.41 um" }

    # Centre a licon.1 contact stripe along the long side
    # On a stripe of an odd number of 5 nm grid steps, the contact is one step wider, so that its
    # edges stay on the grid. krab::paint rounds a half-step edge either way, and a contact of
    # 0.165 um gets no cut. The narrowest such stripe, 0.415 um, keeps 0.12 um of tap each side.
    set contact_width 0.17
    if {round($width / 0.005) % 2} { set contact_width 0.175 }
    if {$x2 - $x1 >= $y2 - $y1} {
        set centre_y [expr {($y1 + $y2) / 2.0}]
        set contact_rect [list [expr {$x1 + 0.12}] [expr {$centre_y - $contact_width/2}] [expr {$x2 - 0.12}] [expr {$centre_y + $contact_width/2}]]
    } else {
        set centre_x [expr {($x1 + $x2) / 2.0}]
        set contact_rect [list [expr {$centre_x - $contact_width/2}] [expr {$y1 + 0.12}] [expr {$centre_x + $contact_width/2}] [expr {$y2 - 0.12}]]
    }

    # Stack tap, li and contact
    # li reaches 0.08 past the contact at its ends (li.5).
    krab::paint $tap_layer $x1 $y1 $x2 $y2
    krab::paint locali {*}[krab::grow $contact_rect 0.08]
    krab::paint $contact_layer {*}$contact_rect
    return $contact_rect
}

# via1 with its pads
proc krab::kit::sky130::via1 {x y} {
    krab::paint metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    krab::paint metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    krab::paint via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via2 with its pads
proc krab::kit::sky130::via2 {x y} {
    krab::paint metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    krab::paint metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    krab::paint via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# n-well over a rectangle
proc krab::kit::sky130::nwell {x1 y1 x2 y2} {
    krab::paint nwell $x1 $y1 $x2 $y2
}

# ---------------------------------------------------------------------------------------------
# Unit resistor of krab::resarray

# xhigh_po resistor
# Each of the kit's five widths is its own device and model, drawn by Magic's device generator.
# Units stand res_space apart, the spacing of the generator's own arrays of them. lmin is 0.51 um,
# not the generator's 0.5 um: it draws the body 0.16 um shorter than l, and Magic's P+ poly.1a
# refuses a body under 0.35 um in either direction.
namespace eval ::krab::kit::sky130 {
    variable resistor {
        source  gencell
        widths  {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
        lmin    0.51
        layers  {m1 {metal1 viali} outline {xpolycontact xpolyres metal1 viali}}
    }
    variable rules
    dict set rules res_space 0.48
}

# Device generator call of one unit
# The unit has no guard ring of its own, as the array's ring ties the substrate.
proc krab::kit::sky130::res_cell {w l} {
    variable resistor
    set suffix [dict get $resistor widths $w]
    return [list source gencell library sky130 gencell sky130_fd_pr__res_xhigh_po_$suffix \
                params [list w $w l $l m 1 nx 1 guard 0]]
}

# xschem instance of one unit
# The symbol's width is in its model's name.
proc krab::kit::sky130::res_symbol {w l body} {
    variable resistor
    set suffix [dict get $resistor widths $w]
    return [list symbol sky130_fd_pr/res_xhigh_po_$suffix.sym \
                pins {P p M m B b} \
                params [list L [krab::fmt $l] model res_xhigh_po_$suffix spiceprefix X mult 1]]
}

# ---------------------------------------------------------------------------------------------
# NPN array

namespace eval ::krab::kit::sky130 {
    # NPN units
    # Each is the kit's fixed-layout npn, which Magic's device generator places as the kit cell
    # (kitcell) at the origin of a cell of its own. size is the kit cell's. pins are the via1
    # places on the kit cell's metal1: the top side of the collector ring, the top side of the
    # base ring and the emitter's centre. Each unit is checked against the kit cell's metal1 when
    # it is drawn.
    variable npn {
        sky130_fd_pr__npn_05v5_W1p00L1p00 {
            gencell sky130_fd_pr__npn_05v5_W1p00L1p00 kitcell sky130_fd_pr__rf_npn_05v5_W1p00L1p00
            model npn_05v5_W1p00L1p00 size {8.62 8.62} pins {c {4.31 7.825} b {4.31 5.815} e {4.31 4.31}}
        }
        sky130_fd_pr__npn_05v5_W1p00L2p00 {
            gencell sky130_fd_pr__npn_05v5_W1p00L2p00 kitcell sky130_fd_pr__rf_npn_05v5_W1p00L2p00
            model npn_05v5_W1p00L2p00 size {8.62 9.62} pins {c {4.31 8.825} b {4.31 6.815} e {4.31 4.81}}
        }
    }

    # NPN rule values in um
    # dnwell_space is dnwell.3, between deep n-wells of different nets. dnwell_inset is how far
    # the kit cell's deep n-well lies inside its edge, and its n-well ring reaches from its edge
    # to 1.4 um inside the deep n-well (nwell.5a asks 0.4 um outside and 1.03 um inside).
    dict set rules dnwell_space 6.3
    dict set rules dnwell_inset 0.4
}

# Geometry of an NPN unit, without drawing
# Q1's units abut and share one deep n-well. Q2 keeps its own, dnwell_space from Q1's, so it stands
# q2_space from its neighbours. Each pin reaches a metal2 track at its own height with a via1,
# and tracks gives the point where it lands.
# A dummy's base and emitter are tied to its collector ring, the shared well, by a metal1 strip.
proc krab::kit::sky130::npn_geometry {role} {
    variable npn
    variable rules
    set unit [dict get $npn $role]
    lassign [dict get $unit size] width height
    set inset [dict get $rules dnwell_inset]
    set q2_space [expr {[dict get $rules dnwell_space] - 2 * $inset}]
    set connect [dict create]
    set tracks [dict create]
    dict for {pin xy} [dict get $unit pins] {
        dict set connect $pin [list [list via1 {*}$xy]]
        dict set tracks $pin $xy
    }
    lassign [dict get $unit pins e] ex ey
    set cy [lindex [dict get $unit pins c] 1]
    set half [expr {0.29 / 2.0}]
    set tie [list [list metal1 [expr {$ex - $half}] [expr {$ey - $half}] [expr {$ex + $half}] [expr {$cy + $half}]]]
    return [dict create bbox [list 0 0 $width $height] space 0 q2_space $q2_space \
                tracks $tracks track_w [dict get $rules bus_w] connect $connect tie $tie tie_pin c]
}

# Draw an NPN unit once and save it
# It returns the unit's cell name.
proc krab::kit::sky130::npn_draw {role magdir} {
    variable npn
    set unit [dict get $npn $role]
    set gencell [dict get $unit gencell]
    set params [sky130::${gencell}_check [sky130::${gencell}_defaults]]
    set name ${gencell}_[magic::get_gencell_hash $params]

    # Draw it as magic::gencell_create does, without placing it
    if {[cellname list exists $name] in {0 ""}} {
        cellname create $name
        pushstack $name
        box values 0 0 0 0
        sky130::${gencell}_draw $params
        property library sky130
        property gencell $gencell
        property parameters $params
        popstack
        select clear
    }

    # Save it in this build folder
    # This loads the unit, so the generator calls it before it starts its own cell.
    if {![file exists [file join $magdir $name.mag]]} {
        cellname timestamp $name 1
        load $name
        krab::save_cell $name $magdir
    }
    if {$magdir ni [path search]} { addpath $magdir }

    # Check the via places on the kit cell's metal1
    # Magic gives the kit cell's file without its extension.
    set kitfile [cellname list filepath [dict get $unit kitcell]].mag
    # A .mag stores a contact's area as the contact's type, so viali counts as metal1.
    set rects [krab::mag_rects $kitfile {metal1 viali}]
    set metal1 [concat [dict get $rects metal1] [dict get $rects viali]]
    dict for {pin xy} [dict get $unit pins] {
        lassign $xy x y
        if {![krab::covered [list [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]] $metal1]} {
            error "npn_draw: pin $pin of [dict get $unit kitcell] at $x $y is not on its metal1"
        }
    }
    return $name
}

# Deep n-well and n-well between the units
# Q1's deep n-well fills its whole box but for a hole around Q2, and n-well fills the gaps
# between units up to the hole, so that n-well encloses every edge of Q1's deep n-well.
proc krab::kit::sky130::npn_wells {q1_box q2_box gaps} {
    variable rules
    set inset [dict get $rules dnwell_inset]
    set hole [expr {[dict get $rules dnwell_space] - $inset}]
    krab::paint dnwell {*}[krab::grow $q1_box -$inset]
    Erase dnwell [krab::grow $q2_box $hole]
    foreach gap $gaps { krab::paint nwell {*}$gap }
    Erase nwell [krab::grow $q2_box [expr {$hole - $inset}]]
}

# Contacts on the units' rings
# The units sit in deep n-well with contacted taps of their own, so there are none to draw.
proc krab::kit::sky130::npn_ties {role units outer ring_width} {}

# Erase a layer in a rectangle
proc krab::kit::sky130::Erase {layer rect} {
    lassign $rect x1 y1 x2 y2
    ::magic::box values [krab::i $x1]i [krab::i $y1]i [krab::i $x2]i [krab::i $y2]i
    ::magic::erase $layer
}

# xschem instance of one NPN unit
proc krab::kit::sky130::npn_symbol {role} {
    variable npn
    return [list symbol sky130_fd_pr/npn_05v5.sym pins {c c b b e e s s} \
                params [list model [dict get $npn $role model] m 1 spiceprefix X]]
}
