# Tests of the quadrature bench's spacing figure on phases with known answers

source [file join [file dirname [info script]] .. benches quadrature.tcl]

source [file join [file dirname [info script]] harness.tcl]

proc near {a b {tolerance 1e-6}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Rising edges of p0, p2, p4 and p6 at 600 MHz from start, p2 to p6 at the
# given offsets in degrees after p0
set period [expr {1.0 / 600e6}]
proc phases {offsets {count 20} {start 1e-9}} {
    global period
    set result {}
    foreach offset [concat 0 $offsets] {
        set rises {}
        for {set k 0} {$k < $count} {incr k} {
            lappend rises [expr {$start + ($k + $offset / 360.0) * $period}]
        }
        lappend result $rises
    }
    return $result
}

# exact quadrature
set s [quadrature::spacings {*}[phases {90 180 270}] 5e-9 10]
check exact_spacings {[near [lindex $s 0] 90] && [near [lindex $s 1] 90] && [near [lindex $s 2] 90] && [near [lindex $s 3] 90]}
check exact_error {[near [quadrature::switch_error $s] 0.0]}

# p2 3 degrees late and p4 1 late: the pairs read 93, 88, 89 and 90, and the figure, p2 to p4, -2
set s [quadrature::spacings {*}[phases {93 181 270}] 5e-9 10]
check late_spacings {[near [lindex $s 0] 93] && [near [lindex $s 1] 88] && [near [lindex $s 2] 89] && [near [lindex $s 3] 90]}
check late_error {[near [quadrature::switch_error $s] -2.0]}

# the figure keeps its sign, and a larger error on another spacing does not take its place
check long_switch {[near [quadrature::switch_error [quadrature::spacings {*}[phases {90 185 270}] 5e-9 10]] 5.0]}
check short_switch {[near [quadrature::switch_error [quadrature::spacings {*}[phases {90 175 270}] 5e-9 10]] -5.0]}
check larger_elsewhere {[near [quadrature::switch_error [quadrature::spacings {*}[phases {97 182 270}] 5e-9 10]] -5.0]}
check three_spacings_fail {[catch {quadrature::switch_error {90 90 90}}]}

# the mean over cycles: p2 alternating 2 degrees late and on time reads 91
lassign [phases {90 180 270}] p0 p2 p4 p6
set wobbly $p2
for {set k 0} {$k < [llength $wobbly]} {incr k 2} {
    lset wobbly $k [expr {[lindex $wobbly $k] + 2.0 / 360 * $period}]
}
set s [quadrature::spacings $p0 $wobbly $p4 $p6 5e-9 10]
check mean_of_cycles {[near [lindex $s 0] 91.0]}

# cycles before from are not judged
set early [phases {90 180 270}]
lset early 1 0 [expr {[lindex $early 1 0] + 20.0 / 360 * $period}]
check settle_skipped {[near [quadrature::switch_error [quadrature::spacings {*}$early 3e-9 10]] 0.0]}
check settle_judged {![near [lindex [quadrature::spacings {*}$early 0.0 10] 0] 90.0 0.1]}

# too few cycles, a missing phase edge and phases out of order fail
check few_fails {[catch {quadrature::spacings {*}[phases {90 180 270} 8] 5e-9 10}]}
lassign [phases {90 180 270}] p0 p2 p4 p6
check missing_edge_fails {[catch {quadrature::spacings $p0 [lreplace $p2 8 8] $p4 $p6 5e-9 10}]}
check swapped_fails {[catch {quadrature::spacings {*}[phases {180 90 270}] 5e-9 10}]}

# A table as the deck writes it, with 40 ps edges on a 1.5 V rail, p2 3 degrees
# late and p4 1 late: the figure reads -2 from the crossings at half the rail.
set folder [file join [pwd] build test_quadrature]
file mkdir $folder
proc table {path offsets {rail 1.5}} {
    global period
    set rises [phases $offsets 24 1e-9]
    set times {0.0}
    foreach edges $rises {
        foreach e $edges {
            foreach x [list -20e-12 20e-12 [expr {$period / 2 - 20e-12}] [expr {$period / 2 + 20e-12}]] {
                lappend times [expr {$e + $x}]
            }
        }
    }
    set times [lsort -real -unique $times]
    set handle [open $path w]
    puts $handle " time phase0 phase2 phase4 phase6 rail"
    foreach t $times {
        set row [format %.12e $t]
        foreach edges $rises {
            set v 0.0
            foreach e $edges {
                # high for half a period after each rise, 40 ps ramps
                set x [expr {$t - $e}]
                if {$x > -20e-12 && $x < $period / 2 + 20e-12} {
                    set up [expr {min(1.0, ($x + 20e-12) / 40e-12)}]
                    set down [expr {min(1.0, ($period / 2 + 20e-12 - $x) / 40e-12)}]
                    set v [expr {$rail * min($up, $down)}]
                }
            }
            append row [format " %.6f" $v]
        }
        append row [format " %.6f" $rail]
        puts $handle $row
    }
    close $handle
}
table $folder/late.txt {93 181 270}
set f [quadrature::measure [burst::read_table $folder/late.txt]]
check table_error {[near [dict get $f error] -2.0 1e-3]}
check table_freq {[near [dict get $f freq_mhz] 600.0 0.01]}

# a missing file, a garbled line and a table without a rail must fail
check missing_fails {[catch {quadrature::report $folder/nothing.txt}]}
file copy -force $folder/late.txt $folder/garbled.txt
set handle [open $folder/garbled.txt a]
puts $handle "4.0e-08 0 0 x 0 1.5"
close $handle
check garbled_fails {[catch {quadrature::report $folder/garbled.txt}]}
set handle [open $folder/norail.txt w]
puts $handle " time phase0 phase2 phase4 phase6\n0 0 0 0 0\n1e-9 0 0 0 0"
close $handle
check no_rail_fails {[catch {quadrature::report $folder/norail.txt}]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
