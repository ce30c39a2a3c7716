# Tests of the make targets' argument checks: a wrong value stops with the
# allowed values and runs nothing

set passed 0
set failed 0

proc try {arguments expect} {
    global passed failed
    # make echoes each command that it runs
    set status [catch {exec make {*}$arguments 2>@1} output]
    if {$status && [string match *$expect* $output] && ![regexp {signoff (sim|run)|iverilog|mkdir} $output]} {
        incr passed
    } else {
        incr failed
        puts "FAIL make $arguments: $output"
    }
}

cd [file join [file dirname [info script]] ..]
try {loop CORNER=slow_warm} "use one of: tt ss_hot ff_cold"
try {bench CORNER=TT} "use one of: tt ss_hot ff_cold"
try {ripple CORNER=slow} "use one of: tt ss_hot ff_cold"
try {model CORNER=hot} "use one of: tt ss_hot ff_cold"
try {loop FCW=14} "15 to 24"
try {loop FCW=25} "15 to 24"
try {loop FCW=2x} "15 to 24"
try {loop N=1} "2 to 16"
try {loop N=17} "2 to 16"
try {loop N=} "2 to 16"
try {power CORNER=typical} "use one of: tt ss_hot ff_cold"
try {power FCW=30} "15 to 24"
try {power N=17} "2 to 16"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
