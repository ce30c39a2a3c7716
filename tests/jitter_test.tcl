# Tests of the jitter bench's measurements on made-up edges, spectra and raw files

source [file join [file dirname [info script]] .. benches jitter.tcl]

source [file join [file dirname [info script]] harness.tcl]


proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Edges every 0.5 ns on two lists, kicks at 3.2, 6.2 and 9.2 ns moving
# later edges by +300 fs, -500 fs and +200 fs. An edge within the settling
# time after a kick carries half its shift, as a ringing edge would.
proc edge_lists {shifts kick_times settle} {
    set reference {}
    set kicked {}
    foreach offset {0.0 0.25e-9} {
        set plain {}
        set moved {}
        for {set k 0} {$k < 24} {incr k} {
            set t [expr {$offset + $k * 0.5e-9}]
            set delay 0.0
            foreach shift $shifts kick $kick_times {
                if {$t >= $kick + $settle} {
                    set delay [expr {$delay + $shift}]
                } elseif {$t >= $kick} {
                    set delay [expr {$delay + $shift / 2}]
                }
            }
            lappend plain $t
            lappend moved [expr {$t + $delay}]
        }
        lappend reference $plain
        lappend kicked $moved
    }
    return [list $reference $kicked]
}

set kick_times {3.2e-9 6.2e-9 9.2e-9}
set settle 0.6e-9
set shifts {300e-15 -500e-15 200e-15}
lassign [edge_lists $shifts $kick_times $settle] reference kicked

# shifts of a known train
set found [jitter::kick_shifts $reference $kicked $kick_times $settle]
check "three shifts" {[llength $found] == 3}
foreach expected $shifts value $found index {0 1 2} {
    check "shift $index is $expected" {[near $value $expected 1e-18]}
}

# swapped runs give the opposite sign
set swapped [jitter::kick_shifts $kicked $reference $kick_times $settle]
foreach expected $shifts value $swapped index {0 1 2} {
    check "swapped shift $index" {[near $value [expr {-$expected}] 1e-18]}
}

# a shorter settling time reads the half-moved edges and must differ
set early [jitter::kick_shifts $reference $kicked $kick_times 0.1e-9]
check "settling time matters" {abs([lindex $early 0] - 300e-15) > 10e-15}

# garbled edges fail
fails "unequal edge counts" {
    jitter::kick_shifts $reference [list [lrange [lindex $kicked 0] 0 end-1] [lindex $kicked 1]] $kick_times $settle
} "*edges where the reference has*"
fails "edge that is no number" {
    jitter::kick_shifts $reference [list [lreplace [lindex $kicked 0] 5 5 x] [lindex $kicked 1]] $kick_times $settle
} "*no number*"
fails "different list counts" {
    jitter::kick_shifts $reference [lrange $kicked 0 0] $kick_times $settle
} "*different edge lists*"
fails "kicks closer than settling" {
    jitter::kick_shifts $reference $kicked {3.2e-9 3.5e-9} $settle
} "*closer than the settling time*"
fails "window without edges" {
    jitter::kick_shifts $reference $kicked {3.2e-9 11.8e-9} $settle
} "*no edges to read*"
fails "no kicks" {
    jitter::kick_shifts $reference $kicked {} $settle
} "no kicks"

# a table sampled between points
set times {0.0 1e-9 2e-9}
set values {0.0 1.0 3.0}
check "sample between points" {[near [jitter::sample $times $values 1.5e-9] 2.0 1e-12]}
fails "sample outside the table" {jitter::sample $times $values 3e-9} "*outside the table*"

# a 3 x 3 system with a known answer, in both row orders
set a {{2.0 1.0 0.0} {0.0 3.0 1.0} {1.0 0.0 4.0}}
set x {1.5 -2.0 0.25}
set b {}
foreach row $a {
    lappend b [expr {[lindex $row 0] * 1.5 + [lindex $row 1] * -2.0 + [lindex $row 2] * 0.25}]
}
foreach value [jitter::solve $a $b] expected $x index {0 1 2} {
    check "solve $index" {[near $value $expected 1e-12]}
}
foreach value [jitter::solve [lreverse $a] [lreverse $b]] expected $x index {0 1 2} {
    check "solve reversed $index" {[near $value $expected 1e-12]}
}
fails "singular system" {jitter::solve {{1.0 2.0 0.0} {2.0 4.0 0.0} {0.0 0.0 1.0}} {1.0 2.0 3.0}} "*do not tell*"

# noise vector names
check "MOS name" {[jitter::noise_device onoise.m.xring.xsn2.msky130_fd_pr__nfet_01v8] eq {xring xsn2}}
check "MOS part is no device" {[jitter::noise_device onoise.m.xring.xsn2.msky130_fd_pr__nfet_01v8.1overf] eq ""}
check "resistor name" {[jitter::noise_device onoise_r.xdac.xrcout.x0.rbody] eq {xdac xrcout}}
check "resistor part is no device" {[jitter::noise_device onoise_r.xdac.xrcout.x0.rbody_thermal] eq ""}
check "top resistor" {[jitter::noise_device onoise_rrun] eq {top rrun}}
check "spectrum is no device" {[jitter::noise_device onoise_spectrum] eq ""}
# bias devices by net, in a schematic and in an extracted netlist
set schematic_text {.subckt ring vreg vss iin pre vn
xnd1 iin iin nd1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ; diode
xprn1 iin pre vn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xsn2 bot2 vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3
xpd pd pd vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.3
.ends ring
.subckt other a iin
xm1 a iin a a sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other}
check "bias devices by net" {[jitter::devices_on $schematic_text ring {iin pd}] eq {xnd1 xprn1 xpd}}
set extracted_text ".subckt ring vreg vss iin vn\nX0 nd1 iin iin vss sky130_fd_pr__nfet_01v8 ad=2.32 w=8 l=0.3\nX1 bot2 vn\n+ vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3\nX2 pd pd vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.3\n.ends"
check "bias devices, extracted" {[jitter::devices_on $extracted_text ring {iin pd nd1}] eq {x0 x2}}
fails "no bias device" {jitter::devices_on $schematic_text ring {nokit}} "*no device of ring*"
fails "no such subcircuit" {jitter::devices_on $schematic_text dac {iin}} "*no device of dac*"
set jitter::bias_devices {xnd xnd1}
check "ring group" {[jitter::ring_group {xring xsn2}] eq "ring" && [jitter::ring_group {xring xnd}] eq ""}
check "source groups" {[jitter::source_group {xldo xm1}] eq "ldo" && [jitter::source_group {xring xnd}] eq "bias"
    && [jitter::source_group {xdac xm1}] eq "bias" && [jitter::source_group {xring xna2}] eq "ring"}

# a raw file of three devices at two frequencies
proc raw_text {{values ""}} {
    set names {frequency inoise_spectrum
        onoise.m.xring.xsn2.msky130_fd_pr__nfet_01v8 onoise.m.xring.xsn2.msky130_fd_pr__nfet_01v8.1overf
        onoise.m.xring.xnd.msky130_fd_pr__nfet_01v8 onoise_r.xldo.xrb.x0.rbody onoise_spectrum}
    if {$values eq ""} {
        set values {{1e6 1 3e-12 2e-12 4e-12 1e-12 1} {1e8 1 2e-12 0.5e-12 1e-12 1e-12 1}}
    }
    set text "Title: test\nDate: today\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
    append text "No. Variables: [llength $names]\nNo. Points: [llength $values]\nVariables:\n"
    set index 0
    foreach name $names {
        append text "\t$index\t$name\tvoltage-density\n"
        incr index
    }
    append text "Values:\n"
    set point 0
    foreach row $values {
        append text " $point\t[lindex $row 0]\n"
        foreach v [lrange $row 1 end] {
            append text "\t$v\n"
        }
        incr point
    }
    return $text
}

proc write_file {name text} {
    set path [file join [file dirname [info script]] .. build jitter_test $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set data [jitter::read_raw [write_file good.raw [raw_text]]]
check "raw frequencies" {[dict get $data frequency] eq {1e6 1e8}}
check "raw values" {[dict get $data onoise_r.xldo.xrb.x0.rbody] eq {1e-12 1e-12}}

set sums [jitter::noise_groups $data jitter::source_group]
set ring_total [dict get $sums groups ring total]
set ring_flicker [dict get $sums groups ring flicker]
check "ring total squared" {[near [lindex $ring_total 0] 9e-24 1e-36] && [near [lindex $ring_total 1] 4e-24 1e-36]}
check "ring flicker squared" {[near [lindex $ring_flicker 0] 4e-24 1e-36]}
check "bias holds the ring's diode" {[near [lindex [dict get $sums groups bias total] 0] 16e-24 1e-36]}
check "ldo group" {[near [lindex [dict get $sums groups ldo total] 1] 1e-24 1e-36]}
set ring_only [jitter::noise_groups $data jitter::ring_group]
check "ring group leaves the rest out" {[dict keys [dict get $ring_only groups]] eq {ring}}

# the largest devices, in both orders
set top [jitter::largest $data 1.2e6 2]
check "largest first" {[lindex $top 0 0] eq "xring.xnd" && [near [lindex $top 0 1] 16e-24 1e-36]}
check "largest second" {[lindex $top 1 0] eq "xring.xsn2" && [llength $top] == 2}
set top [jitter::largest $data 0.8e8 1]
check "largest at the other frequency" {[lindex $top 0 0] eq "xring.xsn2" && [near [lindex $top 0 1] 4e-24 1e-36]}

check "band mean" {[near [jitter::band_mean {1e6 1e7 1e8} {1.0 2.0 4.0} 1e6 1e7 {$v * $f}] 10.5e6 1e-3]}
fails "band without points" {jitter::band_mean {1e6 1e8} {1.0 2.0} 2e6 3e6 {$v}} "*no spectrum points*"

fails "missing raw file" {jitter::read_raw [file join [file dirname [info script]] none.raw]} "no raw file*"
fails "raw without values" {
    jitter::read_raw [write_file novalues.raw [string map {Values: Nothing:} [raw_text]]]
} "*has no values"
fails "raw with a short point" {
    jitter::read_raw [write_file short.raw [raw_text {{1e6 1 3e-12 2e-12 4e-12 1e-12 1} {1e8 1 2e-12 0.5e-12 1e-12 1e-12}}]]
} "*numbers, not*"
fails "raw with a word" {
    jitter::read_raw [write_file word.raw [raw_text {{1e6 1 3e-12 2e-12 4e-12 nan? 1} {1e8 1 2e-12 0.5e-12 1e-12 1e-12 1}}]]
} "*is no number"
fails "raw with a garbled header" {
    jitter::read_raw [write_file header.raw [string map {"No. Points" "No Points"} [raw_text]]]
} "*garbled header"
fails "noise data without devices" {
    jitter::noise_groups [dict create frequency {1e6} onoise_spectrum {1}] jitter::ring_group
} "*names no device"

# wrdata tables of the ring runs
set rows "time ya1 ya2 ya3 ya4 yb1 yb2 yb3 yb4\n"
foreach t {0.0 1e-9 2e-9 3e-9} v {0.0 1.5 0.0 1.5} {
    append rows "$t $v $v $v $v [expr {1.5 - $v}] [expr {1.5 - $v}] [expr {1.5 - $v}] [expr {1.5 - $v}]\n"
}
set edges [jitter::stage_edges [burst::read_table [write_file stages.txt $rows]] 0.75]
check "table edges" {[near [lindex [dict get $edges ya2 rise] 0] 0.5e-9 1e-15] && [near [lindex [dict get $edges yb2 rise] 0] 1.5e-9 1e-15]}
fails "table with a short row" {
    burst::read_table [write_file shortrow.txt "$rows 4e-9 1.5\n"]
} "*fields, not*"
fails "table without a stage" {
    jitter::stage_edges [burst::read_table [write_file nostage.txt [string map {ya2 xx2} $rows]]] 0.75
} "*no column ya2"

# a transition of known timing: 0 to 1.5 V from 2 to 3 ns, mid-level at 2.5 ns
set times {0.0 1e-9 2e-9 3e-9 4e-9}
lassign [jitter::transition $times {0.0 0.0 0.0 1.5 1.5} 4e-9 4e-9] middle width
check "transition middle" {[near $middle 2.5e-9 1e-15]}
check "transition width" {[near $width 1e-9 1e-15]}
lassign [jitter::transition $times {1.5 1.5 1.5 0.0 0.0} 4e-9 4e-9] middle width
check "falling transition" {[near $middle 2.5e-9 1e-15] && [near $width 1e-9 1e-15]}
fails "node that does not switch" {jitter::transition $times {0.7 0.7 0.7 0.7 0.7} 4e-9 4e-9} "*does not switch*"
fails "transition outside the window" {jitter::transition $times {0.0 0.0 0.0 1.5 1.5} 4e-9 0.5e-9} "*does not switch*"

# inner nodes of a made-up netlist
set ::env(SIGNOFF_NETLIST) [write_file cells.spice [join {
    "* test cells"
    ".subckt chain vreg vss a y"
    "xn m a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; sized"
    "xp m a vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15"
    "xr m"
    "+ y vss sky130_fd_pr__res_high_po_0p35 l=10"
    "cw y vss 2f"
    ".ends chain"
    ".subckt other vss q"
    "cq q vss 1f"
    ".ends other"
} \n]]
check "inner nodes" {[jitter::inner_nodes chain] eq {m}}
check "inner nodes of another" {[jitter::inner_nodes other] eq {}}
fails "missing subcircuit" {jitter::inner_nodes nochain} "*no subcircuit nochain"

# codes are checked before any deck runs
fails "coarse code out of range" {jitter::measure 128 256} "coarse is 128, not a whole number from 0 to 127"
fails "fine code not a number" {jitter::measure 50 2x6} "fine is 2x6,*"
fails "fcw above the range" {jitter::measure 50 256 25} "fcw is 25, not a whole number from 15 to 24"
fails "fcw below the range" {jitter::measure 50 256 14} "fcw is 14,*"

check "json numbers" {[jitter::json_numbers {1 2.5e-3}] eq {[1, 0.0025]}}
fails "json not a number" {jitter::json_numbers {1 nan}} "*no finite number"
fails "json infinite" {jitter::json_numbers {Inf}} "*no finite number"
fails "json empty" {jitter::json_numbers {}} "an empty list"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
