# Tests of the ring_start bench's settling figures on edges with known answers

source [file join [file dirname [info script]] .. benches ring_start.tcl]

source [file join [file dirname [info script]] harness.tcl]

proc near {a b {tolerance 1e-6}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# 24 rising edges from start, one period a list entry (23 periods, the
# first is period 1); changes maps a period to its relative deviation
set nominal [expr {1.0 / 600e6}]
proc edges {changes {start 82e-9}} {
    global nominal
    set t $start
    set result [list $t]
    for {set i 1} {$i < 24} {incr i} {
        set scale 1.0
        if {[dict exists $changes $i]} {
            set scale [expr {1.0 + [dict get $changes $i]}]
        }
        set t [expr {$t + $nominal * $scale}]
        lappend result $t
    }
    return $result
}

# clean 600 MHz burst
set f [ring_start::figures [edges {}]]
check clean_error {[near [dict get $f period_error_pct] 0.0]}
check clean_freq {[near [dict get $f freq_mhz] 600.0 1e-6]}

# Period 10 is long by 3 % of the burst mean: L = 1.03 (P - 1) T / (P - 1.03)
# over P = 23 periods. It reads +3, not 6 or 1.5.
set long [expr {1.03 * 22 / (23 - 1.03) - 1.0}]
set f [ring_start::figures [edges [list 10 $long]]]
check long_error {[near [dict get $f period_error_pct] 3.0]}
check long_sign {[near [dict get $f signed_pct] 3.0]}
check long_period {[dict get $f worst_period] == 10}

# the same period short by 3 % of the mean
set short [expr {0.97 * 22 / (23 - 0.97) - 1.0}]
set f [ring_start::figures [edges [list 10 $short]]]
check short_error {[near [dict get $f period_error_pct] 3.0]}
check short_sign {[near [dict get $f signed_pct] -3.0]}

# unequal deviations in both orders; +1 % on period 20 keeps the mean exact
set f [ring_start::figures [edges {6 0.02 15 -0.03 20 0.01}]]
check order_a {[near [dict get $f period_error_pct] 3.0] && [dict get $f worst_period] == 15}
set f [ring_start::figures [edges {6 -0.03 15 0.02 20 0.01}]]
check order_b {[near [dict get $f period_error_pct] 3.0] && [dict get $f worst_period] == 6}
check order_b_sign {[near [dict get $f signed_pct] -3.0]}

# periods 1 to 3 are not judged, period 4 is
set f [ring_start::figures [edges {2 0.10 3 -0.10}]]
check third_skipped {[near [dict get $f period_error_pct] 0.0]}
set f [ring_start::figures [edges {3 -0.10 4 0.10}]]
check fourth_judged {[near [dict get $f period_error_pct] 10.0] && [dict get $f worst_period] == 4}

# a 1 % slow burst reads 594 MHz
set slow [lmap t [edges {}] {expr {82e-9 + ($t - 82e-9) * 1.01}}]
check slow_freq {[near [dict get [ring_start::figures $slow] freq_mhz] [expr {600.0 / 1.01}]]}

# an edge past the 24th is not judged; fewer than 24 edges or edges out of order fail
set extra [edges {}]
lappend extra [expr {[lindex $extra end] + 3 * $nominal}]
check extra_ignored {[near [dict get [ring_start::figures $extra] period_error_pct] 0.0]}
check few_fails {[catch {ring_start::figures [lrange [edges {}] 0 22]}]}
set swapped [edges {}]
lset swapped 12 [lindex $swapped 10]
check order_fails {[catch {ring_start::figures $swapped}]}

# A table as the deck writes it, with 40 ps edges: run from 80 to 120 ns, a
# stray ring pulse before the window and the ring at 600 MHz from 80.4 ns.
set folder [file join [pwd] build test_ring_start]
file mkdir $folder
proc table {path {run_fall 120e-9}} {
    global nominal
    set points {}
    set pulses [list 60e-9]
    foreach t [edges {} 80.4e-9] {
        lappend pulses $t
    }
    lappend pulses 120.4e-9
    set ring {}
    foreach t $pulses {
        lappend ring [list [expr {$t - 20e-12}] 0.0] [list [expr {$t + 20e-12}] 1.5] \
            [list [expr {$t + $nominal / 2 - 20e-12}] 1.5] [list [expr {$t + $nominal / 2 + 20e-12}] 0.0]
    }
    set handle [open $path w]
    puts $handle " time ring window"
    puts $handle "0.0 0.0 0.0"
    foreach point $ring {
        lassign $point t v
        set run [expr {$t > 80e-9 && $t < $run_fall ? 1.5 : 0.0}]
        puts $handle [format "%.12e %.6f %.6f" $t $v $run]
    }
    close $handle
}
table $folder/clean.txt
set f [ring_start::figures [ring_start::edges [burst::read_table $folder/clean.txt]]]
check table_error {[near [dict get $f period_error_pct] 0.0 1e-4]}
check table_freq {[near [dict get $f freq_mhz] 600.0 1e-3]}
check table_edges {[llength [ring_start::edges [burst::read_table $folder/clean.txt]]] == 24}

# a missing file, a garbled line and a window that never closes must fail
check missing_fails {[catch {ring_start::report $folder/nothing.txt}]}
file copy -force $folder/clean.txt $folder/garbled.txt
set handle [open $folder/garbled.txt a]
puts $handle "1.3e-07 1.5 zero"
close $handle
check garbled_fails {[catch {ring_start::report $folder/garbled.txt}]}
table $folder/open.txt 1.0
check open_window_fails {[catch {ring_start::report $folder/open.txt}]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
