# Tests of the loop bench's burst figures on tables with known answers

source [file join [file dirname [info script]] .. benches burst.tcl]

source [file join [file dirname [info script]] harness.tcl]

# A table of bursts, piecewise linear with 40 ps edges: REF period 40 ns,
# run high for one REF period from 40 ns into each burst, clk_out with
# cycles whole cycles from the run edge plus delay, and the ring tap with
# one edge more.
#   frequencies  one output frequency a burst
#   options      cycles, delay, runt (index of a cut pulse), swap (index of
#                an edge made late by a tenth of a period), fine and coarse
#                lists, n (REF periods a burst), locked (the logic's locked
#                output after each burst's capture, 20 ns after the run)
proc pulses {edges widths high} {
    set points {}
    foreach e $edges w $widths {
        lappend points [list [expr {$e - 20e-12}] 0.0] [list [expr {$e + 20e-12}] $high] \
            [list [expr {$e + $w - 20e-12}] $high] [list [expr {$e + $w + 20e-12}] 0.0]
    }
    return $points
}

proc steps {times values} {
    set points {}
    set previous [lindex $values 0]
    foreach t $times v $values {
        lappend points [list [expr {$t - 20e-12}] $previous] [list [expr {$t + 20e-12}] $v]
        set previous $v
    }
    return $points
}

# value of a piecewise-linear signal (list of {t v}, sorted) at t
proc level {points t} {
    set t0 0.0
    set v0 [lindex $points 0 1]
    foreach point $points {
        lassign $point t1 v1
        if {$t1 >= $t} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

proc table {path frequencies args} {
    set options [dict merge {cycles 24 delay 50e-12 runt -1 swap -1 fine {} coarse {} n 4 locked {}} $args]
    dict with options {}
    set ref 40e-9
    set clock_edges {}
    set clock_widths {}
    set ring_edges {}
    set ring_widths {}
    set run_edges {}
    set run_widths {}
    set change_times {0}
    set fine_values {256}
    set coarse_values {60}
    set capture_times {0}
    set locked_values {0}
    set b 0
    foreach f $frequencies {
        set start [expr {$b * $n * $ref + $ref}]
        set period [expr {1.0 / $f}]
        lappend run_edges $start
        lappend run_widths $ref
        lappend change_times [expr {$start - 10e-9}]
        lappend fine_values [lindex [concat $fine 256] [expr {min($b, [llength $fine])}]]
        lappend coarse_values [lindex [concat $coarse 60] [expr {min($b, [llength $coarse])}]]
        lappend capture_times [expr {$start + 1.5 * $ref}]
        lappend locked_values [expr {$b < [llength $locked] ? [lindex $locked $b] : [lindex $locked_values end]}]
        for {set i 0} {$i <= $cycles} {incr i} {
            set t [expr {$start + $delay + $i * $period}]
            lappend ring_edges $t
            lappend ring_widths [expr {0.5 * $period}]
            if {$i == $cycles} {
                continue
            }
            if {$i == $swap} {
                set t [expr {$t + 0.1 * $period}]
            }
            lappend clock_edges $t
            lappend clock_widths [expr {$i == $runt ? 0.1 * $period : 0.5 * $period}]
        }
        incr b
    }
    set end [expr {($b * $n + 1) * $ref}]
    set signals [list [pulses $clock_edges $clock_widths 1.8] [pulses $run_edges $run_widths 1.8] \
        [pulses $ring_edges $ring_widths 1.5] [steps $change_times $coarse_values] \
        [steps $change_times $fine_values] [steps $capture_times $locked_values]]
    set times [list 0.0 $end]
    foreach signal $signals {
        foreach point $signal {
            lappend times [lindex $point 0]
        }
    }
    set handle [open $path w]
    puts $handle "time clock run ring coarse fine locked"
    foreach t [lsort -real -unique $times] {
        set row [list [format %.9e $t]]
        foreach signal $signals {
            lappend row [format %.6g [level $signal $t]]
        }
        puts $handle [join $row " "]
    }
    close $handle
}

proc figures_of {path fcw} {
    set table [burst::read_table $path]
    set bursts [burst::bursts $table $fcw 40e-9 1.8 1.5]
    return [burst::figures $bursts $fcw 40e-9]
}

set folder [file join [pwd] build test_burst]
file mkdir $folder

# exact 600 MHz: locked, no error, lock point one REF period after edge 0
table $folder/exact.txt {600e6 600e6 600e6 600e6 600e6}
set f [figures_of $folder/exact.txt 24]
check exact_locked {[dict get $f locked] == 1}
check exact_error {[dict get $f freq_error_pct] < 0.01}
check exact_cycles {[dict get $f min_cycles] == 24}
check exact_offset {abs([dict get $f lock_offset_ps]) < 10}
check exact_period {[dict get $f period_error_pct] < 0.05}
check exact_margin {[dict get $f run_margin_ps] > 40 && [dict get $f run_margin_ps] < 60}

# 0.2 % fast: locked, error 0.2 %, lock point 80 ps early
table $folder/fast.txt {601.2e6 601.2e6 601.2e6 601.2e6}
set f [figures_of $folder/fast.txt 24]
check fast_locked {[dict get $f locked] == 1}
check fast_error {abs([dict get $f freq_error_pct] - 0.2) < 0.01}
check fast_offset {abs([dict get $f lock_offset_ps] + 79.8) < 5}

# 0.3 % slow: not locked, and the sign of the offset flips
table $folder/slow.txt {598.2e6 598.2e6 598.2e6 598.2e6}
set f [figures_of $folder/slow.txt 24]
check slow_unlocked {[dict get $f locked] == 0}
check slow_error {abs([dict get $f freq_error_pct] - 0.3) < 0.01}
check slow_offset {[dict get $f lock_offset_ps] > 100}

# half the frequency with half the cycles: a factor of 2 is caught
table $folder/half.txt {300e6 300e6 300e6 300e6} cycles 12
set f [figures_of $folder/half.txt 24]
check half_unlocked {[dict get $f locked] == 0}
check half_error {abs([dict get $f freq_error_pct] - 50) < 0.1}
check half_cycles {[dict get $f min_cycles] == 12}

# one cycle missing in the last burst
table $folder/short.txt {600e6 600e6 600e6 600e6} cycles 23
set f [figures_of $folder/short.txt 24]
check short_unlocked {[dict get $f locked] == 0}
check short_cycles {[dict get $f min_cycles] == 23}

# a runt is not a whole cycle
table $folder/runt.txt {600e6 600e6 600e6 600e6} runt 10
set f [figures_of $folder/runt.txt 24]
check runt_unlocked {[dict get $f locked] == 0}
check runt_cycles {[dict get $f min_cycles] == 23}

# edge 6 late by 10 % of a period: periods 6 and 7 err by +10 % and -10 %
table $folder/swap.txt {600e6 600e6 600e6 600e6} swap 6
set f [figures_of $folder/swap.txt 24]
check swap_period {abs([dict get $f period_error_pct] - 10) < 0.5}

# an edge moved within the first three periods is not judged
table $folder/early_swap.txt {600e6 600e6 600e6 600e6} swap 2
set f [figures_of $folder/early_swap.txt 24]
check early_swap_period {[dict get $f period_error_pct] < 0.05}

# fine codes: within 2 of their mean is locked, 3 away is not, in both orders
table $folder/fine_ok.txt {600e6 600e6 600e6 600e6} fine {255 257 256 256}
check fine_ok {[dict get [figures_of $folder/fine_ok.txt 24] locked] == 1}
table $folder/fine_wide.txt {600e6 600e6 600e6 600e6} fine {250 256 256 256}
check fine_wide {[dict get [figures_of $folder/fine_wide.txt 24] locked] == 0}
table $folder/fine_wide_last.txt {600e6 600e6 600e6 600e6} fine {256 256 256 250}
check fine_wide_last {[dict get [figures_of $folder/fine_wide_last.txt 24] locked] == 0}

# a coarse move in the last four bursts is not locked, first or last
table $folder/coarse_first.txt {600e6 600e6 600e6 600e6} coarse {59 60 60 60}
check coarse_first {[dict get [figures_of $folder/coarse_first.txt 24] locked] == 0}
table $folder/coarse_last.txt {600e6 600e6 600e6 600e6} coarse {60 60 60 61}
check coarse_last {[dict get [figures_of $folder/coarse_last.txt 24] locked] == 0}

# worst period error and worst frequency: unequal bursts in both orders
table $folder/order_a.txt {600e6 600e6 600e6 601.2e6}
table $folder/order_b.txt {601.2e6 600e6 600e6 600e6}
set a [figures_of $folder/order_a.txt 24]
set b [figures_of $folder/order_b.txt 24]
check order_same {abs([dict get $a freq_error_pct] - [dict get $b freq_error_pct]) < 0.005}
check order_value {abs([dict get $a freq_error_pct] - 0.05) < 0.01}

# burst at which the logic's locked output first rose
proc locked_of {path fcw} {
    set table [burst::read_table $path]
    return [burst::locked_burst $table [burst::bursts $table $fcw 40e-9 1.8 1.5]]
}
table $folder/locked_third.txt {600e6 600e6 600e6 600e6 600e6} locked {0 0 1}
check locked_third {[locked_of $folder/locked_third.txt 24] == 3}
table $folder/locked_first.txt {600e6 600e6 600e6 600e6 600e6} locked {1}
check locked_first {[locked_of $folder/locked_first.txt 24] == 1}
table $folder/locked_never.txt {600e6 600e6 600e6 600e6 600e6}
check locked_never {[locked_of $folder/locked_never.txt 24] eq ""}

# locked after each capture, the last capture included
proc locked_after_of {path fcw} {
    set table [burst::read_table $path]
    return [burst::locked_after_captures $table [burst::bursts $table $fcw 40e-9 1.8 1.5] 40e-9]
}
table $folder/locked_after.txt {600e6 600e6 600e6 600e6 600e6} locked {0 1 0 0 1}
check locked_after {[locked_after_of $folder/locked_after.txt 24] eq {0 1 0 0 1}}
table $folder/locked_after_last.txt {600e6 600e6 600e6} locked {0 0 1}
check locked_after_last {[locked_after_of $folder/locked_after_last.txt 24] eq {0 0 1}}
set short [burst::read_table $folder/locked_after_last.txt]
set found [burst::bursts $short 24 40e-9 1.8 1.5]
dict set short time [lreplace [dict get $short time] end end 2.9e-7]
fails locked_after_cut {burst::locked_after_captures $short $found 40e-9} "*before the capture*"

# the first rise counts, whether a loss of lock follows it or comes before
table $folder/locked_lost.txt {600e6 600e6 600e6 600e6 600e6 600e6} locked {0 1 0 0 1}
check locked_lost {[locked_of $folder/locked_lost.txt 24] == 2}
table $folder/locked_late.txt {600e6 600e6 600e6 600e6 600e6 600e6} locked {0 0 0 1 0 1}
check locked_late {[locked_of $folder/locked_late.txt 24] == 4}

# at N = 2 the capture falls 20 ns before the next start
table $folder/locked_n2.txt {600e6 600e6 600e6 600e6 600e6} locked {0 0 0 0 1} n 2
check locked_n2 {[locked_of $folder/locked_n2.txt 24] == 5}

# a rise before the first burst, a missing column and a garbled value fail
set handle [open $folder/exact.txt r]
set rows [split [string trim [read $handle]] \n]
close $handle
set handle [open $folder/locked_early.txt w]
puts $handle [lindex $rows 0]
puts $handle [lindex $rows 1]
foreach row [lrange $rows 2 end] {
    puts $handle [lreplace $row end end 1]
}
close $handle
check locked_early_fails {[catch {locked_of $folder/locked_early.txt 24}]}
set handle [open $folder/locked_none.txt w]
puts $handle "time clock run ring coarse fine"
foreach row [lrange $rows 1 end] {
    puts $handle [lrange $row 0 end-1]
}
close $handle
check locked_column_fails {[catch {locked_of $folder/locked_none.txt 24}]}
set handle [open $folder/locked_garbled.txt w]
puts $handle "time clock run ring coarse fine locked"
foreach row [lrange $rows 1 end] {
    puts $handle [lreplace $row end end x]
}
close $handle
check locked_garbled_fails {[catch {locked_of $folder/locked_garbled.txt 24}]}

# fewer than four bursts, a missing table and a garbled line must fail
table $folder/three.txt {600e6 600e6 600e6}
check three_fails {[catch {figures_of $folder/three.txt 24}]}
check missing_fails {[catch {figures_of $folder/nothing.txt 24}]}
file copy -force $folder/exact.txt $folder/garbled.txt
set handle [open $folder/garbled.txt a]
puts $handle "4.1e-07 1.8 0 abc 60 256 0"
close $handle
check garbled_fails {[catch {figures_of $folder/garbled.txt 24}]}
set handle [open $folder/garbled2.txt w]
puts $handle "time clock run ring coarse fine\n0 0 0 0 60 256\n1e-9 0 0 0 60\n2e-9 0 0 0 60 256"
close $handle
check short_row_fails {[catch {figures_of $folder/garbled2.txt 24}]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
