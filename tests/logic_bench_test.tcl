# Tests of the logic bench's runner: a good design, a dead one, and runs that can't finish

set passed 0
set failed 0

proc expect {what condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $what"
    }
}

cd [file join [file dirname [info script]] ..]
set ::env(SIGNOFF_DIR) [file normalize build/logic_bench_test]

proc bench {cases args} {
    set ::env(KAPWAKE_LOGIC_CASE) $cases
    set status [catch {exec tclsh tb/logic.tcl {*}$args 2>@1} output]
    return [list $status $output]
}

# A short set of cases: the register map and one cold start.
set short {^registers$|^cold_start tt FCW 24 N 4$}

lassign [bench $short] status output
expect "rtl/ passes ([string range $output end-400 end])" \
    {!$status && [regexp {(?m)^failures = 0$} $output] && [regexp {(?m)^2 passed, 0 failed$} $output]}
expect "rtl/ gives the reset figure" {[regexp {(?m)^unknown_outputs = \d+$} $output]}

# logic that never bursts fails both cases but still runs to the summary
lassign [bench $short tests/cases/logic_idle.sv] status output
expect "idle logic fails ([string range $output end-400 end])" \
    {!$status && [regexp {(?m)^failures = [1-9]\d*$} $output] && [regexp {(?m)^0 passed, 2 failed$} $output]}

# A lock detector that ignores the direction of the fine steps reports lock
# while the fine code walks, which the walk case must catch. The mutant is cut
# from rtl/kapwake_loop.sv so that it follows the design.
set mutant [file join $::env(SIGNOFF_DIR) kapwake_loop_walk.sv]
set channel [open rtl/kapwake_loop.sv]
set text [read $channel]
close $channel
set site {end else if (!reverse && s.lock_repeat) begin}
expect "the lock detector's direction rule is in rtl/kapwake_loop.sv" {[string first $site $text] >= 0}
file mkdir $::env(SIGNOFF_DIR)
set channel [open $mutant w]
puts -nonewline $channel [string map [list $site {end else if (1'b0) begin}] $text]
close $channel
set others [lsearch -all -inline -not [lsort [glob rtl/*.sv]] rtl/kapwake_loop.sv]
lassign [bench {^walk tt$} $mutant {*}$others] status output
expect "lock during a walk fails ([string range $output end-400 end])" \
    {!$status && [regexp {walked one way} $output] && [regexp {(?m)^0 passed, 1 failed$} $output]}

# no figure where the simulation can't run or stops early
lassign [bench $short tests/cases/no_such_logic.sv] status output
expect "missing RTL fails" {$status && ![regexp {failures =} $output]}
lassign [bench {(}] status output
expect "a crash before the summary fails" {$status && ![regexp {(?m)^failures =} $output]}
set path $::env(PATH)
set ::env(PATH) ""
set status [catch {exec [info nameofexecutable] tb/logic.tcl 2>@1} output]
set ::env(PATH) $path
expect "no Icarus fails ($output)" {$status && [regexp {iverilog not found} $output]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
