# Quadrature spacing of the ring phases, from the deck's wrdata table

source [file join [file dirname [info script]] burst.tcl]

namespace eval quadrature {
    variable settle 8e-9
    variable cycles 10
}

# Mean spacing in degrees of p0 to p2, p2 to p4, p4 to p6 and p6 to the next
# p0, over the p0 cycles that start at or after from. Every cycle must hold
# exactly one rise of p2, p4 and p6, in that order.
proc quadrature::spacings {rises0 rises2 rises4 rises6 from cycles} {
    set starts {}
    foreach t $rises0 {
        if {$t >= $from} {
            lappend starts $t
        }
    }
    if {[llength $starts] < $cycles + 1} {
        error "only [expr {max(0, [llength $starts] - 1)}] whole p0 cycles after [format %.3g $from] s, not $cycles"
    }
    set sums {0.0 0.0 0.0 0.0}
    for {set k 0} {$k < $cycles} {incr k} {
        set start [lindex $starts $k]
        set end [lindex $starts [expr {$k + 1}]]
        set times [list $start]
        foreach rises [list $rises2 $rises4 $rises6] name {p2 p4 p6} {
            set inside [burst::between $rises $start $end]
            if {[llength $inside] != 1} {
                error "$name rises [llength $inside] times in p0 cycle $k, not once"
            }
            lappend times [lindex $inside 0]
        }
        lappend times $end
        for {set j 0} {$j < 4} {incr j} {
            set gap [expr {[lindex $times [expr {$j + 1}]] - [lindex $times $j]}]
            if {$gap <= 0} {
                error "the phases rise out of order in p0 cycle $k"
            }
            lset sums $j [expr {[lindex $sums $j] + 360.0 * $gap / ($end - $start)}]
        }
    }
    return [lmap sum $sums {expr {$sum / $cycles}}]
}

# Error of the p2 to p4 spacing, less 90 degrees. That spacing runs through
# stage 4 and the start switch into stage 1, and so carries the switch's
# fixed error, which p6 to p0 repeats on the other half. A signed worst over
# all four would flip between those two from sample to sample, and its
# spread would then measure the flipping rather than the mismatch.
proc quadrature::switch_error {spacings} {
    if {[llength $spacings] != 4} {
        error "[llength $spacings] spacings, not 4"
    }
    return [expr {[lindex $spacings 1] - 90.0}]
}

# Rising crossings at half the mean rail over the judged time. Columns: time,
# phase0, phase2, phase4, phase6 and rail (VREG).
proc quadrature::measure {table} {
    variable settle
    variable cycles
    set times [burst::column $table time]
    set rail {}
    foreach t $times v [burst::column $table rail] {
        if {$t >= $settle} {
            lappend rail $v
        }
    }
    if {[llength $rail] == 0} {
        error "the table ends before [format %.3g $settle] s"
    }
    set level [expr {[burst::mean $rail] / 2}]
    set rises {}
    foreach name {phase0 phase2 phase4 phase6} {
        lappend rises [burst::crossings $times [burst::column $table $name] $level rise]
    }
    set spacings [spacings {*}$rises $settle $cycles]
    set starts [burst::between [lindex $rises 0] $settle [lindex $times end]]
    set period [expr {([lindex $starts $cycles] - [lindex $starts 0]) / $cycles}]
    return [dict create spacings $spacings error [switch_error $spacings] freq_mhz [expr {1e-6 / $period}]]
}

proc quadrature::report {path} {
    set figures [measure [burst::read_table $path]]
    puts [format "spacings %s deg at %.1f MHz" \
        [join [lmap s [dict get $figures spacings] {format %.3f $s}] ", "] [dict get $figures freq_mhz]]
    puts [format "spacing_error_deg = %.4f" [dict get $figures error]]
    puts [format "freq_mhz = %.3f" [dict get $figures freq_mhz]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    quadrature::report [file join $::env(SIGNOFF_DIR) quadrature.txt]
}
