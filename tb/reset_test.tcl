#!/usr/bin/env tclsh
# Reset test of the logic in Icarus: prints unknown_outputs = K
#
#     tclsh tb/reset_test.tcl ?RTL_FILE ...?
#
# The files default to rtl/*.sv. K counts the output bits, and the reg_rdata
# bits at each address, that read x or z in any sample after reset. The
# script exits non-zero only when the simulation can't be built or run, or
# its output is incomplete.

namespace eval reset {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # every sampled field and its width
    variable fields {preset 1 arm 1 coarse 7 fine 9 last 6 locked 1}
    foreach address {0 1 2 3 4 5 6 7 8 9 a b c d e f} {
        lappend fields rdata$address 8
    }
}

# Unknown bits in the simulation's printout, as a list of {field bit time},
# one entry for each bit that was ever x or z (at its first time). A missing,
# extra or malformed field, a sample count that doesn't match the closing
# line, or no samples at all is an error.
proc reset::unknown_bits {text} {
    variable fields
    set found {}
    set seen {}
    set samples 0
    set closing ""
    foreach line [split $text \n] {
        if {[regexp {^samples = (\d+)$} $line -> closing]} {
            continue
        }
        if {![regexp {^sample (\d+) (.*)$} $line -> time values]} {
            continue
        }
        set pairs {}
        foreach item [split [string trim $values] " "] {
            if {![regexp {^(\w+)=([01xzXZ]+)$} $item -> name bits]} {
                error "garbled field '$item' at $time"
            }
            if {[dict exists $pairs $name]} {
                error "field $name twice at $time"
            }
            dict set pairs $name [string tolower $bits]
        }
        if {[dict size $pairs] != [dict size $fields]} {
            error "sample at $time has [dict size $pairs] fields, expected [dict size $fields]"
        }
        dict for {name width} $fields {
            if {![dict exists $pairs $name]} {
                error "sample at $time has no $name"
            }
            set bits [dict get $pairs $name]
            if {[string length $bits] != $width} {
                error "$name at $time has [string length $bits] bits, expected $width"
            }
            # the printout is most significant bit first
            for {set k 0} {$k < $width} {incr k} {
                set bit [expr {$width - 1 - $k}]
                if {[string index $bits $k] in {x z} && ![dict exists $seen $name.$bit]} {
                    dict set seen $name.$bit 1
                    lappend found [list $name $bit $time]
                }
            }
        }
        incr samples
    }
    if {$closing eq ""} {
        error "no closing 'samples = N' line"
    }
    if {$samples == 0 || $samples != $closing} {
        error "$samples samples read, the simulation printed $closing"
    }
    return $found
}

proc reset::main {sources} {
    variable root
    set out [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""
                   ? $::env(SIGNOFF_DIR) : [file join $root build reset_test]}]
    file mkdir $out
    if {![llength $sources]} {
        set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
    }
    if {![llength $sources]} {
        error "no RTL found"
    }
    foreach source $sources {
        if {![file readable $source]} {
            error "$source is missing"
        }
    }
    set vvp [file join $out reset_test.vvp]
    exec iverilog -g2012 -s reset_test -o $vvp {*}$sources [file join $root tb reset_test.sv] 2>@1
    set text [exec vvp -n $vvp 2>@1]
    set found [reset::unknown_bits $text]
    foreach entry [lrange $found 0 19] {
        lassign $entry name bit time
        puts "unknown: $name\[$bit\] from $time ns"
    }
    puts "unknown_outputs = [llength $found]"
}

if {[info script] eq $::argv0} {
    if {[catch {reset::main $argv} message]} {
        puts stderr "reset test: $message"
        exit 1
    }
}
