# Tests of the model bench's measurements on edge lists and tables with known answers

source [file join [file dirname [info script]] .. benches model.tcl]
package require json

source [file join [file dirname [info script]] harness.tcl]

proc fails {name script {pattern *}} {
    global passed failed
    if {[catch {uplevel 1 $script} message] && [string match $pattern $message]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name (no error, or not '$pattern')"
    }
}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# A burst at 600 MHz from a start edge at 40 ns: edge 0 100 ps after it,
# the first period 10 % long, then 1/600 MHz.
proc edges {start delay period first} {
    set list [list [expr {$start + $delay}]]
    set t [expr {$start + $delay + $period * (1 + $first)}]
    for {set k 1} {$k <= 26} {incr k} {
        lappend list $t
        set t [expr {$t + $period}]
    }
    return $list
}

set period [expr {1 / 600e6}]
set start 40e-9
set burst [dict create start $start edges [edges $start 100e-12 $period 0.1]]

# settled frequency ignores the start-up error
check "settled frequency" {[near [settled_frequency $burst 24] 600e6 1]}

# start-up deviation: 10 % on period 1, none after
set deviation [startup_deviation $burst 24 3]
check "first period deviation" {[near [lindex $deviation 0] 0.1 1e-9]}
check "later periods" {[near [lindex $deviation 1] 0 1e-9] && [near [lindex $deviation 2] 0 1e-9]}

# Lock offset: replica 300 ps after the stop edge, flop clock 250 ps after
# edge 24, edge 0 100 ps after the start: 300 - 250 - 100 = -50 ps.
set edge24 [lindex [dict get $burst edges] 24]
dict set burst replica [expr {$start + 40e-9 + 300e-12}]
dict set burst fclk [expr {$edge24 + 250e-12}]
check "lock offset" {[near [lock_offset $burst 24] -50e-12 1e-15]}
dict set burst fclk [expr {$edge24 + 350e-12}]
check "lock offset sign" {[near [lock_offset $burst 24] -150e-12 1e-15]}
dict set burst replica [expr {$start + 40e-9 + 500e-12}]
check "lock offset replica" {[near [lock_offset $burst 24] 50e-12 1e-15]}

# the aperture moves the lock point earlier by its own size
check "lock offset with aperture" {[near [lock_offset $burst 24 60e-12] -10e-12 1e-15]}

# flop boundary: early from a gap of 70 ps up, in either order
set points {{100e-12 1} {40e-12 0} {70e-12 1} {55e-12 0} {10e-12 0}}
check "flop boundary" {[near [flop_boundary $points] 62.5e-12 1e-15]}
check "flop boundary reversed" {[near [flop_boundary [lreverse $points]] 62.5e-12 1e-15]}
fails "flop early at small gaps" {flop_boundary {{100e-12 0} {40e-12 1} {10e-12 1}}} "*swapped*"
fails "flop turning twice" {flop_boundary {{100e-12 1} {40e-12 0} {10e-12 1}}} "*turns 2 times*"
fails "flop never turning" {flop_boundary {{100e-12 1} {40e-12 1}}} "*turns 0 times*"

# share of a step, rising and falling, and a step too small to measure
check "share rising" {[near [step_share 600e6 609e6 610e6] 0.9 1e-9]}
check "share falling" {[near [step_share 610e6 601e6 600e6] 0.9 1e-9]}
check "share above one" {[near [step_share 600e6 611e6 610e6] 1.1 1e-9]}
fails "share of no step" {step_share 600e6 600e6 600.001e6} "*too small*"

# droop from the same codes after a short and a long sleep
check "droop falling" {[near [droop 600e6 599.7e6 480e-9] [expr {-0.3e6 / 600e6 / 480e-9}] 1e-6]}
check "droop rising" {[near [droop 599.7e6 600e6 480e-9] [expr {0.3e6 / 599.7e6 / 480e-9}] 1e-6]}
fails "droop without a longer sleep" {droop 600e6 599.7e6 0} "*sleep longer*"
fails "droop garbled" {droop 600e6 x 480e-9}

# Edges from a table: REF rising at 40 ns, a ring at 600 MHz from 40.1 ns,
# the flop's clock 250 ps after edge 24, the replica 300 ps after the stop.
proc ramp {times level} {
    set points {}
    foreach t $times {
        lappend points [list [expr {$t - 20e-12}] 0.0] [list [expr {$t + 20e-12}] $level] \
            [list [expr {$t + 400e-12}] $level] [list [expr {$t + 440e-12}] 0.0]
    }
    return $points
}

proc write_table {path columns} {
    set times {}
    dict for {name points} $columns {
        foreach point $points {
            lappend times [lindex $point 0]
        }
    }
    lappend times 0.0 120e-9
    set times [lsort -real -unique $times]
    set handle [open $path w]
    puts $handle "time [dict keys $columns]"
    foreach t $times {
        set row [format %.15g $t]
        dict for {name points} $columns {
            set value 0.0
            set t0 0.0
            set v0 0.0
            foreach point $points {
                lassign $point t1 v1
                if {$t1 >= $t} {
                    set value [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                    break
                }
                set t0 $t1
                set v0 $v1
                set value $v1
            }
            append row " [format %.15g $value]"
        }
        puts $handle $row
    }
    close $handle
}

set ring_edges [edges $start 100e-12 $period 0.0]
set columns [dict create \
    ref [list {0 0} {39.95e-9 0} {40.05e-9 1.8} {59.95e-9 1.8} {60.05e-9 0} {79.95e-9 0} {80.05e-9 1.8}] \
    ring [ramp $ring_edges 1.5] \
    fclk [ramp [list [expr {[lindex $ring_edges 24] + 250e-12}]] 1.5] \
    replica [list {0 1.5} {80.28e-9 1.5} {80.32e-9 0}] \
    win [list {0 0} {40.18e-9 0} {40.22e-9 1.5} {80.18e-9 1.5} {80.22e-9 0}] \
    count [list {0 0} {80e-9 0} {80.1e-9 24}] \
    early [list {0 0} {80e-9 0} {80.1e-9 1}]]
set path [file join [pwd] build model_test_table.txt]
file mkdir [file dirname $path]
write_table $path $columns
set vdd 1.8
set vreg 1.5
set found [burst_edges [burst::read_table $path] {{0 2 40 256}} 24]
set one [lindex $found 0]
check "table start edge" {[near [dict get $one start] 40e-9 1e-12]}
check "table edge 0" {[near [lindex [dict get $one edges] 0] 40.1e-9 1e-12]}
check "table count and early" {[dict get $one count] == 24 && [dict get $one early] == 1}
check "table lock offset" {[near [lock_offset $one 24] -50e-12 2e-12]}
check "table frequency" {[near [settled_frequency $one 24] 600e6 1e3]}
check "table window close" {[near [expr {[dict get $one close] - 40.1e-9 - 40e-9}] 100e-12 2e-12]}

# a table without the flop's clock or the window's close, or with too few ring edges, fails
dict set columns win {{0 0}}
write_table $path $columns
fails "no window close" {burst_edges [burst::read_table $path] {{0 2 40 256}} 24} "*window close*"
dict set columns win [list {0 0} {40.18e-9 0} {40.22e-9 1.5} {80.18e-9 1.5} {80.22e-9 0}]
dict set columns fclk {{0 0}}
write_table $path $columns
fails "no flop clock" {burst_edges [burst::read_table $path] {{0 2 40 256}} 24} "*no flop clock*"
dict set columns ring [ramp [lrange $ring_edges 0 20] 1.5]
write_table $path $columns
fails "too few edges" {burst_edges [burst::read_table $path] {{0 2 40 256}} 24} "*ring edges*"
dict unset columns replica
write_table $path $columns
fails "missing column" {burst_edges [burst::read_table $path] {{0 2 40 256}} 24} "*no column replica*"

# jitter estimate split into the model's noise terms
set output "jitter_ps = 20.0\njitter_ring_ps = 12.0\njitter_dac_ps = 6.0\njitter_ldo_ps = 8.0\njitter_start_ps = 3.0\njitter_outbuf_ps = 2.0"
lassign [jitter_split $output 24] total fields
check "jitter total" {$total == 20.0}
check "jitter per period" {[near [dict get $fields period_s] [expr {12e-12 / sqrt(23)}] 1e-18]}
check "jitter frozen" {[near [dict get $fields burst_frequency] [expr {10e-12 / (23 / 24.0 * 40e-9)}] 1e-12]}
check "jitter edge 0" {[near [dict get $fields edge0_s] 3e-12 1e-18]}
# the ring's bias devices are frozen over a burst like the DAC's
lassign [jitter_split "jitter_ps = 20.0\njitter_ring_white_ps = 3.0\njitter_ring_bias_ps = 4.0" 24] total fields
check "jitter ring bias frozen" {[near [dict get $fields burst_frequency] [expr {4e-12 / (23 / 24.0 * 40e-9)}] 1e-12]}
check "jitter ring white per period" {[near [dict get $fields period_s] [expr {3e-12 / sqrt(23)}] 1e-18]}
fails "jitter garbled" {jitter_split "jitter_ps = 20\njitter_ring_ps = nan" 24} "*printed*"
fails "jitter no total" {jitter_split "jitter_ring_ps = 12" 24} "*no jitter_ps*"
fails "jitter no sources" {jitter_split "jitter_ps = 12" 24} "*no source*"
# the FCW = 15 estimate spreads its frozen term over 14 periods of 1/375 MHz
lassign [jitter_split "jitter_ps = 20.0\njitter_dac_bias_ps = 7.0" 15] total fields
check "jitter frozen at FCW = 15" {[near [dict get $fields burst_frequency] [expr {7e-12 / (14 / 15.0 * 40e-9)}] 1e-12]}

# the row takes the worse of the two ends, whichever it is
check "worse end low" {[worse_end {59.0 25.7}] == 59.0}
check "worse end high" {[worse_end {25.7 59.0}] == 59.0}
fails "worse end none" {worse_end {}} "*no jitter*"
fails "worse end garbled" {worse_end {25.7 nan}} "*no figure*"
fails "worse end negative" {worse_end {-3 25.7}} "*no figure*"

# compare: each side's change from its own bursts before the step, worst
# burst in % of 25 MHz. Transistors from 575.1 MHz, model from 574.1 MHz:
# changes 23.9 and 24.9 against 22.9 and 25.4 differ by 1.0 and 0.5 MHz.
set t_side {575.0e6 575.2e6 599.0e6 600.0e6}
set m_side {574.0e6 574.2e6 597.0e6 599.5e6}
check "step error" {[near [step_error $t_side $m_side 2] 4.0 1e-6]}
check "step error later burst worst" {[near [step_error {575.0e6 575.2e6 600.0e6 599.0e6} {574.0e6 574.2e6 599.5e6 597.0e6} 2] 4.0 1e-6]}
check "step error offset cancels" {[near [step_error {580e6 605e6} {575e6 600e6} 1] 0.0 1e-9]}
check "step error sign" {[near [step_error {575e6 580e6} {575e6 570e6} 1] 40.0 1e-9]}
fails "step error short model" {step_error {575e6 590e6} {575e6} 1} "*against*"
fails "step error no burst before" {step_error {575e6 590e6} {575e6 590e6} 0} "*before the step*"
fails "step error no burst after" {step_error {575e6 590e6} {575e6 590e6} 2} "*before the step*"
fails "step error garbled" {step_error {575e6 x} {575e6 590e6} 1} "*no number*"

# transistor codes: 0.36 MHz a code, 1.8 MHz low needs 5 codes up
check "fine for target" {[fine_for 250 573.2e6 0.36e6 575e6] == 255}
check "fine for target above" {[fine_for 250 576.8e6 0.36e6 575e6] == 245}
fails "fine for negative gain" {fine_for 250 573.2e6 -0.36e6 575e6} "*positive*"
fails "fine for out of range" {fine_for 500 560e6 0.36e6 575e6} "*outside 0 to 511*"

# settling: burst 3 on against the mean of the last two, worst either way
check "settling error" {[near [settling_error {590e6 595e6 603e6 600e6 600e6 601e6 599e6}] 0.5 1e-9]}
check "settling error low" {[near [settling_error {590e6 595e6 597e6 600e6 600e6 601e6 599e6}] 0.5 1e-9]}
check "settling error reversed" {[near [settling_error {590e6 595e6 600e6 600e6 603e6 601e6 599e6}] 0.5 1e-9]}
check "settling error skips two" {[near [settling_error {500e6 500e6 600e6 600e6 600e6 600e6 600e6}] 0.0 1e-9]}
fails "settling error six bursts" {settling_error {600e6 600e6 600e6 600e6 600e6 600e6}} "*seven or more*"
fails "settling error garbled" {settling_error {600e6 600e6 x 600e6 600e6 600e6 600e6}} "*no positive number*"

# a burst too short for its frequency
fails "settled frequency short burst" {settled_frequency [dict create edges {1 2 3 4 5 6}] 14} "*no settled frequency*"

# ring curve from {current span}: sorted by current, the lowest first
set curve [ring_curve {4e-6 40e-9 20e-6 10e-9 10e-6 20e-9}]
check "ring curve order" {[dict get $curve ring_current_a] eq {4e-6 10e-6 20e-6}}
check "ring curve frequency" {[near [lindex [dict get $curve ring_hz] 0] 125e6 1] && [near [lindex [dict get $curve ring_hz] 2] 500e6 1]}
fails "ring curve lowest not first" {ring_curve {10e-6 20e-9 4e-6 40e-9 20e-6 10e-9}} "*less current*"
fails "ring curve two points" {ring_curve {4e-6 40e-9 20e-6 10e-9}} "*fewer than three*"
fails "ring curve garbled" {ring_curve {4e-6 40e-9 20e-6 0 10e-6 20e-9}} "*span*"

# figure lines passed through, exactly one whole number each
check "locked figure" {[count_figures "note: worst at FCW = 15\nlocked_bursts = 27\n" locked_bursts] eq "note: worst at FCW = 15\nlocked_bursts = 27"}
fails "locked figure missing" {count_figures "note: nothing" locked_bursts} "*0 locked_bursts lines*"
fails "locked figure twice" {count_figures "locked_bursts = 27\nlocked_bursts = 28" locked_bursts} "*2 locked_bursts lines*"
fails "locked figure garbled" {count_figures "locked_bursts = x" locked_bursts} "*printed*"
set unlock "relock_bursts = 18\nstep_off_locked_bursts = 8\nfalse_unlocks = 0"
check "unlock figures" {[count_figures $unlock step_off_locked_bursts relock_bursts false_unlocks] eq $unlock}
fails "unlock figure missing" {count_figures "relock_bursts = 18\nfalse_unlocks = 0" step_off_locked_bursts relock_bursts false_unlocks} "*0 step_off_locked_bursts lines*"
fails "unlock figure negative" {count_figures "relock_bursts = -1" relock_bursts} "*printed*"
fails "unlock figure fraction" {count_figures "false_unlocks = 0.5" false_unlocks} "*printed*"

# burst plans, steps and times
check "burst plan" {[burst_plan 1.2e-7 {{4 40 250} {2 40 314} {16 40 314}}] eq {{1.2e-7 4 40 250} {2e-7 2 40 314} {8.4e-7 16 40 314}}}
check "step up" {[stepped 250 64] == 314}
check "step down at the top" {[stepped 480 64] == 416}
check "since first" {[since_first [list [dict create start 1e-7] [dict create start 2.6e-7]]] eq {0.0 1.6e-7}}

# parameter file round trip
set params_path [file join [pwd] build model_test_params.json]
write_params $params_path [dict create corner tt generated_by "a test" ref_hz 25e6 ring_hz {1e8 2e8 3e8} \
    startup_deviation {} lock_offset_24_s -21e-12 jitter_15 [dict create period_s 3e-12 burst_frequency 0 edge0_s 0] \
    jitter_24 [dict create period_s 1e-12 burst_frequency 0 edge0_s 0]]
set handle [open $params_path r]
set read [json::json2dict [read $handle]]
close $handle
check "params corner" {[dict get $read corner] eq "tt"}
check "params list" {[llength [dict get $read ring_hz]] == 3}
check "params empty list" {[dict get $read startup_deviation] eq ""}
check "params number" {[near [dict get $read lock_offset_24_s] -21e-12 1e-20]}
check "params jitter" {[near [dict get $read jitter_24 period_s] 1e-12 1e-20]}
check "params jitter at FCW = 15" {[near [dict get $read jitter_15 period_s] 3e-12 1e-20]}

# The coarse staircase's pulse sources count one code each 200 ns: read at
# the middle of every step, the weighted sum of the bits is the step number.
proc pulse_value {spec t} {
    lassign $spec low high delay rise fall width period
    set x [expr {fmod($t - $delay, $period)}]
    if {$t < $delay || $x >= $rise + $width} {
        return $low
    }
    return $high
}
set bits {}
set weights {}
foreach line [split [count_sources] \n] {
    if {[regexp {^vs(\d) s\d 0 pulse\((.*)\)$} $line -> bit body]} {
        lappend bits [lmap field $body {expr {[string map {n e-9} $field]}}]
    } elseif {[regexp {^bcount count 0 v = v\(sweep\)\*\((.*)\)$} $line -> sum]} {
        set weights [lmap term [split [string map {" + " +} $sum] +] {lindex [split $term *] 0}]
    }
}
check "staircase bits" {[llength $bits] == 7 && $weights eq {1 2 4 8 16 32 64}}
set wrong {}
for {set code 0} {$code < 128} {incr code} {
    set t [expr {($code + 0.5) * 200e-9}]
    set sum 0
    foreach spec $bits weight $weights {
        incr sum [expr {$weight * round([pulse_value $spec $t])}]
    }
    if {$sum != $code} {
        lappend wrong $code
    }
}
check "staircase counts" {[llength $wrong] == 0}

file delete $path $params_path
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
