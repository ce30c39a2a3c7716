# Device area of each block from its SPICE netlist
#
# An estimate of what the devices alone take, before wiring and spacing:
# a MOS device is W x (L + 0.58 um) for its gate and the two contacted
# diffusion ends, a poly resistor its body width x length, a MIM capacitor
# w x l, all times m. Subcircuits count with the devices they instance.
# MIM lies between metal 3 and 4 and can sit over a block's own devices, so
# a block's footprint is the larger of its MIM and its other devices.

namespace eval area {
    variable resistor_width
    array set resistor_width {
        res_high_po_0p35 0.35 res_high_po_0p69 0.69 res_high_po_1p41 1.41
        res_high_po_2p85 2.85 res_high_po_5p73 5.73 res_xhigh_po_0p35 0.35
        res_generic_m1 0
    }
}

# name=value words of a line, values as written
proc area::assignments {words} {
    set found [dict create]
    foreach word $words {
        if {[regexp {^([a-z_][a-z0-9_]*)=(\S+)$} $word -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# A value as written, with {expressions} of the parameters in scope
proc area::evaluate {value scope} {
    set text [string trim $value "{}'"]
    dict for {name number} $scope {
        set text [regsub -all "\\m$name\\M" $text $number]
    }
    if {[catch {expr $text} number] || ![string is double -strict $number]} {
        error "cannot evaluate $value"
    }
    return $number
}

# Subcircuits of the text: name -> dict with defaults (parameters of the
# .subckt line) and items (lists {kind model assignments})
proc area::read {text} {
    set subckts [dict create]
    set current ""
    set outer {}
    set lines {}
    foreach line [split $text \n] {
        regsub {[;$].*$} $line {} line
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    foreach line $lines {
        set words [regexp -inline -all {\S+} [string tolower $line]]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            # a nested definition returns to its parent at .ends
            lappend outer $current
            set current [lindex $words 1]
            dict set subckts $current [dict create defaults [area::assignments $words] items {}]
            continue
        }
        if {$first eq ".ends"} {
            set current [lindex $outer end]
            set outer [lrange $outer 0 end-1]
            continue
        }
        if {$current eq "" || [string index $first 0] ne "x"} {
            # plain wire-load capacitors and resistors have no device area
            continue
        }
        set model ""
        foreach word $words {
            if {![string match *=* $word]} {
                set model $word
            }
        }
        if {[regexp {^sky130_fd_pr__(.*)$} $model -> device]} {
            set item [list device $device [area::assignments $words]]
        } else {
            set item [list instance $model [area::assignments $words]]
        }
        dict with subckts $current {
            lappend items $item
        }
    }
    return $subckts
}

proc area::of {device given} {
    variable resistor_width
    foreach name {w l m} {
        set $name [expr {[dict exists $given $name] ? [dict get $given $name] : ""}]
    }
    if {$m eq ""} {
        set m 1
    }
    if {$w eq "" && ![string match res_* $device] || $l eq ""} {
        error "$device without w or l"
    }
    if {[regexp {^[np]fet_} $device]} {
        return [expr {$m * $w * ($l + 0.58)}]
    }
    if {[regexp {^cap_mim} $device]} {
        return [expr {$m * $w * $l}]
    }
    if {[info exists resistor_width($device)]} {
        return [expr {$m * $resistor_width($device) * $l}]
    }
    error "no area rule for $device"
}

# area of one subcircuit in um2, children included; kind is all, mim or silicon
proc area::total {subckts name {scope {}} {kind all}} {
    if {![dict exists $subckts $name]} {
        error "no subcircuit $name"
    }
    set here [dict merge [dict get $subckts $name defaults] $scope]
    set numbers [dict create]
    dict for {key value} $here {
        dict set numbers $key [area::evaluate $value {}]
    }
    set sum 0.0
    foreach item [dict get $subckts $name items] {
        lassign $item type what given
        set values [dict create]
        dict for {key value} $given {
            dict set values $key [area::evaluate $value $numbers]
        }
        set m [expr {[dict exists $values m] ? [dict get $values m] : 1}]
        if {$type eq "device"} {
            set mim [string match cap_mim* $what]
            if {$kind eq "all" || ($kind eq "mim" && $mim) || ($kind eq "silicon" && !$mim)} {
                set sum [expr {$sum + [area::of $what $values]}]
            }
        } elseif {[dict exists $subckts $what]} {
            set sum [expr {$sum + $m * [area::total $subckts $what [dict remove $values m] $kind]}]
        } else {
            error "$name instances $what, which no netlist defines"
        }
    }
    return $sum
}

if {[info script] eq $::argv0} {
    set root [file join [file dirname [info script]] ..]
    set text ""
    foreach path [lsort [glob [file join $root spice *.sp]]] {
        set handle [open $path r]
        append text [read $handle] \n
        close $handle
    }
    set subckts [area::read $text]
    set blocks {ldo 1 bias 1 dac 1 ring 1 phasegen 1 counter 1 sampler 1 outbuf 1 lsup 7}
    set sum 0.0
    puts [format "%-10s %6s %12s %12s %12s" block count "silicon um2" "MIM um2" "footprint"]
    foreach {block count} $blocks {
        set silicon [expr {$count * [area::total $subckts $block {} silicon]}]
        set mim [expr {$count * [area::total $subckts $block {} mim]}]
        set footprint [expr {max($silicon, $mim)}]
        set sum [expr {$sum + $footprint}]
        puts [format "%-10s %6d %12.0f %12.0f %12.0f" $block $count $silicon $mim $footprint]
    }
    puts [format "%-10s %6s %12s %12s %12.0f" total "" "" "" $sum]
}
