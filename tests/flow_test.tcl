# Tests of the flow bench's readers on reports with known answers, and of the
# bench's refusal to run without its tools

source [file join [file dirname [info script]] .. flow flow.tcl]
source [file join [file dirname [info script]] harness.tcl]

cd [file join [file dirname [info script]] ..]

set slow [flow::slurp tests/cases/flow_timing_slow.rpt]
set fast [flow::slurp tests/cases/flow_timing_fast.rpt]
set log [flow::slurp tests/cases/flow_route_log.txt]
set listed [flow::slurp tests/cases/flow_route_drc.rpt]

# One corner: the worst setup path is an output, the worst hold path an input,
# and the asynchronous group's recovery and removal paths are not the worst.
set timing [flow::timing $slow]
check slow_setup {[dict get $timing setup slack] == 0.2791}
check slow_setup_path {[dict get $timing setup start] eq {loop.state_q[1]$_DFF_NN1_}
                       && [dict get $timing setup end] eq {last[1]}}
check slow_hold {[dict get $timing hold slack] == 0.1929}
check slow_hold_path {[dict get $timing hold start] eq {count[0]}
                      && [dict get $timing hold end] eq {loop.count_seen[0]$_DFFE_NN0P_}}
check slow_paths {[llength [flow::paths $slow]] == 4}

# A violated path keeps its sign.
set violated [string map {{0.2791   slack (MET)} {-0.2791   slack (VIOLATED)}
                          {worst slack max 0.2791} {worst slack max -0.2791}} $slow]
check violated_setup {[dict get [flow::timing $violated] setup slack] == -0.2791}

# Worst over the corners: setup is worst at slow and hold at fast here, so
# each order of the corners is tried and each kind must pick its own corner.
set timings [dict create slow [flow::timing $slow] fast [flow::timing $fast]]
set reversed [dict create fast [flow::timing $fast] slow [flow::timing $slow]]
foreach {name corners} [list in_order $timings reversed $reversed] {
    lassign [flow::worst $corners setup] corner path
    check ${name}_setup {$corner eq "slow" && [dict get $path slack] == 0.2791}
    lassign [flow::worst $corners hold] corner path
    check ${name}_hold {$corner eq "fast" && [dict get $path slack] == 0.1308}
}
fails no_corner {flow::worst {} setup} {no corner*}

# Reports that can't be trusted fail: cut short, with no hold paths, with the
# path types swapped, a slack that contradicts its verdict, no summary, or
# no report at all.
fails cut_short {flow::timing [string range $slow 0 [expr {[string length $slow] / 2}]]} {*can't be read*}
fails no_hold {flow::timing [string range $slow 0 [string first "Startpoint: rst_n" $slow 100]-1]} \
    {*no min path*}
fails swapped_types {flow::timing [string map {{Path Type: max} {Path Type: min} {Path Type: min} {Path Type: max}} $slow]} \
    {*is not the worst*}
fails wrong_verdict {flow::timing [string map {{0.2791   slack (MET)} {-0.2791   slack (MET)}} $slow]} \
    {*marked MET*}
fails no_worst_line {flow::timing [string map {{worst slack min} {worst min}} $slow]} {*no worst min slack*}
fails garbled_slack {flow::timing [string map {{0.1929   slack} {0.19x9   slack}} $slow]} {*can't be read*}
fails empty {flow::timing ""} {*no worst max slack*}
fails missing {flow::slurp tests/cases/no_such_report.rpt} {*is missing}

# Routing: the last count of the last detailed route, checked against the
# DRC report's entries.
check drc_clean {[flow::drc $log ""] == 0}
set dirty "$log\n\[INFO DRT-0199\]   Number of violations = 2.\n"
check drc_two {[flow::drc $dirty $listed] == 2}
fails drc_disagree {flow::drc $log $listed} {*counts 0 violations and its DRC report lists 2}
fails drc_no_count {flow::drc "Complete detail routing." ""} {*no violation count}

# Antennas: nets and pins from check_antennas' summary
check antennas_clean {[flow::antennas $log] eq {0 0}}
check antennas_some {[flow::antennas "\[INFO ANT-0002\] Found 3 net violations.\n\[INFO ANT-0001\] Found 5 pin violations."] eq {3 5}}
fails antennas_none {flow::antennas "Design area 17931 um^2 47% utilization."} {*no summary}

# The bench itself stops before the flow, with no figure, when its tools or
# ORFS are missing.
set ::env(SIGNOFF_DIR) [file normalize build/flow_test]
set path $::env(PATH)
set ::env(PATH) ""
set status [catch {exec [info nameofexecutable] flow/flow.tcl 2>@1} output]
set ::env(PATH) $path
check no_tools {$status && [regexp {make not found} $output] && ![regexp -line {^\w+ = } $output]}
set home [array get ::env FLOW_HOME]
file mkdir build/flow_test/no_orfs
set ::env(FLOW_HOME) [file normalize build/flow_test/no_orfs]
set status [catch {exec [info nameofexecutable] flow/flow.tcl 2>@1} output]
unset ::env(FLOW_HOME)
array set ::env $home
check no_orfs {$status && [regexp {ORFS can't read flow/config.mk} $output] && ![regexp -line {^\w+ = } $output]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
