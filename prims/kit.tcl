# Kit adapter

namespace eval krab {
    variable prims [file dirname [file normalize [info script]]]
    variable root  [file dirname $prims]
    # Output root
    # Sourcing this file again resets it, so a caller sets it after the last source.
    variable build [file join $root build]
}

namespace eval krab::kit {
    variable current ""
    variable valid {sky130 sg13g2}
}

# Make the kit's adapter current
proc krab::kit::use {kit} {
    variable current
    variable valid
    if {$kit ni $valid} {
        error "kit: unknown kit '$kit'; the kit is one of: [join $valid {, }]"
    }
    set adapter [file join $krab::prims kit $kit.tcl]
    if {![file exists $adapter]} {
        error "kit: the $kit kit adapter (prims/kit/$kit.tcl) is not built yet"
    }
    if {![namespace exists ::krab::kit::$kit]} {
        uplevel #0 [list source $adapter]
    }
    set want [set ::krab::kit::${kit}::tech]
    if {[info commands ::tech] ne "" && [tech name] ne $want} {
        error "kit: $kit needs Magic's $want tech, but [tech name] is loaded"
    }
    set current $kit
    return $kit
}

# Current adapter's namespace
proc krab::kit::ns {} {
    variable current
    if {$current eq ""} { error "kit: no kit chosen (krab::kit::use)" }
    return ::krab::kit::$current
}

# Rule value in um
proc krab::kit::rule {name} {
    set rules [set [ns]::rules]
    if {![dict exists $rules $name]} { error "kit: the [namespace tail [ns]] adapter has no rule '$name'" }
    return [dict get $rules $name]
}

# MOS roles
proc krab::kit::roles {} { return [dict keys [set [ns]::mos]] }

# One MOS role
proc krab::kit::mos {role} {
    set roles [set [ns]::mos]
    if {![dict exists $roles $role]} { error "kit: no MOS role '$role'" }
    return [dict get $roles $role]
}

# Call an adapter procedure
proc krab::kit::call {name args} { return [[ns]::$name {*}$args] }

# Wiring layer m1, m2 or m3
proc krab::kit::layer {name} {
    set layers [set [ns]::layers]
    if {![dict exists $layers $name]} { error "kit: the [namespace tail [ns]] adapter has no layer '$name'" }
    return [dict get $layers $name]
}

# Any other adapter value
proc krab::kit::get {var} {
    if {![info exists [ns]::$var]} { error "kit: the [namespace tail [ns]] adapter has no '$var'" }
    return [set [ns]::$var]
}

# Kit's xschem folder
proc krab::kit::symdir {} {
    return [file join $::env(PDK_ROOT) [set [ns]::pdk] libs.tech xschem]
}
