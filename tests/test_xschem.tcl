# xschem writer and netlister tests

source [file join [file dirname [file normalize [info script]]] .. prims xschem.tcl]

namespace eval krab::test::xschem {
    variable netlist_sh [file join [file dirname [file dirname [file normalize [info script]]]] \
                             prims netlist.sh]
    variable tmp [krab::test::scratch xschem]
    variable n 0
    variable home {}
}

# Name a fresh scratch folder
proc krab::test::xschem::fresh {} {
    variable tmp
    variable n
    incr n
    return [file join $tmp case$n]
}

# One SKY130 nfet_01v8
proc krab::test::xschem::nfet {name d g s b} {
    return [dict create name $name symbol sky130_fd_pr/nfet_01v8.sym \
                pins [dict create D $d G $g S $s B $b] \
                params {L 1 W 2 nf 2 mult 1 model nfet_01v8 spiceprefix X}]
}

# Matched pair with one dummy
proc krab::test::xschem::pair_devices {} {
    return [list [nfet MA0 D0 G S B] [nfet MB0 D1 G S B] [nfet MDUM0 B B B B]]
}
set krab::test::xschem::pair_ports {D0 D1 G S B}

# Make a fresh build folder
proc krab::test::xschem::build {kit} {
    set b [fresh]
    file mkdir [file join $b $kit xschem]
    return $b
}

# Run prims/netlist.sh
# Give a HOME not made yet, as netlist.sh must make it (xschem exits 1 without one).
proc krab::test::xschem::netlist_sh {build kit cells {env {}}} {
    variable netlist_sh
    variable home
    set home [fresh]
    set vars [list KRAB_BUILD=$build HOME=$home]
    foreach {k v} $env { lappend vars $k=$v }
    return [exec env {*}$vars /bin/sh $netlist_sh $kit {*}$cells 2>@1]
}

# Read a netlist, continuations joined
proc krab::test::xschem::spice {build kit cell} {
    return [string map [list "\n+" " "] \
                [krab::test::read_file [file join $build $kit netlist $cell.spice]]]
}

# First line starting with PREFIX
proc krab::test::xschem::line {text prefix} {
    foreach l [split $text \n] {
        if {[string match -nocase "$prefix*" $l]} { return [regexp -all -inline {\S+} $l] }
    }
    error "no line starting with '$prefix' in:\n$text"
}

# Device lines of one subcircuit
proc krab::test::xschem::device_lines {text cell} {
    set in 0
    set out {}
    foreach l [split $text \n] {
        if {!$in} {
            if {[string match -nocase ".subckt $cell *" $l]} { set in 1 }
            continue
        }
        if {[string match -nocase .ends* $l]} { return $out }
        if {[string trim $l] eq "" || [string index $l 0] in {* .}} continue
        lappend out [regexp -all -inline {\S+} $l]
    }
    error "no .subckt $cell ... .ends in:\n$text"
}

# Kit symbol pins
krab::test::case xschem_symbol_pins_of_kit_nfet {
    set f [file join $::env(PDK_ROOT) sky130A libs.tech xschem sky130_fd_pr nfet_01v8.sym]
    set p [krab::xschem::symbol_pins $f]
    # The B pin box runs from 19.921875 to 20.078125, so its centre is 20 0.
    krab::test::check {$p eq {D {20 -30} G {-20 0} S {20 30} B {20 0}}} "nfet_01v8 pins: $p"
    set f [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem sg13g2_pr npn13G2.sym]
    krab::test::check {[krab::xschem::sym_ports $f] eq {C B E S}} "npn13G2 ports: [krab::xschem::sym_ports $f]"
}

# Symbol ports in order
krab::test::case xschem_sym_ports_equal_ports {
    set dir [krab::test::xschem::fresh]
    set paths [krab::xschem::write $dir nfet_pair $krab::test::xschem::pair_ports \
                   [krab::test::xschem::pair_devices]]
    krab::test::check {$paths eq [list $dir/nfet_pair.sym $dir/nfet_pair.sch]} "returned $paths"
    set got [krab::xschem::sym_ports $dir/nfet_pair.sym]
    krab::test::check {$got eq $krab::test::xschem::pair_ports} "symbol ports $got"
    # Odd, even and reversed lists
    foreach ports {{A} {VREF EN VSS VDD} {Z Y X W V U T}} {
        set dir [krab::test::xschem::fresh]
        set devs [list [krab::test::xschem::nfet M1 [lindex $ports 0] [lindex $ports end] \
                            [lindex $ports 0] [lindex $ports 0]]]
        krab::xschem::write $dir c $ports $devs
        set got [krab::xschem::sym_ports $dir/c.sym]
        krab::test::check {$got eq $ports} "ports $ports gave symbol ports $got"
    }
}

# Labels on the device pins
krab::test::case xschem_schematic_labels_on_pins {
    set dir [krab::test::xschem::fresh]
    krab::xschem::write $dir nfet_pair $krab::test::xschem::pair_ports [krab::test::xschem::pair_devices]
    set sch [krab::test::read_file $dir/nfet_pair.sch]
    # Check one label per pin
    set pins [krab::xschem::symbol_pins \
                  [file join $::env(PDK_ROOT) sky130A libs.tech xschem sky130_fd_pr nfet_01v8.sym]]
    set labels {}
    foreach {- x y lab} [regexp -all -inline -line {^C \{devices/lab_pin.sym\} (\S+) (\S+) .* lab=(\S+)\}$} $sch] {
        dict lappend labels "$x $y" $lab
    }
    set placed 0
    foreach dev [krab::test::xschem::pair_devices] {
        set name [dict get $dev name]
        if {![regexp -line "^C \\{sky130_fd_pr/nfet_01v8.sym\\} (\\S+) (\\S+) 0 0 \\{name=$name (.*)\\}\$" $sch -> ox oy attrs]} {
            error "no instance line for $name"
        }
        krab::test::check {$attrs eq "L=1 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X"} "$name attributes: $attrs"
        dict for {pin xy} $pins {
            set at "[krab::xschem::Num [expr {$ox + [lindex $xy 0]}]] [krab::xschem::Num [expr {$oy + [lindex $xy 1]}]]"
            set want [dict get $dev pins $pin]
            krab::test::check {[dict exists $labels $at] && [dict get $labels $at] eq [list $want]} \
                "$name pin $pin at $at: labels [expr {[dict exists $labels $at] ? [dict get $labels $at] : {none}}], want $want"
            incr placed
        }
    }
    krab::test::check {$placed == 12 && [dict size $labels] == 12} "$placed pins, [dict size $labels] label places"
    set io [regexp -all -inline -line {^C \{devices/iopin.sym\} .* lab=(\S+) sim_pinnumber=\d+\}$} $sch]
    set io [lmap {- p} $io {set p}]
    krab::test::check {$io eq $krab::test::xschem::pair_ports} "iopins $io"
}

# Same arguments, same bytes
krab::test::case xschem_same_arguments_same_bytes {
    set a [krab::test::xschem::fresh]
    set b [krab::test::xschem::fresh]
    krab::xschem::write $a nfet_pair $krab::test::xschem::pair_ports [krab::test::xschem::pair_devices]
    krab::xschem::write $b nfet_pair $krab::test::xschem::pair_ports [krab::test::xschem::pair_devices]
    set first [krab::test::read_file $a/nfet_pair.sch]
    # Write again over the first
    krab::xschem::write $a nfet_pair $krab::test::xschem::pair_ports [krab::test::xschem::pair_devices]
    foreach ext {sym sch} {
        set x [krab::test::read_file $a/nfet_pair.$ext]
        set y [krab::test::read_file $b/nfet_pair.$ext]
        krab::test::check {$x eq $y && [string length $x] > 100} "nfet_pair.$ext differs between two writes"
    }
    krab::test::check {$first eq [krab::test::read_file $a/nfet_pair.sch]} "a rewrite changed nfet_pair.sch"
    krab::test::check {[lsort [glob -tails -directory $a *]] eq {nfet_pair.sch nfet_pair.sym}} \
        "files left in $a: [glob -tails -directory $a *]"
}

# Expect a failure that writes nothing
proc krab::test::xschem::fails {devices pattern {ports {D0 D1 G S B}}} {
    set dir [fresh]
    set msg [krab::test::expect_error {krab::xschem::write $dir nfet_pair $ports $devices} $pattern]
    krab::test::check {![file exists $dir/nfet_pair.sym] && ![file exists $dir/nfet_pair.sch]} \
        "files written although the call failed with: $msg"
    krab::test::check {![file exists $dir]} "$dir was created although the call failed"
    return $msg
}

# Bad devices and names
krab::test::case xschem_device_pin_not_in_symbol_fails {
    set bad [krab::test::xschem::nfet MB0 D1 G S B]
    dict set bad pins Q D0
    krab::test::xschem::fails [list [krab::test::xschem::nfet MA0 D0 G S B] $bad] \
        "*device MB0: pin Q is not a pin of symbol sky130_fd_pr/nfet_01v8.sym*"
}

krab::test::case xschem_missing_kit_symbol_fails {
    set bad [krab::test::xschem::nfet MA0 D0 G S B]
    dict set bad symbol sky130_fd_pr/nofet_01v8.sym
    krab::test::xschem::fails [list $bad] "*symbol sky130_fd_pr/nofet_01v8.sym not found*"
    # Search the IHP folder only
    set saved $krab::xschem::symdir
    set krab::xschem::symdir [list [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem]]
    set failed [catch {krab::test::xschem::fails [list [krab::test::xschem::nfet MA0 D0 G S B]] \
                           "*symbol sky130_fd_pr/nfet_01v8.sym not found in *ihp-sg13g2*"} msg]
    set krab::xschem::symdir $saved
    if {$failed} { error $msg }
}

krab::test::case xschem_symbol_pin_without_net_fails {
    set bad [krab::test::xschem::nfet MDUM0 B B B B]
    dict unset bad pins B
    krab::test::xschem::fails [list [krab::test::xschem::nfet MA0 D0 G S B] $bad] \
        "*device MDUM0: symbol pin B of sky130_fd_pr/nfet_01v8.sym has no net*"
}

krab::test::case xschem_bad_names_fail {
    set devs [krab::test::xschem::pair_devices]
    krab::test::xschem::fails $devs "*port D0 appears twice*" {D0 D1 D0 G S B}
    krab::test::xschem::fails [list [krab::test::xschem::nfet MA0 D0 G S B] [krab::test::xschem::nfet MA0 D1 G S B]] \
        "*device MA0 appears twice*"
    krab::test::xschem::fails [list [krab::test::xschem::nfet MA0 {D 0} G S B]] "*net of device MA0 pin D*"
    set bad [krab::test::xschem::nfet MA0 D0 G S B]
    dict set bad params W {2 "3"}
    krab::test::xschem::fails [list $bad] "*device MA0: value of attribute W*"
}

krab::test::case xschem_nets_differing_only_in_case_fail {
    # Refuse names equal but for case, as SPICE reads D0 and d0 as one node.
    krab::test::xschem::fails [list [krab::test::xschem::nfet MA0 d0 G S B]] \
        "*nets D0 and d0 differ only in case*"
    krab::test::xschem::fails [list [krab::test::xschem::nfet MA0 D0 G S B] [krab::test::xschem::nfet Ma0 D1 G S B]] \
        "*devices MA0 and Ma0 differ only in case*"
}

# Guard ring, one port, no device
krab::test::case xschem_zero_devices {
    set b [krab::test::xschem::build sky130]
    set dir [file join $b sky130 xschem]
    krab::xschem::write $dir guard_ring {B} {}
    krab::test::check {[krab::xschem::sym_ports $dir/guard_ring.sym] eq {B}} "symbol ports"
    set sch [krab::test::read_file $dir/guard_ring.sch]
    set inst [regexp -all -inline -line {^C .*$} $sch]
    krab::test::check {$inst eq {{C {devices/iopin.sym} -200 40 0 1 {name=p1 lab=B sim_pinnumber=1}}}} \
        "instances of guard_ring.sch: $inst"
    krab::test::xschem::netlist_sh $b sky130 guard_ring
    set net [krab::test::xschem::spice $b sky130 guard_ring]
    krab::test::check {[krab::test::xschem::line $net .subckt] eq {.subckt guard_ring B}} "netlist:\n$net"
    set devs [krab::test::xschem::device_lines $net guard_ring]
    krab::test::check {$devs eq {}} "device lines of guard_ring: $devs"
}

# Netlists on both kits
krab::test::case netlist_sh_sky130_pair {
    set b [krab::test::xschem::build sky130]
    krab::xschem::write [file join $b sky130 xschem] nfet_pair $krab::test::xschem::pair_ports \
        [krab::test::xschem::pair_devices]
    set out [krab::test::xschem::netlist_sh $b sky130 nfet_pair]
    krab::test::check {[file isdirectory [file join $krab::test::xschem::home .xschem]]} \
        "netlist.sh did not create \$HOME/.xschem"
    set net [krab::test::xschem::spice $b sky130 nfet_pair]
    set sub [krab::test::xschem::line $net .subckt]
    krab::test::check {$sub eq ".subckt nfet_pair D0 D1 G S B"} "subckt line: $sub"
    set devs [krab::test::xschem::device_lines $net nfet_pair]
    set want {
        {XMA0 D0 G S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 m=1}
        {XMB0 D1 G S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 m=1}
        {XMDUM0 B B B B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 m=1}
    }
    krab::test::check {$devs eq [lmap d $want {set d}]} "device lines:\n[join $devs \n]"
    krab::test::check {[regexp -line {^\.ends$} $net]} "no .ends in:\n$net"
    # Netlist again, same bytes
    set first [krab::test::read_file [file join $b sky130 netlist nfet_pair.spice]]
    krab::test::xschem::netlist_sh $b sky130 nfet_pair
    krab::test::check {$first eq [krab::test::read_file [file join $b sky130 netlist nfet_pair.spice]]} \
        "a second netlist.sh run changed nfet_pair.spice"
}

krab::test::case netlist_sh_sg13g2_device {
    set b [krab::test::xschem::build sg13g2]
    set dev [dict create name MA0 symbol sg13g2_pr/sg13_lv_nmos.sym pins {D D0 G G S S B B} \
                 params {w 2u l 1u ng 2 m 1 model sg13_lv_nmos}]
    krab::xschem::write [file join $b sg13g2 xschem] nmos_one {S G D0 B} [list $dev]
    krab::test::xschem::netlist_sh $b sg13g2 nmos_one
    set net [krab::test::xschem::spice $b sg13g2 nmos_one]
    set sub [krab::test::xschem::line $net .subckt]
    krab::test::check {$sub eq ".subckt nmos_one S G D0 B"} "subckt line: $sub"
    # The kit's lvs_format writes M@name, so the instance MA0 is the line MMA0.
    set devs [krab::test::xschem::device_lines $net nmos_one]
    krab::test::check {$devs eq {{MMA0 D0 G S B sg13_lv_nmos w=2u l=1u ng=2 m=1}}} "device lines: $devs"
}

# Instance nets in port order
krab::test::case netlist_sh_instance_pin_order {
    set b [krab::test::xschem::build sky130]
    set dir [file join $b sky130 xschem]
    set ports {S D1 B G D0}
    krab::xschem::write $dir nfet_pair $ports [krab::test::xschem::pair_devices]
    set saved $krab::xschem::symdir
    set krab::xschem::symdir [list $dir [file join $::env(PDK_ROOT) sky130A libs.tech xschem]]
    set failed [catch {
        krab::xschem::write $dir tb_pair {outp outn vb tail vss} \
            [list [dict create name x1 symbol nfet_pair.sym \
                       pins {D0 outp D1 outn G vb S tail B vss} params {}]]
    } msg]
    set krab::xschem::symdir $saved
    if {$failed} { error $msg }
    krab::test::xschem::netlist_sh $b sky130 tb_pair
    set net [krab::test::xschem::spice $b sky130 tb_pair]
    set devs [krab::test::xschem::device_lines $net tb_pair]
    krab::test::check {$devs eq {{x1 tail outn vss vb outp nfet_pair}}} "top device lines: $devs"
    set sub [krab::test::xschem::line $net ".subckt nfet_pair"]
    krab::test::check {$sub eq [concat .subckt nfet_pair $ports]} "subckt line: $sub"
}

# Bad calls of netlist.sh
krab::test::case netlist_sh_unknown_kit_fails {
    set b [krab::test::xschem::build sky130]
    krab::test::expect_error {krab::test::xschem::netlist_sh $b nokit nfet_pair} \
        "*unknown kit 'nokit': the kit is sky130 or sg13g2*"
    krab::test::expect_error {krab::test::xschem::netlist_sh $b sky130 {}} "*usage: prims/netlist.sh KIT CELL*"
}

krab::test::case netlist_sh_missing_sch_fails {
    set b [krab::test::xschem::build sky130]
    krab::xschem::write [file join $b sky130 xschem] guard_ring {B} {}
    # One cell exists, one does not
    krab::test::expect_error {krab::test::xschem::netlist_sh $b sky130 {guard_ring nope}} \
        "*nope: schematic */sky130/xschem/nope.sch does not exist*"
    krab::test::check {[file isfile [file join $b sky130 netlist guard_ring.spice]]} "guard_ring.spice not written"
    krab::test::check {![file exists [file join $b sky130 netlist nope.spice]]} "nope.spice written"
    # Remove the symbol
    file delete [file join $b sky130 xschem guard_ring.sym]
    krab::test::expect_error {krab::test::xschem::netlist_sh $b sky130 guard_ring} \
        "*guard_ring: symbol */guard_ring.sym does not exist*"
    krab::test::check {![file exists [file join $b sky130 netlist guard_ring.spice]]} \
        "an earlier guard_ring.spice was left after a failed run"
}

# Bench without its file or symbols
krab::test::case netlist_sh_bench_fails_without_bench_or_symbols {
    set b [krab::test::xschem::build sky130]
    krab::test::expect_error {krab::test::xschem::netlist_sh $b --bench {sky130 no_such_tb}} \
        "*no_such_tb: bench */prims/bench/no_such_tb.sch does not exist*"
    krab::test::expect_error {krab::test::xschem::netlist_sh $b --bench {sky130 tb_mirror_ratio}} \
        "*tb_mirror_ratio: xschem did not find a symbol*"
    krab::test::check {![file exists [file join $b sky130 bench tb_mirror_ratio.spice]]} \
        "a deck was left after a failed run"
}

# No xschem on PATH
krab::test::case netlist_sh_without_xschem_fails {
    set b [krab::test::xschem::build sky130]
    set empty [krab::test::xschem::fresh]
    file mkdir $empty
    krab::test::expect_error {krab::test::xschem::netlist_sh $b sky130 guard_ring [list PATH $empty]} \
        "*xschem is not on PATH*"
}

# Missing kit symbol
# xschem exits 0 here and writes "IS MISSING" comments instead of the devices.
krab::test::case netlist_sh_missing_kit_symbol_fails {
    set b [krab::test::xschem::build sky130]
    set dir [file join $b sky130 xschem]
    krab::xschem::write $dir nfet_pair $krab::test::xschem::pair_ports [krab::test::xschem::pair_devices]
    krab::test::xschem::netlist_sh $b sky130 nfet_pair
    set sch [string map {nfet_01v8.sym nofet_01v8.sym} [krab::test::read_file $dir/nfet_pair.sch]]
    set f [open $dir/nfet_pair.sch w]; puts -nonewline $f $sch; close $f
    krab::test::expect_error {krab::test::xschem::netlist_sh $b sky130 nfet_pair} \
        "*nfet_pair: xschem did not find a symbol*nofet_01v8*IS MISSING*"
    krab::test::check {![file exists [file join $b sky130 netlist nfet_pair.spice]]} \
        "the earlier nfet_pair.spice was left after a failed run"
}

# Stand-in xschem first on PATH
# It writes TEXT as the netlist and exits STATUS, to reach checks that the real xschem never trips.
proc krab::test::xschem::stub_path {text status} {
    set dir [fresh]
    file mkdir $dir
    set f [open $dir/netlist.txt w]; puts -nonewline $f $text; close $f
    set body [string map [list @TEXT@ $dir/netlist.txt @STATUS@ $status] {#!/bin/sh
out=; name=
while [ $# -gt 0 ]; do
    case $1 in -o) out=$2; shift ;; -N) name=$2; shift ;; esac
    shift
done
cp '@TEXT@' "$out/$name"
exit @STATUS@
}]
    set f [open $dir/xschem w]; puts -nonewline $f $body; close $f
    file attributes $dir/xschem -permissions 0755
    return $dir:$::env(PATH)
}

# Netlist checks of netlist.sh
krab::test::case netlist_sh_checks_the_netlist {
    set b [krab::test::xschem::build sky130]
    krab::xschem::write [file join $b sky130 xschem] c $krab::test::xschem::pair_ports \
        [krab::test::xschem::pair_devices]
    set head "** sch_path: c.sch\n.subckt c D0 D1 G S B\n*.PININFO D0:B D1:B G:B S:B B:B\n"
    set ma0 "XMA0 D0 G S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 m=1\n"
    set mb0 "XMB0 D1 G S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 m=1\n"
    # Split one device line
    set dum "XMDUM0 B B B B sky130_fd_pr__nfet_01v8\n+ L=1 W=2 nf=2 m=1\n"
    # Reverse the pin lines, as xschem orders pins by sim_pinnumber and so must netlist.sh.
    set sym [krab::test::read_file [file join $b sky130 xschem c.sym]]
    set pins [regexp -all -inline -line {^B 5 .*$} $sym]
    set sym [regsub -all -line {^B 5 .*\n} $sym ""]
    append sym [join [lreverse $pins] \n] \n
    set f [open [file join $b sky130 xschem c.sym] w]; puts -nonewline $f $sym; close $f
    set out [file join $b sky130 netlist c.spice]
    # Three device lines pass
    set msg [krab::test::xschem::netlist_sh $b sky130 c [list PATH [krab::test::xschem::stub_path "$head$ma0$mb0$dum.ends\n" 0]]]
    krab::test::check {[string match "*wrote *c.spice (3 devices, .subckt c D0 D1 G S B)*" $msg]} "output: $msg"
    foreach {text status pattern} [list \
        "$head$ma0$dum.ends\n"  0 "*fewer device lines in the netlist (2) than devices in c.sch (3)*" \
        "** c\n$ma0$mb0$dum.end\n" 0 "*the netlist has no '.subckt c' line*" \
        "** c\n.subckt c D1 D0 G S B\n$ma0$mb0$dum.ends\n" 0 \
            "*'.subckt c D1 D0 G S B' differs from '.subckt c D0 D1 G S B'*" \
        "$head$ma0$mb0$dum" 0 "*no .ends after '.subckt c'*" \
        "$head$ma0$mb0$dum.ends\n" 3 "*xschem exited with status 3*" \
        "" 0 "*xschem wrote no netlist*"] {
        # Each failure removes the earlier c.spice
        krab::test::check {[file isfile $out]} "no c.spice before the case $pattern"
        set path [krab::test::xschem::stub_path $text $status]
        krab::test::expect_error {krab::test::xschem::netlist_sh $b sky130 c [list PATH $path]} $pattern
        krab::test::check {![file exists $out]} "c.spice left after: $pattern"
        krab::test::xschem::netlist_sh $b sky130 c [list PATH [krab::test::xschem::stub_path "$head$ma0$mb0$dum.ends\n" 0]]
    }
}

# Remove the scratch folder
file delete -force $krab::test::xschem::tmp
