# Test library tests

namespace eval krab::test::lib {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable tmp [krab::test::scratch lib]
}

# Load the kit adapter and the .mag unit
# A file loaded before this one may have them already, and loading them again would reset the
# build folder and Magic's unit.
if {[info commands krab::kit::use] eq ""} { source [file join $krab::test::lib::root prims kit.tcl] }
if {[info commands krab::lambda_um] eq ""} { source [file join $krab::test::lib::root prims magic.tcl] }

# Ports that agree, and one mismatch of each kind
krab::test::once lib_ports_agree_mismatches {
    set result {bbox {0 0 4 4} ports {A {layer metal2 rect {0 0 1 1}} B {layer metal3 rect {2 2 3 3}}}}
    set mag {{A metal2 {0 0 1 1}} {B metal3 {2 2 3 3}}}
    krab::test::ports_agree cell $result {A B} {A B} $mag
    foreach {want sym mag_case pattern} [list \
        {B A} {A B} $mag {cell: the dict's ports are {A B}, the documented ports {B A}} \
        {A B} {B A} $mag {cell: the .sym's pins are {B A}, the dict's ports {A B}} \
        {A B} {A B} [lrange $mag 0 0] {cell: the .mag's port labels are {A}, the dict's ports {A B}} \
        {A B} {A B} {{A metal1 {0 0 1 1}} {B metal3 {2 2 3 3}}} {cell: port A is on metal2 in the dict, on metal1 in the .mag} \
        {A B} {A B} {{A metal2 {0 0 1 1}} {B metal3 {2 2 3 3.001}}} {cell: port B is at {2 2 3 3} in the dict, at {2 2 3 3.001} in the .mag} \
    ] {
        krab::test::expect_error {krab::test::ports_agree cell $result $want $sym $mag_case} $pattern
    }
}

# Port labels in port order, in half lambda and in lambda
# A port line without its label, an unreadable scale and a missing file fail.
krab::test::once lib_mag_ports {
    krab::test::check {[info commands ::magic::box] ne ""} "no magic:: commands: the .mag unit is Magic's lambda, so this case runs inside Magic (make tests)"
    set file [file join $krab::test::lib::tmp ports.mag]
    set labels "rlabel metal2 20 0 40 10 0 OUT\nport 2 nsew\nrlabel metal1 0 0 10 10 0 IN\nport 1 nsew\n"
    set lambda [krab::lambda_um]
    foreach {scale um} [list "" $lambda "magscale 1 2\n" [expr {$lambda / 2}]] {
        krab::test::write_file $file "magic\ntech sky130A\n$scale<< labels >>\n$labels<< end >>\n"
        set want [list [list IN metal1 [lmap v {0 0 10 10} {expr {$v * $um}}]] [list OUT metal2 [lmap v {20 0 40 10} {expr {$v * $um}}]]]
        set got [krab::test::mag_ports $file]
        krab::test::check {$got eq $want} "scale '[string trim $scale]': ports $got, not $want"
    }
    krab::test::write_file $file "magic\n<< labels >>\nport 1 nsew\n<< end >>\n"
    krab::test::expect_error {krab::test::mag_ports $file} "*ports.mag: a port line without its label: port 1 nsew"
    krab::test::write_file $file "magic\nmagscale 0 2\n<< end >>\n"
    krab::test::expect_error {krab::test::mag_ports $file} "*ports.mag: unreadable scale line 'magscale 0 2'"
    krab::test::expect_error {krab::test::mag_ports [file join $krab::test::lib::tmp none.mag]} "no file *none.mag"
}

# Every file below a folder, sorted
krab::test::once lib_listing {
    set dir [file join $krab::test::lib::tmp listing]
    file mkdir [file join $dir b] [file join $dir a empty]
    foreach f {b/2 a/1 c} { krab::test::write_file [file join $dir $f] "" }
    set got [lmap f [krab::test::listing $dir] {string range $f [string length $dir/] end}]
    krab::test::check {$got eq {a/1 b/2 c}} "listing $got, not a/1 b/2 c"
}

# A case cell made once, and a failed call kept
krab::test::once lib_need {
    namespace eval ::krab::test::lib {
        variable made 0
        variable calls {good {incr krab::test::lib::made} bad {incr krab::test::lib::made; error broken}}
        variable results {}
    }
    foreach cell {good good} { set r [krab::test::need krab::test::lib::calls krab::test::lib::results $cell] }
    krab::test::check {$r == 1 && $krab::test::lib::made == 1} "good was made $krab::test::lib::made times, returned $r"
    foreach cell {bad bad} {
        krab::test::expect_error {krab::test::need krab::test::lib::calls krab::test::lib::results $cell} "generator call for bad failed: broken"
    }
    krab::test::check {$krab::test::lib::made == 2} "bad was called [expr {$krab::test::lib::made - 1}] times, not once"
}

# A failure that writes no file passes, one that writes a file or no failure fails
krab::test::once lib_fails_clean {
    set dir [file join $krab::test::lib::tmp fails_clean]
    file mkdir $dir
    set msg [krab::test::fails_clean $dir {error "option -w: bad"} "option -w:*"]
    krab::test::check {$msg eq "option -w: bad"} "returned '$msg'"
    set ::krab_test_lib_file [file join $dir written]
    krab::test::expect_error {
        krab::test::fails_clean $dir {krab::test::write_file $::krab_test_lib_file ""; error "option -w: bad"} "option -w:*"
    } "the failing call changed the build folder (new files: *written)"
    unset ::krab_test_lib_file
    krab::test::expect_error {krab::test::fails_clean $dir {set x 1} "option -w:*"} "expected an error matching 'option -w:\*', got none*"
}

# Each kind of unreadable GDS, and a kind that is none
krab::test::once lib_bad_gds {
    set dir $krab::test::lib::tmp
    set good [file join $dir good.gds]
    krab::test::write_file $good [string repeat x 400]
    foreach {kind size} {empty 0 garbled 17 truncated 300} {
        set path [krab::test::bad_gds $kind $dir $good]
        krab::test::check {$path eq [file join $dir $kind.gds] && [file size $path] == $size} "$kind: [file size $path] bytes in $path, not $size"
    }
    krab::test::expect_error {krab::test::bad_gds broken $dir} "no unreadable GDS of kind 'broken': empty, garbled or truncated"
}

# Python from PYTHON_EXE or python3, and a script that must exit 0
krab::test::once lib_python {
    krab::test::with_env PYTHON_EXE "" {
        lassign [krab::test::python {-c "import sys; print('ran'); sys.exit(3)"}] code output
    }
    krab::test::check {$code == 3 && $output eq "ran"} "python3 exited $code, printed '$output'"
    krab::test::with_env PYTHON_EXE [file join $krab::test::lib::tmp no_python] {
        krab::test::expect_error {krab::test::python {-c pass}} "*no_python did not run:*"
    }
    set output [krab::test::python_ok script.py {-c "print('done')"}]
    krab::test::check {$output eq "done"} "python_ok returned '$output'"
    krab::test::expect_error {krab::test::python_ok script.py {-c "import sys; print('broke'); sys.exit(2)"}} "script.py exited 2: broke"
}

# An environment variable set for a body and put back, after an error too
krab::test::once lib_with_env {
    set name KRAB_TEST_LIB_VARIABLE
    unset -nocomplain ::env($name)
    set inside [krab::test::with_env $name set { set ::env(KRAB_TEST_LIB_VARIABLE) }]
    krab::test::check {$inside eq "set"} "$name was '$inside' in the body, not 'set'"
    krab::test::check {![info exists ::env($name)]} "$name is left set after the body"
    set ::env($name) before
    krab::test::expect_error {krab::test::with_env $name during { error "body failed" }} "body failed"
    krab::test::check {$::env($name) eq "before"} "$name is '$::env($name)' after a failed body, not 'before'"
    unset ::env($name)
}

# A Magic run that ends and one whose script raises
krab::test::once lib_magic_run {
    set dir $krab::test::lib::tmp
    set out [krab::test::magic_run sky130 [file join $dir good.tcl] {puts "LAMBDA [tech lambda]"} "the good run"]
    krab::test::check {[string match "*LAMBDA *" $out]} "the good run printed no LAMBDA line: [string range $out end-300 end]"
    krab::test::expect_error {krab::test::magic_run sky130 [file join $dir bad.tcl] {error "drawing broke"} "the bad run"} \
        "the bad run failed: *RUN_ERROR drawing broke*"
}

# Remove the scratch folder
file delete -force $krab::test::lib::tmp
