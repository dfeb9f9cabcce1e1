# xschem symbol and schematic writer

namespace eval krab::xschem {
    # Folders searched for kit symbols
    # When it is empty, both kits' folders under $PDK_ROOT are searched, SKY130 first.
    variable symdir {}
    variable version {xschem version=3.4.5 file_version=1.2}
    variable grid 10
}

# ---------------------------------------------------------------------------------------------
# Reading xschem files

# Elements of a file in file order
# xschem escapes \ { and } inside a braced string with a backslash.
proc krab::xschem::Elements {text file} {
    set n [string length $text]
    set i 0
    set out {}
    while {$i < $n} {
        while {$i < $n && [string is space [string index $text $i]]} { incr i }
        if {$i >= $n} break
        set type [string index $text $i]
        incr i

        # Count its braced strings
        # Text (T) and instances (C) carry two, every other element one.
        set braced [expr {$type in {T C} ? 2 : 1}]
        if {$type ni {v G K V S E F L B P A T N C [ ]}} {
            error "xschem: $file: unknown element '$type' at character $i"
        }

        # Read bare tokens and unescaped braced strings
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

# Attributes of an attribute string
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

# Read a file as UTF-8
proc krab::xschem::ReadText {file} {
    if {![file isfile $file] || ![file readable $file]} {
        error "xschem: symbol file $file does not exist or is not readable"
    }
    set channel [open $file r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# Pin boxes of a symbol in file order
proc krab::xschem::PinBoxes {file} {
    set pins {}
    set seen {}
    foreach element [Elements [ReadText $file] $file] {
        lassign $element type fields
        if {$type ne "B" || [lindex $fields 0] ne "5"} continue
        if {[llength $fields] != 6} { error "xschem: $file: pin box with [llength $fields] fields" }
        lassign $fields layer x1 y1 x2 y2 attr
        foreach v [list $x1 $y1 $x2 $y2] {
            if {![string is double -strict $v]} { error "xschem: $file: pin box coordinate '$v' is not a number" }
        }
        set attrs [Attrs $attr]
        if {![dict exists $attrs name] || [dict get $attrs name] eq ""} {
            error "xschem: $file: pin box at $x1 $y1 has no name"
        }
        set name [dict get $attrs name]
        if {$name in $seen} { error "xschem: $file: pin $name appears twice" }
        lappend seen $name
        lappend pins [list $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $attrs]
    }
    return $pins
}

# Centre of each pin box
# xschem joins a wire or a label to a pin at its centre.
proc krab::xschem::symbol_pins {file} {
    set out {}
    foreach p [PinBoxes $file] {
        lassign $p name x y
        dict set out $name [list [Num $x] [Num $y]]
    }
    return $out
}

# Pin names in netlist order
# xschem sorts the pins by sim_pinnumber when every pin has one, else keeps file order. lsort
# keeps equal numbers in file order, as xschem does.
proc krab::xschem::sym_ports {file} {
    set pins [PinBoxes $file]
    set all_numbered 1
    set keyed {}
    foreach p $pins {
        set attrs [lindex $p 3]
        if {![dict exists $attrs sim_pinnumber] || ![string is double -strict [dict get $attrs sim_pinnumber]]} {
            set all_numbered 0
            break
        }
        lappend keyed [list [dict get $attrs sim_pinnumber] [lindex $p 0]]
    }
    if {$all_numbered && [llength $pins]} {
        return [lmap k [lsort -real -index 0 $keyed] {lindex $k 1}]
    }
    return [lmap p $pins {lindex $p 0}]
}

# ---------------------------------------------------------------------------------------------
# Writing

# Coordinate as xschem writes it
proc krab::xschem::Num {v} {
    set s [format %.6f $v]
    if {[string first . $s] >= 0} { set s [string trimright [string trimright $s 0] .] }
    if {$s in {-0 ""}} { set s 0 }
    return $s
}

# Round up to a step
proc krab::xschem::Ceil {v step} {
    return [expr {int(ceil(double($v) / $step - 1e-9)) * $step}]
}

# Check a cell, port or net name
# The name must not read as a bus, a generated name or a global, and SPICE must read it as one
# node.
proc krab::xschem::CheckName {what v} {
    if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.\[\]<>+-]*$} $v]} {
        error "xschem: $what '$v' is not a plain name (a letter, digit or _, then letters, digits, _ . \[ \] < > + -)"
    }
}

# Check an instance name
# A bracket would make an instance array.
proc krab::xschem::CheckInstance {v} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $v]} {
        error "xschem: device name '$v' is not a letter followed by letters, digits or _"
    }
}

# Record a name, failing on a case twin
proc krab::xschem::SameCase {cell what var name} {
    upvar 1 $var seen
    set k [string tolower $name]
    if {[dict exists $seen $k] && [dict get $seen $k] ne $name} {
        error "xschem: cell $cell: ${what}s [dict get $seen $k] and $name differ only in case (SPICE reads them as one name)"
    }
    dict set seen $k $name
}

# One instance attribute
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

# Find a kit symbol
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
    foreach dir $dirs {
        set path [file join $dir $symbol]
        if {[file isfile $path]} { return $path }
    }
    error "xschem: symbol $symbol not found in [join $dirs {, }]"
}

# Text of the cell's symbol
proc krab::xschem::SymbolText {cell ports} {
    variable version
    set n [llength $ports]
    set nleft [expr {($n + 1) / 2}]
    set rows [expr {max($nleft, $n - $nleft)}]

    # Size the box
    # Pins are 20 apart with stubs 20 long. The box holds two port names side by side, at about 6
    # units a character at text size 0.2.
    set longest 0
    foreach p $ports { set longest [expr {max($longest, [string length $p])}] }
    set half_width [expr {max(60, [Ceil [expr {6 * $longest + 15}] 10])}]
    set pin_end [expr {$half_width + 20}]
    set top -20
    set bottom [expr {$rows * 20}]

    # Write header, box and pins
    set text "v {$version\n}\nG {}\n"
    append text "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n"
    append text "V {}\nS {}\nE {}\n"
    append text "L 4 -$half_width $top $half_width $top {}\nL 4 $half_width $top $half_width $bottom {}\nL 4 $half_width $bottom -$half_width $bottom {}\nL 4 -$half_width $bottom -$half_width $top {}\n"
    set i 0
    foreach p $ports {
        # First half left, the rest right
        if {$i < $nleft} {
            set y [expr {$i * 20}]
            set x -$pin_end
            append text "L 4 -$pin_end $y -$half_width $y {}\n"
            append text "T {$p} [expr {5 - $half_width}] [expr {$y - 6}] 0 0 0.2 0.2 {}\n"
        } else {
            set y [expr {($i - $nleft) * 20}]
            set x $pin_end
            append text "L 4 $half_width $y $pin_end $y {}\n"
            append text "T {$p} [expr {$half_width - 5}] [expr {$y - 6}] 0 1 0.2 0.2 {}\n"
        }
        incr i
        append text "B 5 [Num [expr {$x - 2.5}]] [Num [expr {$y - 2.5}]] [Num [expr {$x + 2.5}]] [Num [expr {$y + 2.5}]]"
        append text " {name=$p dir=inout sim_pinnumber=$i}\n"
    }
    append text "T {@symname} -$half_width [expr {$top - 30}] 0 0 0.3 0.3 {}\n"
    append text "T {@name} -$half_width [expr {$bottom + 5}] 0 0 0.2 0.2 {}\n"
    return $text
}

# Write the cell's symbol and schematic
# Everything is checked before the first byte is written, so an error writes nothing.
proc krab::xschem::write {dir cell ports devices} {
    variable version
    variable grid

    # Check the cell and ports
    CheckName cell $cell
    if {![llength $ports]} { error "xschem: cell $cell: the port list is empty" }
    set seen {}
    foreach p $ports {
        CheckName port $p
        if {$p in $seen} { error "xschem: cell $cell: port $p appears twice" }
        lappend seen $p
    }
    # SPICE and LVS read names without case, so two names that differ only in case would be one
    # node or device in the netlist while xschem keeps them apart.
    set bycase {}
    foreach p $ports { SameCase $cell net bycase $p }

    # Check every device
    # A cell may hold no device, as a guard ring alone does.
    set names {}
    set devs {}
    set minx 0; set maxx 0; set miny 0; set maxy 0
    foreach device $devices {
        if {[catch {dict size $device}]} { error "xschem: cell $cell: a device is not a dict: $device" }
        foreach k [dict keys $device] {
            if {$k ni {name symbol pins params}} { error "xschem: cell $cell: device key '$k' is not one of name symbol pins params" }
        }
        foreach k {name symbol pins} {
            if {![dict exists $device $k]} { error "xschem: cell $cell: a device has no '$k' key: $device" }
        }
        set name [dict get $device name]
        CheckInstance $name
        if {$name in $names} { error "xschem: cell $cell: device $name appears twice" }
        foreach n $names {
            if {[string equal -nocase $n $name]} {
                error "xschem: cell $cell: devices $n and $name differ only in case (SPICE reads them as one name)"
            }
        }
        lappend names $name
        set symbol [dict get $device symbol]
        if {$symbol eq "" || [regexp {[\s{}\\"]} $symbol]} { error "xschem: device $name: symbol '$symbol' is not a plain path" }
        set pins [dict get $device pins]
        set params [expr {[dict exists $device params] ? [dict get $device params] : {}}]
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

    # Size the device grid
    # Each place is wide enough for the widest symbol and its labels.
    set ncols [expr {int(ceil(sqrt([llength $devs])))}]
    set pitchx [expr {[Ceil [expr {$maxx - $minx}] $grid] + 200}]
    set pitchy [expr {[Ceil [expr {$maxy - $miny}] $grid] + 80}]
    set offx [Ceil [expr {-$minx}] $grid]
    set offy [Ceil [expr {-$miny}] $grid]

    # Place one iopin per port
    set sch "v {$version\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    set i 0
    foreach p $ports {
        incr i
        append sch "C {devices/iopin.sym} -200 [expr {$i * 40}] 0 1 {name=p$i lab=$p sim_pinnumber=$i}\n"
    }

    # Place devices and label their pins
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
            # Flip labels right of the origin
            set flip [expr {$px < 0 ? 0 : 1}]
            append sch "C {devices/lab_pin.sym} [Num [expr {$ox + $px}]] [Num [expr {$oy + $py}]] 0 $flip {name=l$l sig_type=std_logic lab=[dict get $pins $pin]}\n"
        }
        incr k
    }
    set sym [SymbolText $cell $ports]

    # Write both through temporary files
    # An I/O error then leaves no half-written pair.
    file mkdir $dir
    set symfile [file join $dir $cell.sym]
    set schfile [file join $dir $cell.sch]
    set done {}
    if {[catch {
        foreach {f text} [list $symfile $sym $schfile $sch] {
            set tmp $f.tmp
            set channel [open $tmp w]
            lappend done $tmp
            fconfigure $channel -translation lf -encoding utf-8
            puts -nonewline $channel $text
            close $channel
        }
        file rename -force $symfile.tmp $symfile
        file rename -force $schfile.tmp $schfile
    } msg opts]} {
        foreach tmp $done { file delete -force $tmp }
        return -options $opts $msg
    }
    return [list $symfile $schfile]
}
