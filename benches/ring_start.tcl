# Settling figures of the ring_start bench, from the deck's wrdata table

source [file join [file dirname [info script]] burst.tcl]

namespace eval ring_start {
    variable vreg 1.5
    variable cycles 24
    variable first_judged 4
}

# Rising p0 crossings at VREG/2 inside the run window (columns ring and window).
proc ring_start::edges {table} {
    variable vreg
    set times [burst::column $table time]
    set level [expr {$vreg / 2}]
    set starts [burst::crossings $times [burst::column $table window] $level rise]
    set stops [burst::crossings $times [burst::column $table window] $level fall]
    if {[llength $starts] != 1 || [llength $stops] != 1} {
        error "run must rise and fall once, not [llength $starts] and [llength $stops] times"
    }
    set start [lindex $starts 0]
    set stop [lindex $stops 0]
    if {$stop <= $start} {
        error "run falls before it rises"
    }
    return [burst::between [burst::crossings $times [burst::column $table ring] $level rise] $start $stop]
}

# Edges 0 to cycles - 1 of the burst. Period i runs from edge i - 1 to edge i,
# and periods from first_judged on are held against the burst's mean period.
# The figure is the largest deviation in percent, and signed gives its sign
# (positive for a long period).
proc ring_start::figures {rises} {
    variable cycles
    variable first_judged
    if {[llength $rises] < $cycles} {
        error "only [llength $rises] ring edges in the run window, not $cycles"
    }
    set rises [lrange $rises 0 [expr {$cycles - 1}]]
    set mean [expr {([lindex $rises end] - [lindex $rises 0]) / ($cycles - 1)}]
    if {$mean <= 0} {
        error "ring edges are not in time order"
    }
    set worst 0.0
    set signed 0.0
    set worst_period 0
    for {set i $first_judged} {$i < $cycles} {incr i} {
        set period [expr {[lindex $rises $i] - [lindex $rises [expr {$i - 1}]]}]
        if {$period <= 0} {
            error "ring edges $i and [expr {$i - 1}] are not in time order"
        }
        set error [expr {($period - $mean) / $mean * 100}]
        if {abs($error) > $worst} {
            set worst [expr {abs($error)}]
            set signed $error
            set worst_period $i
        }
    }
    return [dict create period_error_pct $worst signed_pct $signed worst_period $worst_period \
        freq_mhz [expr {1e-6 / $mean}]]
}

proc ring_start::report {path} {
    set figures [figures [edges [burst::read_table $path]]]
    puts [format "worst period %d, %+.3f %% against the burst mean" \
        [dict get $figures worst_period] [dict get $figures signed_pct]]
    puts [format "period_error_pct = %.4f" [dict get $figures period_error_pct]]
    puts [format "freq_mhz = %.3f" [dict get $figures freq_mhz]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ring_start::report [file join $::env(SIGNOFF_DIR) ring_start.txt]
}
