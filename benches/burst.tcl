# Burst figures of the loop bench, from an ngspice wrdata table

namespace eval burst {
    variable last_bursts 4
    variable runt_share 0.3
}

# Read a wrdata table written with wr_singlescale and wr_vecnames.
# Any line that is not all numbers, or a short row, is an error.
proc burst::read_table {path} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "table $path has no data"
    }
    set names [lindex $lines 0]
    set width [llength $names]
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $width} {
            error "table $path row $row has [llength $line] fields, not $width"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "table $path row $row: '$value' is no number"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

proc burst::column {table name} {
    if {![dict exists $table $name]} {
        error "table has no column $name"
    }
    return [dict get $table $name]
}

# Times where v crosses level, interpolated; direction rise or fall.
proc burst::crossings {times values level direction} {
    set edges {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set hit [expr {$v0 < $level && $v >= $level}]
        } elseif {$direction eq "fall"} {
            set hit [expr {$v0 > $level && $v <= $level}]
        } else {
            error "direction is rise or fall, not $direction"
        }
        if {$hit} {
            lappend edges [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v - $v0)}]
        }
        set t0 $t
        set v0 $v
    }
    return $edges
}

proc burst::between {edges from to} {
    set inside {}
    foreach t $edges {
        if {$t >= $from && $t < $to} {
            lappend inside $t
        }
    }
    return $inside
}

# The value of a column at time t (the last sample at or before t).
proc burst::at {times values t} {
    set found [lindex $values 0]
    foreach time $times value $values {
        if {$time > $t} {
            break
        }
        set found $value
    }
    return $found
}

proc burst::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# One dict for each burst framed by run.
#   table   wrdata columns: time, clock (clk_out), run, ring (the counted
#           ring tap), coarse, fine
#   vdd     the output swing; vreg the ring's
proc burst::bursts {table fcw ref_period vdd vreg} {
    variable runt_share
    set times [column $table time]
    set clock [column $table clock]
    set run [column $table run]
    set ring [column $table ring]
    set coarse [column $table coarse]
    set fine [column $table fine]

    set run_rises [crossings $times $run [expr {$vdd / 2}] rise]
    set run_falls [crossings $times $run [expr {$vdd / 2}] fall]
    set clock_rises [crossings $times $clock [expr {$vdd / 2}] rise]
    set clock_falls [crossings $times $clock [expr {$vdd / 2}] fall]
    set ring_rises [crossings $times $ring [expr {$vreg / 2}] rise]
    set end [lindex $times end]

    set result {}
    foreach start $run_rises next [concat [lrange $run_rises 1 end] $end] {
        if {$start eq ""} {
            break
        }
        set stops [between $run_falls $start $next]
        if {[llength $stops] == 0} {
            # run still high when the simulation ended: no whole burst
            continue
        }
        set stop [lindex $stops 0]
        set rises [between $clock_rises [expr {$start - $ref_period / 4}] $next]
        set falls [between $clock_falls [expr {$start - $ref_period / 4}] $next]
        set burst [dict create start $start stop $stop cycles [llength $rises] \
            coarse [format %.0f [at $times $coarse $start]] \
            fine [format %.0f [at $times $fine $start]]]

        # whole cycles: a rise followed by a fall before the next rise, high long enough
        set whole 0
        if {[llength $rises] >= 2} {
            set period [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
        } else {
            set period $ref_period
        }
        foreach rise $rises following [concat [lrange $rises 1 end] $next] {
            set fall [lindex [between $falls $rise $following] 0]
            if {$fall ne "" && $fall - $rise >= $runt_share * $period} {
                incr whole
            }
        }
        dict set burst whole $whole

        if {[llength $rises] >= 2} {
            set n [llength $rises]
            set span [expr {[lindex $rises end] - [lindex $rises 0]}]
            dict set burst frequency [expr {($n - 1) / $span}]
            set mean [expr {$span / ($n - 1)}]
            set worst 0.0
            for {set i 4} {$i < $n} {incr i} {
                set p [expr {[lindex $rises $i] - [lindex $rises [expr {$i - 1}]]}]
                set error [expr {abs($p - $mean) / $mean * 100}]
                if {$error > $worst} {
                    set worst $error
                }
            }
            dict set burst period_error $worst
            set last_fall [lindex [between $falls [lindex $rises end] $next] 0]
            if {$last_fall eq ""} {
                set last_fall $next
            }
            dict set burst run_margin [expr {min([lindex $rises 0] - $start, $stop - $last_fall)}]
        } else {
            dict set burst frequency 0.0
            dict set burst period_error 100.0
            dict set burst run_margin -1.0
        }

        # lock point: ring edge FCW against edge 0, less one REF period
        set edges [between $ring_rises [expr {$start - $ref_period / 4}] $next]
        if {[llength $edges] > $fcw} {
            dict set burst offset [expr {[lindex $edges $fcw] - [lindex $edges 0] - $ref_period}]
        } else {
            dict set burst offset ""
        }
        lappend result $burst
    }
    return $result
}

# The burst whose capture first raised the logic's locked output, counted
# from 1 at the first burst in the table, or "" where it never rose. A rise
# before the first burst can't belong to one and fails.
proc burst::locked_burst {table bursts} {
    set times [column $table time]
    set rises [crossings $times [column $table locked] 0.5 rise]
    if {[llength $rises] == 0} {
        return ""
    }
    set rise [lindex $rises 0]
    set count 0
    foreach burst $bursts {
        if {[dict get $burst start] < $rise} {
            incr count
        }
    }
    if {$count == 0} {
        error "locked rose at [format %.1f [expr {$rise * 1e9}]] ns, before the first burst"
    }
    return $count
}

# The logic's locked output after each burst's capture, the REF falling
# edge 1.5 REF periods after its start edge at 50 % duty, read settle
# seconds later. A table that ends before a capture has settled fails.
proc burst::locked_after_captures {table bursts ref_period {settle 5e-9}} {
    set times [column $table time]
    set values [column $table locked]
    set result {}
    foreach burst $bursts {
        set when [expr {[dict get $burst start] + 1.5 * $ref_period + $settle}]
        if {$when > [lindex $times end]} {
            error "the table ends at [format %.1f [expr {[lindex $times end] * 1e9}]] ns, before the capture\
                of the burst at [format %.1f [expr {[dict get $burst start] * 1e9}]] ns has settled"
        }
        set index [expr {[lsearch -bisect -real $times $when]}]
        lappend result [expr {[lindex $values $index] > 0.5 ? 1 : 0}]
    }
    return $result
}

# Loop figures over the last four bursts, the ones that loop.locked judges.
proc burst::figures {bursts fcw ref_period} {
    variable last_bursts
    if {[llength $bursts] < $last_bursts} {
        error "only [llength $bursts] whole bursts, fewer than $last_bursts"
    }
    set judged [lrange $bursts end-[expr {$last_bursts - 1}] end]
    set target [expr {$fcw / $ref_period}]

    set fines {}
    set coarses {}
    set errors {}
    set period_errors {}
    set fewest ""
    set margin ""
    set offsets {}
    foreach burst $judged {
        lappend fines [dict get $burst fine]
        lappend coarses [dict get $burst coarse]
        lappend errors [expr {abs([dict get $burst frequency] - $target) / $target * 100}]
        lappend period_errors [dict get $burst period_error]
        set whole [dict get $burst whole]
        if {$fewest eq "" || $whole < $fewest} {
            set fewest $whole
        }
        set m [dict get $burst run_margin]
        if {$margin eq "" || $m < $margin} {
            set margin $m
        }
        if {[dict get $burst offset] ne ""} {
            lappend offsets [dict get $burst offset]
        }
    }

    set locked 1
    set fine_mean [mean $fines]
    foreach burst $judged fine $fines coarse $coarses error $errors {
        if {$coarse != [lindex $coarses 0] || abs($fine - $fine_mean) > 2
            || [dict get $burst whole] != $fcw || [dict get $burst cycles] != $fcw || $error > 0.25} {
            set locked 0
        }
    }
    set frequencies {}
    foreach burst $judged {
        lappend frequencies [dict get $burst frequency]
    }
    set average [mean $frequencies]
    set figures [dict create \
        locked $locked \
        freq_error_pct [expr {abs($average - $target) / $target * 100}] \
        period_error_pct [tcl::mathfunc::max {*}$period_errors] \
        min_cycles $fewest \
        run_margin_ps [expr {$margin * 1e12}]]
    # a burst whose ring stopped before edge FCW has no lock point
    if {[llength $offsets] > 0} {
        dict set figures lock_offset_ps [expr {[mean $offsets] * 1e12}]
    }
    return $figures
}
