# Writer of the xschem symbol (CELL.sym) and schematic (CELL.sch) of a primitive, shared by every
# layout generator (architecture section 4: "writes build/<kit>/xschem/cell.sym and cell.sch").
#
# The symbol is a box of type=subcircuit whose pins are the ports in the given order; the schematic
# places each kit device on a grid, joins each device pin to its net by a lab_pin label placed on the
# pin's centre, and names each port by an iopin with lab=PORT. Both files carry sim_pinnumber=1..N in
# port order, and xschem orders the pins of a top-level .subckt by the symbol of the same name beside
# the schematic, so the .subckt line and every instance of CELL.sym list the pins in PORTS order.
#
# Netlisting: prims/netlist.sh KIT CELL... runs xschem 3.4.7 in batch with the kit's xschemrc
# (which puts $PDK_ROOT/<tech>/libs.tech/xschem on the symbol search path) and checks the result:
#
#   PDK=sky130A xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc \
#       --tcl 'set lvs_netlist 1; set undo_type memory' -o OUTDIR -N CELL.spice DIR/CELL.sch
#
# (PDK=ihp-sg13g2 and $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc for sg13g2). xschem needs a
# writable $HOME/.xschem folder. `set lvs_netlist 1` uses each symbol's lvs_format (plain device
# lines without the simulation-only area and perimeter terms) and makes the top level a
# .subckt CELL ... .ends; for a simulation netlist with the top level as a .subckt use
# `set top_is_subckt 1` instead. To netlist a schematic that places CELL.sym, add DIR to the search
# path with the environment variable XSCHEM_USER_LIBRARY_PATH=DIR (read by both kits' xschemrc) and
# place the symbol as {CELL.sym}. xschem exits 0 even when a symbol is missing (it writes a comment
# "... IS MISSING" instead of the device), so a caller checks the netlist, not the exit code.
#
# Interface:
#   krab::xschem::write DIR CELL PORTS DEVICES   -> {DIR/CELL.sym DIR/CELL.sch}
#   krab::xschem::sym_ports SYMFILE              -> pin names in netlist order
#   krab::xschem::symbol_pins KIT_SYMBOL_FILE    -> dict pin -> {x y} (centre of each pin box)
#   krab::xschem::symdir                         -> folders searched for kit symbols, in order
# DEVICES is a list of dicts with keys name, symbol, pins (symbol pin -> net), params (attributes).

namespace eval krab::xschem {
    # Folders searched, in order, for a kit symbol path such as sky130_fd_pr/nfet_01v8.sym.
    # A caller may set it to the current kit's folder (prims/lib.tcl does not yet); when empty, the
    # xschem folders of both kits under $PDK_ROOT are tried, SKY130 first.
    variable symdir {}
    variable version {xschem version=3.4.5 file_version=1.2}
    variable grid 10
}

# --- reading xschem files -------------------------------------------------------------------------

# The elements of an xschem file, in file order: a list of {TYPE FIELDS} where FIELDS holds the bare
# tokens and the braced strings (unescaped) of the element. xschem escapes \ { } inside a braced string
# with a backslash ("xschem file format", section "File structure").
proc krab::xschem::Elements {text file} {
    set n [string length $text]
    set i 0
    set out {}
    while {$i < $n} {
        while {$i < $n && [string is space [string index $text $i]]} { incr i }
        if {$i >= $n} break
        set type [string index $text $i]
        incr i
        # T (text) and C (instance) carry two braced strings, every other element one
        set braced [expr {$type in {T C} ? 2 : 1}]
        if {$type ni {v G K V S E F L B P A T N C [ ]}} {
            error "xschem: $file: unknown element '$type' at character $i"
        }
        set fields {}
        while {$braced > 0} {
            while {$i < $n && [string is space [string index $text $i]]} { incr i }
            if {$i >= $n} { error "xschem: $file: element '$type' ends early" }
            if {[string index $text $i] eq "\{"} {
                set depth 1
                set s ""
                incr i
                while {$i < $n} {
                    set c [string index $text $i]
                    if {$c eq "\\" && $i + 1 < $n} {
                        set d [string index $text [expr {$i + 1}]]
                        if {$d in [list "\\" "\{" "\}"]} { append s $d } else { append s $c$d }
                        incr i 2
                        continue
                    }
                    if {$c eq "\{"} { incr depth }
                    if {$c eq "\}"} {
                        incr depth -1
                        if {$depth == 0} break
                    }
                    append s $c
                    incr i
                }
                if {$i >= $n} { error "xschem: $file: unclosed brace in element '$type'" }
                incr i
                lappend fields $s
                incr braced -1
            } else {
                set j $i
                while {$j < $n && ![string is space [string index $text $j]]} { incr j }
                lappend fields [string range $text $i [expr {$j - 1}]]
                set i $j
            }
        }
        lappend out [list $type $fields]
    }
    return $out
}

# The attributes of an xschem attribute string (key=value, value bare or in double quotes) as a dict.
# The first value of a repeated key wins, as in xschem.
proc krab::xschem::Attrs {s} {
    set n [string length $s]
    set i 0
    set out {}
    while {$i < $n} {
        while {$i < $n && [string is space [string index $s $i]]} { incr i }
        if {$i >= $n} break
        set j $i
        while {$j < $n && [string index $s $j] ne "=" && ![string is space [string index $s $j]]} { incr j }
        set key [string range $s $i [expr {$j - 1}]]
        set i $j
        set value ""
        if {$i < $n && [string index $s $i] eq "="} {
            incr i
            if {[string index $s $i] eq "\""} {
                incr i
                while {$i < $n && [string index $s $i] ne "\""} {
                    if {[string index $s $i] eq "\\" && $i + 1 < $n} { incr i }
                    append value [string index $s $i]
                    incr i
                }
                incr i
            } else {
                while {$i < $n && ![string is space [string index $s $i]]} {
                    append value [string index $s $i]
                    incr i
                }
            }
        }
        if {$key ne "" && ![dict exists $out $key]} { dict set out $key $value }
    }
    return $out
}

proc krab::xschem::ReadText {file} {
    if {![file isfile $file] || ![file readable $file]} {
        error "xschem: symbol file $file does not exist or is not readable"
    }
    set f [open $file r]
    fconfigure $f -encoding utf-8
    set text [read $f]
    close $f
    return $text
}

# The pin boxes (layer 5) of a symbol file, in file order: list of {name x y attrs}.
proc krab::xschem::PinBoxes {file} {
    set pins {}
    set seen {}
    foreach el [Elements [ReadText $file] $file] {
        lassign $el type fields
        if {$type ne "B" || [lindex $fields 0] ne "5"} continue
        if {[llength $fields] != 6} { error "xschem: $file: pin box with [llength $fields] fields" }
        lassign $fields layer x1 y1 x2 y2 attr
        foreach v [list $x1 $y1 $x2 $y2] {
            if {![string is double -strict $v]} { error "xschem: $file: pin box coordinate '$v' is not a number" }
        }
        set a [Attrs $attr]
        if {![dict exists $a name] || [dict get $a name] eq ""} {
            error "xschem: $file: pin box at $x1 $y1 has no name"
        }
        set name [dict get $a name]
        if {$name in $seen} { error "xschem: $file: pin $name appears twice" }
        lappend seen $name
        lappend pins [list $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $a]
    }
    return $pins
}

# krab::xschem::symbol_pins FILE: dict pin -> {x y}, the centre of each pin box (where xschem joins
# a wire or a label to the pin), in the file's order.
proc krab::xschem::symbol_pins {file} {
    set out {}
    foreach p [PinBoxes $file] {
        lassign $p name x y
        dict set out $name [list [Num $x] [Num $y]]
    }
    return $out
}

# krab::xschem::sym_ports FILE: the symbol's pin names in the order xschem lists them on a netlist
# line: file order, or sorted by sim_pinnumber (lsort keeps equal keys in file order) when every pin has one.
proc krab::xschem::sym_ports {file} {
    set pins [PinBoxes $file]
    set all 1
    set keyed {}
    foreach p $pins {
        set a [lindex $p 3]
        if {![dict exists $a sim_pinnumber] || ![string is double -strict [dict get $a sim_pinnumber]]} {
            set all 0
            break
        }
        lappend keyed [list [dict get $a sim_pinnumber] [lindex $p 0]]
    }
    if {$all && [llength $pins]} {
        return [lmap k [lsort -real -index 0 $keyed] {lindex $k 1}]
    }
    return [lmap p $pins {lindex $p 0}]
}

# --- writing ---------------------------------------------------------------------------------------

# A coordinate as xschem writes it: integer when whole, else up to 6 decimals without trailing zeros.
proc krab::xschem::Num {v} {
    set s [format %.6f $v]
    if {[string first . $s] >= 0} { set s [string trimright [string trimright $s 0] .] }
    if {$s in {-0 ""}} { set s 0 }
    return $s
}

proc krab::xschem::Ceil {v step} {
    return [expr {int(ceil(double($v) / $step - 1e-9)) * $step}]
}

# A cell, port or net name: one xschem token that is neither a bus (a : or , inside brackets), a
# generated name (a leading #) nor a global (a trailing !), and that SPICE reads as one node.
proc krab::xschem::CheckName {what v} {
    if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.\[\]<>+-]*$} $v]} {
        error "xschem: $what '$v' is not a plain name (a letter, digit or _, then letters, digits, _ . \[ \] < > + -)"
    }
}

# An instance name: a letter, then letters, digits or _ (a bracket would make an instance array).
proc krab::xschem::CheckInstance {v} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $v]} {
        error "xschem: device name '$v' is not a letter followed by letters, digits or _"
    }
}

# Records NAME in the dict variable VAR (lower case -> name); fails when another name of the cell
# has the same letters in another case.
proc krab::xschem::SameCase {cell what var name} {
    upvar 1 $var seen
    set k [string tolower $name]
    if {[dict exists $seen $k] && [dict get $seen $k] ne $name} {
        error "xschem: cell $cell: ${what}s [dict get $seen $k] and $name differ only in case (SPICE reads them as one name)"
    }
    dict set seen $k $name
}

# One attribute key=value for an instance; values with spaces go in double quotes.
proc krab::xschem::AttrText {dev key value} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $key]} {
        error "xschem: device $dev: attribute name '$key' is not a plain name"
    }
    if {[regexp {["\\{}\n\r]} $value]} {
        error "xschem: device $dev: value of attribute $key contains a quote, backslash, brace or line break"
    }
    if {$value eq "" || [regexp {\s} $value]} { return "$key=\"$value\"" }
    return "$key=$value"
}

# Absolute path of a kit symbol, searched in krab::xschem::symdir (or both kits' folders).
proc krab::xschem::FindSymbol {symbol} {
    variable symdir
    set dirs $symdir
    if {![llength $dirs]} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            error "xschem: symbol $symbol: krab::xschem::symdir is empty and PDK_ROOT is not set"
        }
        set dirs [list [file join $::env(PDK_ROOT) sky130A libs.tech xschem] \
                      [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem]]
    }
    foreach d $dirs {
        set f [file join $d $symbol]
        if {[file isfile $f]} { return $f }
    }
    error "xschem: symbol $symbol not found in [join $dirs {, }]"
}

proc krab::xschem::SymbolText {cell ports} {
    variable version
    set n [llength $ports]
    set nleft [expr {($n + 1) / 2}]
    set rows [expr {max($nleft, $n - $nleft)}]
    # pins 20 apart on the 10 grid with stubs 20 long; the box is wide enough for two port names
    # side by side (about 6 units a character at text size 0.2)
    set longest 0
    foreach p $ports { set longest [expr {max($longest, [string length $p])}] }
    set hw [expr {max(60, [Ceil [expr {6 * $longest + 15}] 10])}]
    set pe [expr {$hw + 20}]
    set top -20
    set bot [expr {$rows * 20}]
    set t "v {$version\n}\nG {}\n"
    append t "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n"
    append t "V {}\nS {}\nE {}\n"
    append t "L 4 -$hw $top $hw $top {}\nL 4 $hw $top $hw $bot {}\nL 4 $hw $bot -$hw $bot {}\nL 4 -$hw $bot -$hw $top {}\n"
    set i 0
    foreach p $ports {
        # first half of the ports down the left side, the rest down the right, all in port order
        if {$i < $nleft} {
            set y [expr {$i * 20}]
            set x -$pe
            append t "L 4 -$pe $y -$hw $y {}\n"
            append t "T {$p} [expr {5 - $hw}] [expr {$y - 6}] 0 0 0.2 0.2 {}\n"
        } else {
            set y [expr {($i - $nleft) * 20}]
            set x $pe
            append t "L 4 $hw $y $pe $y {}\n"
            append t "T {$p} [expr {$hw - 5}] [expr {$y - 6}] 0 1 0.2 0.2 {}\n"
        }
        incr i
        append t "B 5 [Num [expr {$x - 2.5}]] [Num [expr {$y - 2.5}]] [Num [expr {$x + 2.5}]] [Num [expr {$y + 2.5}]]"
        append t " {name=$p dir=inout sim_pinnumber=$i}\n"
    }
    append t "T {@symname} -$hw [expr {$top - 30}] 0 0 0.3 0.3 {}\n"
    append t "T {@name} -$hw [expr {$bot + 5}] 0 0 0.2 0.2 {}\n"
    return $t
}

# krab::xschem::write DIR CELL PORTS DEVICES: writes DIR/CELL.sym and DIR/CELL.sch and returns their
# paths. Everything is checked before the first byte is written; on an error nothing is written.
proc krab::xschem::write {dir cell ports devices} {
    variable version
    variable grid
    CheckName cell $cell
    if {![llength $ports]} { error "xschem: cell $cell: the port list is empty" }
    set seen {}
    foreach p $ports {
        CheckName port $p
        if {$p in $seen} { error "xschem: cell $cell: port $p appears twice" }
        lappend seen $p
    }
    # SPICE and LVS read names without case: two names that differ only in case would be one node
    # (or one device) in the netlist while xschem keeps them apart
    set bycase {}
    foreach p $ports { SameCase $cell net bycase $p }
    # a cell may hold no device (a guard ring is only a net and its port)

    # read and check every device first
    set names {}
    set devs {}
    set minx 0; set maxx 0; set miny 0; set maxy 0
    foreach d $devices {
        if {[catch {dict size $d}]} { error "xschem: cell $cell: a device is not a dict: $d" }
        foreach k [dict keys $d] {
            if {$k ni {name symbol pins params}} { error "xschem: cell $cell: device key '$k' is not one of name symbol pins params" }
        }
        foreach k {name symbol pins} {
            if {![dict exists $d $k]} { error "xschem: cell $cell: a device has no '$k' key: $d" }
        }
        set name [dict get $d name]
        CheckInstance $name
        if {$name in $names} { error "xschem: cell $cell: device $name appears twice" }
        foreach n $names {
            if {[string equal -nocase $n $name]} {
                error "xschem: cell $cell: devices $n and $name differ only in case (SPICE reads them as one name)"
            }
        }
        lappend names $name
        set symbol [dict get $d symbol]
        if {$symbol eq "" || [regexp {[\s{}\\"]} $symbol]} { error "xschem: device $name: symbol '$symbol' is not a plain path" }
        set pins [dict get $d pins]
        set params [expr {[dict exists $d params] ? [dict get $d params] : {}}]
        if {[catch {dict size $pins}]} { error "xschem: device $name: pins is not a dict" }
        if {[catch {dict size $params}]} { error "xschem: device $name: params is not a dict" }
        if {[dict exists $params name]} { error "xschem: device $name: params may not set name" }
        set symfile [FindSymbol $symbol]
        set sympins [symbol_pins $symfile]
        if {![dict size $sympins]} { error "xschem: device $name: symbol $symbol has no pins" }
        dict for {pin net} $pins {
            if {![dict exists $sympins $pin]} {
                error "xschem: device $name: pin $pin is not a pin of symbol $symbol (pins: [dict keys $sympins])"
            }
            CheckName "net of device $name pin $pin" $net
            SameCase $cell net bycase $net
        }
        dict for {pin xy} $sympins {
            if {![dict exists $pins $pin]} { error "xschem: device $name: symbol pin $pin of $symbol has no net" }
            lassign $xy x y
            set minx [expr {min($minx, $x)}]; set maxx [expr {max($maxx, $x)}]
            set miny [expr {min($miny, $y)}]; set maxy [expr {max($maxy, $y)}]
        }
        set attrs [list "name=$name"]
        dict for {k v} $params { lappend attrs [AttrText $name $k $v] }
        lappend devs [list $name $symbol $sympins $pins [join $attrs " "]]
    }

    # a grid of cells, each wide enough for the widest symbol and its labels
    set ncols [expr {int(ceil(sqrt([llength $devs])))}]
    set pitchx [expr {[Ceil [expr {$maxx - $minx}] $grid] + 200}]
    set pitchy [expr {[Ceil [expr {$maxy - $miny}] $grid] + 80}]
    set offx [Ceil [expr {-$minx}] $grid]
    set offy [Ceil [expr {-$miny}] $grid]

    set sch "v {$version\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    # ports: one iopin each, in port order, in a column left of the devices
    set i 0
    foreach p $ports {
        incr i
        append sch "C {devices/iopin.sym} -200 [expr {$i * 40}] 0 1 {name=p$i lab=$p sim_pinnumber=$i}\n"
    }
    set k 0
    set l 0
    foreach dev $devs {
        lassign $dev name symbol sympins pins attrs
        set ox [expr {($k % $ncols) * $pitchx + $offx}]
        set oy [expr {($k / $ncols) * $pitchy + $offy}]
        append sch "C {$symbol} $ox $oy 0 0 {$attrs}\n"
        dict for {pin xy} $sympins {
            lassign $xy px py
            incr l
            # labels on pins left of the symbol's origin read to the left, the others to the right
            set flip [expr {$px < 0 ? 0 : 1}]
            append sch "C {devices/lab_pin.sym} [Num [expr {$ox + $px}]] [Num [expr {$oy + $py}]] 0 $flip {name=l$l sig_type=std_logic lab=[dict get $pins $pin]}\n"
        }
        incr k
    }
    set sym [SymbolText $cell $ports]

    # write both through temporary files, so that an I/O error leaves no half-written pair
    file mkdir $dir
    set symfile [file join $dir $cell.sym]
    set schfile [file join $dir $cell.sch]
    set done {}
    if {[catch {
        foreach {f text} [list $symfile $sym $schfile $sch] {
            set tmp $f.tmp
            set h [open $tmp w]
            lappend done $tmp
            fconfigure $h -translation lf -encoding utf-8
            puts -nonewline $h $text
            close $h
        }
        file rename -force $symfile.tmp $symfile
        file rename -force $schfile.tmp $schfile
    } msg opts]} {
        foreach tmp $done { file delete -force $tmp }
        return -options $opts $msg
    }
    return [list $symfile $schfile]
}
