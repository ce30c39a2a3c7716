# Tests of the ripple bench's sine fit, figure and burst edges

source [file join [file dirname [info script]] .. benches ripple.tcl]

source [file join [file dirname [info script]] harness.tcl]

proc near {a b {tolerance 1e-9}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

set pi [expr {acos(-1)}]

# count phases over one ripple period, starting at offset
proc phases {count {offset 0.0}} {
    global pi
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$offset + 2 * $pi * $k / $count}]
    }
    return $result
}

# known sine: offset 5, amplitude 12, phase 0.7 rad
set angles [phases 8]
set values [lmap a $angles {expr {5 + 12 * sin($a + 0.7)}}]
set fitted [ripple::fit $angles $values]
check sine_offset {[near [dict get $fitted offset] 5.0]}
check sine_amplitude {[near [dict get $fitted amplitude] 12.0]}
check sine_phase {[near [dict get $fitted phase] 0.7]}
check sine_terms {[near [dict get $fitted sine] [expr {12 * cos(0.7)}]] && [near [dict get $fitted cosine] [expr {12 * sin(0.7)}]]}

# both signs: a falling sine and a negative cosine
set values [lmap a $angles {expr {-12 * sin($a)}}]
set fitted [ripple::fit $angles $values]
check negative_sine {[near [dict get $fitted sine] -12.0] && [near [dict get $fitted cosine] 0.0]}
check negative_sine_phase {[near [expr {abs([dict get $fitted phase])}] $pi]}
set values [lmap a $angles {expr {3 - 7 * cos($a)}}]
set fitted [ripple::fit $angles $values]
check negative_cosine {[near [dict get $fitted cosine] -7.0] && [near [dict get $fitted sine] 0.0]}
check negative_cosine_phase {[near [dict get $fitted phase] [expr {-$pi / 2}]]}
check negative_cosine_amplitude {[near [dict get $fitted amplitude] 7.0]}

# unequal phase spacing still fits exactly
set uneven {0.1 0.5 1.4 2.0 2.9 3.3 4.4 5.0 5.9}
set values [lmap a $uneven {expr {-2 + 4 * sin($a - 1.2)}}]
set fitted [ripple::fit $uneven $values]
check uneven_amplitude {[near [dict get $fitted amplitude] 4.0]}
check uneven_phase {[near [dict get $fitted phase] -1.2]}

# The samples miss the crests, so the fitted sine wins: 2 x 10, where the
# peak-to-peak of the samples is 2 x 10 x cos(pi/8).
set angles [phases 8 [expr {$pi / 8}]]
set values [lmap a $angles {expr {10 * sin($a)}}]
set measured [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
check fit_wins_premise {$measured < 19.0}
check fit_wins {[near [ripple::edge_pp $angles $values] 20.0]}

# A response that drops out in the ripple's trough reads 18 % low on the
# sine alone (2.62 against 3.2), so the peak-to-peak must win.
set angles [phases 8]
set values [lmap a $angles {expr {sin($a) - 4 * max(0.0, -sin($a) - 0.7)}}]
set fitted [ripple::fit $angles $values]
check trough_premise {2 * [dict get $fitted amplitude] < 2.7}
check trough_pp_wins {[near [ripple::edge_pp $angles $values] 3.2]}
set reversed [lreverse $values]
check trough_order {[near [ripple::edge_pp [lreverse $angles] $reversed] 3.2]}

# too short, garbled, unequal or bunched input must fail
check three_points_fail {[catch {ripple::fit {0 2 4} {1 2 3}}]}
set angles [phases 4]
check four_phases_when_asked {[near [ripple::edge_pp $angles [lmap a $angles {expr {3 * cos($a)}}] 4] 6.0]}
check four_phases_by_default_fail {[catch {ripple::edge_pp $angles [lmap a $angles {expr {3 * cos($a)}}]}]}
check seven_phases_fail {[catch {ripple::edge_pp [phases 7] [lmap a [phases 7] {expr {sin($a)}}]}]}
set values [lmap a [phases 8] {expr {sin($a)}}]
check garbled_value_fails {[catch {ripple::fit [phases 8] [lreplace $values 3 3 abc]}]}
check garbled_phase_fails {[catch {ripple::fit [lreplace [phases 8] 2 2 1.0x] $values}]}
check empty_value_fails {[catch {ripple::fit [phases 8] [lreplace $values 3 3 {}]}]}
check unequal_lengths_fail {[catch {ripple::fit [phases 8] [lrange $values 0 6]}]}
check bunched_phases_fail {[catch {ripple::fit {1 1 1 1 1 1 1 1} $values}]}

# burst edges: REF at 80 ns, 24 output edges at 600 MHz from 80.3 ns
set period [expr {1 / 600e6}]
set ref_edges {40.05e-9 80.05e-9 120.05e-9}
set clock_edges {}
for {set k 0} {$k < 24} {incr k} {
    lappend clock_edges [expr {80.35e-9 + $k * $period}]
}
set edge [ripple::burst_edge $ref_edges $clock_edges 80e-9 121.5e-9 24]
check edge_last {[near [dict get $edge last] [expr {0.3e-9 + 23 * $period}] 1e-15]}
check edge_frequency {[near [dict get $edge frequency] 600e6 1.0]}

# a late last edge reads late, not early
set late [lreplace $clock_edges end end [expr {[lindex $clock_edges end] + 20e-12}]]
set edge_late [ripple::burst_edge $ref_edges $late 80e-9 121.5e-9 24]
check edge_late {[near [expr {[dict get $edge_late last] - [dict get $edge last]}] 20e-12 1e-15]}

# a missing or extra edge, or no REF edge at the start, must fail
check missing_edge_fails {[catch {ripple::burst_edge $ref_edges [lrange $clock_edges 0 22] 80e-9 121.5e-9 24}]}
check extra_edge_fails {[catch {ripple::burst_edge $ref_edges [concat $clock_edges 120.4e-9] 80e-9 121.5e-9 24}]}
check no_ref_fails {[catch {ripple::burst_edge {40.05e-9 120.05e-9} $clock_edges 80e-9 121.5e-9 24}]}

# code search on made-up tuning curves, with every probed code recorded
set probed {}
proc curve {offset slope bend code} {
    lappend ::probed $code
    return [expr {$offset + $slope * $code + $bend * $code * $code}]
}
lassign [ripple::nearest_code {curve 150e6 5e6 0} 600e6] code frequency step
check search_linear {$code == 90 && [near $frequency 600e6 1.0] && [near $step [expr {5e6 / 20}] 1.0]}
set probed {}
lassign [ripple::nearest_code {curve 500e6 5e6 0} 600e6] code frequency step
check search_below_first_probe {$code == 20 && 0 ni $probed}
set probed {}
lassign [ripple::nearest_code {curve 100e6 1.5e6 0.02e6} 600e6] code frequency step
set best 1e12
for {set c 0} {$c < 128} {incr c} {
    set best [expr {min($best, abs(100e6 + 1.5e6 * $c + 0.02e6 * $c * $c - 600e6))}]
}
check search_curved {[near [expr {abs($frequency - 600e6)}] $best 1.0]}
set probed {}
lassign [ripple::nearest_code {curve 0 5.5e6 0} 600e6] code frequency step
check search_above_last_probe {$code == 109 && 127 ni $probed}
check search_out_of_band_low_fails {[catch {ripple::nearest_code {curve 700e6 1e6 0} 600e6}]}
check search_out_of_band_high_fails {[catch {ripple::nearest_code {curve 100e6 1e6 0} 600e6}]}

# operating point from print all: nodes kept, branch currents and body nodes left out
set printed "Doing analysis at TEMP = 27.000000
nodes-begin
arm = 2.606284807326e-07
vreg = 1.500182000000e+00
xbias.nb = 5.797060e-01
xring.xm1.msky130_fd_pr__nfet_01v8#body = 1.2e-03
vldo#branch = -1.847920e-04

nodes-end
Total analysis time (seconds) = 5.7"
set nodes [ripple::node_voltages $printed nodes-begin nodes-end]
check nodes_read {[dict size $nodes] == 3 && [near [dict get $nodes vreg] 1.500182] && [near [dict get $nodes xbias.nb] 0.579706]}
check nodes_skip_hash {![dict exists $nodes vldo#branch] && [lsearch -glob [dict keys $nodes] *#*] < 0}
check nodes_outside_ignored {![dict exists $nodes TEMP] && ![dict exists $nodes Total]}

# no markers, no nodes, or a garbled line must fail
check nodes_no_markers_fail {[catch {ripple::node_voltages "arm = 0.1\nvreg = 1.5" nodes-begin nodes-end}]}
check nodes_no_end_fails {[catch {ripple::node_voltages "nodes-begin\narm = 0.1" nodes-begin nodes-end}]}
check nodes_only_branches_fail {[catch {ripple::node_voltages "nodes-begin\nvldo#branch = 1e-4\nnodes-end" nodes-begin nodes-end}]}
check nodes_garbled_value_fails {[catch {ripple::node_voltages "nodes-begin\narm = 0.1x\nnodes-end" nodes-begin nodes-end}]}
check nodes_garbled_line_fails {[catch {ripple::node_voltages "nodes-begin\nError: no such vector\nnodes-end" nodes-begin nodes-end}]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
