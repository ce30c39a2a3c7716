# Tests of the reset test's count of unknown output bits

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
source tb/reset_test.tcl

# a sample line with every field known, and names to spoil it with
proc line {time {changes {}}} {
    set values [dict create preset 0 arm 1 coarse 0000000 fine 100000000 last 010111 locked 0]
    foreach address {0 1 2 3 4 5 6 7 8 9 a b c d e f} {
        dict set values rdata$address 00000000
    }
    dict for {name value} $changes {
        dict set values $name $value
    }
    set text "sample $time"
    dict for {name value} $values {
        append text " $name=$value"
    }
    return $text
}

proc count {text} {
    return [llength [reset::unknown_bits $text]]
}

# known answers: each bit counts once, x and z alike, whatever the sample
expect "all known" {[count "[line 100]\n[line 140]\nsamples = 2"] == 0}
expect "one x" {[count "[line 100 {arm x}]\nsamples = 1"] == 1}
expect "x in one sample, z in the next, other bits" \
    {[count "[line 100 {coarse 00x0000}]\n[line 140 {coarse 0000z0x rdatae zzzzzzzz}]\nsamples = 2"] == 11}
expect "same bit twice counts once" \
    {[count "[line 100 {fine x00000000}]\n[line 140 {fine x00000000}]\nsamples = 2"] == 1}
set found [reset::unknown_bits "[line 100]\n[line 140 {last 01011x}]\nsamples = 2"]
expect "bit index from the right, first time kept" {$found eq {{last 0 140}}}
set found [reset::unknown_bits "[line 100 {coarse x000000}]\nsamples = 1"]
expect "most significant bit first" {$found eq {{coarse 6 100}}}
expect "other lines of the simulation are ignored" \
    {[count "VCD info: nothing\n[line 100 {locked z}]\nreset_test.sv:9: \$finish called\nsamples = 1"] == 1}

# missing or garbled input must fail
proc fails {what text} {
    expect $what [catch {reset::unknown_bits $text}]
}
fails "empty output" ""
fails "no samples" "samples = 0"
fails "no closing line" [line 100]
fails "fewer samples than the closing line" "[line 100]\nsamples = 2"
fails "field missing" "[string map {{ locked=0} {}} [line 100]]\nsamples = 1"
fails "field twice" "[line 100] arm=0\nsamples = 1"
fails "unknown field" "[line 100] extra=0\nsamples = 1"
fails "wrong width" "[line 100 {coarse 000000}]\nsamples = 1"
fails "bad character" "[line 100 {fine 10000000q}]\nsamples = 1"

# whole runs: the RTL, a stand-in with 15 unknown bits, and a missing file
set status [catch {exec tclsh tb/reset_test.tcl 2>@1} output]
expect "rtl/ reads 0 ($output)" {!$status && [regexp {(?m)^unknown_outputs = 0$} $output]}
set status [catch {exec tclsh tb/reset_test.tcl tests/cases/reset_unknown_logic.sv 2>@1} output]
expect "stand-in reads 15 ($output)" {!$status && [regexp {(?m)^unknown_outputs = 15$} $output]}
set status [catch {exec tclsh tb/reset_test.tcl tests/cases/no_such_logic.sv 2>@1} output]
expect "missing RTL fails" {$status && ![regexp {unknown_outputs} $output]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
