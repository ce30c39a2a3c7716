# Tests of the device-area estimate on netlists with known answers

source [file join [file dirname [info script]] .. benches area.tcl]

source [file join [file dirname [info script]] harness.tcl]

proc fails {name text {cell block}} {
    global passed failed
    if {[catch {area::total [area::read $text] $cell}]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: no error"
    }
}

set handle [open [file join [file dirname [info script]] cases area_case.sp] r]
set text [read $handle]
close $handle
set subckts [area::read $text]

# resistor 141, MIM 150, leaf 6 and 2 x 2; the wire capacitor counts nothing
check block_total {abs([area::total $subckts block] - 301.0) < 1e-9}
check block_mim {abs([area::total $subckts block {} mim] - 150.0) < 1e-9}
check block_silicon {abs([area::total $subckts block {} silicon] - 151.0) < 1e-9}
check leaf_default {abs([area::total $subckts leaf] - 2.0) < 1e-9}
check leaf_override {abs([area::total $subckts leaf {wn 0.5}] - 1.0) < 1e-9}

# a missing width, a garbled value, an undefined child and an unknown device fail
fails no_width ".subckt block a vss\nxn a a vss vss sky130_fd_pr__nfet_01v8 l=0.15\n.ends"
fails garbled ".subckt block a vss\nxn a a vss vss sky130_fd_pr__nfet_01v8 w=1x l=0.15\n.ends"
fails no_child ".subckt block a vss\nxu a vss missing\n.ends"
fails no_rule ".subckt block a vss\nxd a vss sky130_fd_pr__diode_pw2nd_05v5 area=1\n.ends"
fails no_cell ".subckt other a vss\n.ends"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
