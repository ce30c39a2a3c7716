# Transistor-level runs of the analog top for the command benches

namespace eval top {
    variable ref_period 40e-9
    variable vreg 1.5
    variable analysis_seconds 0.0
    variable register
    array set register {ctrl 0 fcw 1 n 2 gain 3 ratio 4 cpc 5 mcoarse 6 mfine_lo 7 mfine_hi 8 status 13}
}

proc top::setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# Run one deck in folder; any ngspice error, a failed measure or a missing
# analysis time fails the bench.
proc top::ngspice {folder name text} {
    variable analysis_seconds
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck > $log 2>@1}]
    cd $here
    set handle [open $log r]
    set output [read $handle]
    close $handle
    foreach pattern {{(?m)^\s*Error} {(?mi)timestep too small} {(?mi)simulation\(s\) aborted}
                     {(?mi)^\s*\S+\s+failed!?$} {(?mi)measure.*failed} {(?mi)no such vector}
                     {(?mi)singular matrix} {(?mi)unable to open} {(?mi)mismatched XSPICE/co-simulator}} {
        if {[regexp $pattern $output line]} {
            error "ngspice run $name: [string trim $line] (see $log)"
        }
    }
    if {$status} {
        error "ngspice run $name exited with an error (see $log)"
    }
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $output -> seconds]} {
        error "ngspice run $name printed no analysis time (see $log)"
    }
    set analysis_seconds [expr {$analysis_seconds + $seconds}]
    return $output
}

proc top::value {output name} {
    if {![regexp "(?m)^$name\\s*=\\s*(\\S+)" $output -> number] || ![string is double -strict $number]} {
        error "ngspice printed no $name"
    }
    return $number
}

# node names prefix(width-1) .. prefix0 with an optional suffix
proc top::msb {prefix width {suffix ""}} {
    set names {}
    for {set k [expr {$width - 1}]} {$k >= 0} {incr k -1} {
        lappend names $prefix$k$suffix
    }
    return [join $names " "]
}

# static code bits through 1 kohm
proc top::bits {prefix value width level} {
    set lines {}
    for {set k 0} {$k < $width} {incr k} {
        lappend lines "v$prefix$k ${prefix}s$k 0 [expr {($value >> $k) & 1 ? $level : 0}]"
        lappend lines "r$prefix$k ${prefix}s$k $prefix$k 1k"
    }
    return [join $lines \n]
}

# The netlist with the blocks named in behavioural swapped for their
# stand-ins in benches/behavioural, for bring-up only.
proc top::without {text block} {
    set kept {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set words [string tolower [regexp -inline -all {\S+} $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $block} {
            set inside 1
            set found 1
        }
        if {!$inside} {
            lappend kept $line
        }
        if {$inside && [lindex $words 0] eq ".ends"} {
            set inside 0
        }
    }
    if {!$found} {
        error "the netlist has no subcircuit $block"
    }
    return [join $kept \n]
}

proc top::swap_blocks {netlist folder root behavioural} {
    if {$behavioural eq ""} {
        return $netlist
    }
    set handle [open $netlist r]
    set cells [read $handle]
    close $handle
    foreach block $behavioural {
        set stand_in [file join $root benches behavioural $block.sp]
        if {![file readable $stand_in]} {
            error "no stand-in $stand_in"
        }
        set cells "[top::without $cells $block]\n.include \"$stand_in\"\n"
    }
    set swapped [file join $folder netlist.sp]
    set handle [open $swapped w]
    puts $handle $cells
    close $handle
    return $swapped
}

# Ring frequency at fixed codes: LDO, bias, DAC and ring, started as in a
# burst and loaded as in the dac_ring bench. The run lasts twelve periods
# of guess (Hz), no more than the code's frequency, so that a slow code
# still gives its nine edges (review of the first loop, L3).
proc top::ring_frequency {folder header netlist vdd coarse fine guess} {
    variable vreg
    set stop [expr {2e-9 + 12.0 / $guess}]
    set end [expr {$stop - 0.1e-9}]
    set step [expr {min(50e-12, 1.0 / (40 * $guess))}]
    set text "kapwake preset search
.include \"$header\"
.include \"$netlist\"
vdd vdd 0 {vdd}
xbias vdd 0 vref ib_ldo ib_dac bias
xldo vdd 0 vref ib_ldo vreg ldo
xdac vreg 0 ib_dac presets c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 idac dac
xring vreg 0 idac pre preb run runb vn vp out p1 p2 p3 outb p5 p6 p7 0 vreg repy ring
* the counter's input on out: 2.8 um of lvt NMOS gate, 4.2 um of PMOS gate, 3 fF of wire
xloadn loady out 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15
xloadp loady out vreg vreg sky130_fd_pr__pfet_01v8 w=4.2 l=0.15
cloadw out 0 3f
* static controls through 1 kohm, start at 2 ns
vpreset presetd 0 $vdd
rpreset presetd presets 1k
vpre pred 0 $vreg
rpre pred pre 1k
vpreb prebd 0 0
rpreb prebd preb 1k
vrun rund 0 pwl(0 0 2n 0 2.1n $vreg)
rrun rund run 1k
vrunb runbd 0 pwl(0 $vreg 2n $vreg 2.1n 0)
rrunb runbd runb 1k
[top::bits c $coarse 7 $vdd]
[top::bits f $fine 9 $vdd]
.control
set num_threads=1
option klu
tran [format %.4g $step] [format %.4g $stop]
meas tran span trig v(out) val=[expr {$vreg / 2}] rise=4 targ v(out) val=[expr {$vreg / 2}] rise=9
meas tran vn_end find v(vn) at=[format %.4g $end]
meas tran vp_end find v(vp) at=[format %.4g $end]
let frequency = 5 / span
print frequency vn_end vp_end
rusage everything
.endc
.end"
    set output [top::ngspice $folder search_c${coarse}_f$fine $text]
    return [list [top::value $output frequency] [top::value $output vn_end] [top::value $output vp_end]]
}

# Preset codes for target (Hz): false position on the coarse code at fine
# mid-scale, then the fine code at the DAC's designed 20 fine steps a coarse
# step. Returns coarse, fine, vn and vp of the chosen coarse code.
proc top::preset_codes {folder header netlist vdd target} {
    set low 0
    set high 127
    set points [dict create]
    foreach code {40 100} {
        dict set points $code [top::ring_frequency $folder $header $netlist $vdd $code 256 [expr {0.6 * $target}]]
    }
    foreach code [lsort -integer [dict keys $points]] {
        if {[lindex [dict get $points $code] 0] < $target} {
            set low [expr {max($low, $code)}]
        } else {
            set high [expr {min($high, $code)}]
            break
        }
    }
    # An end code's window follows its expected frequency. Below code 40 the
    # curve falls steeply (about 100 MHz at code 0, slow and cold), so the
    # window allows a fifth of code 40's frequency.
    foreach end [list $low $high] {
        if {![dict exists $points $end]} {
            set f40 [lindex [dict get $points 40] 0]
            set f100 [lindex [dict get $points 100] 0]
            if {$end < 40} {
                set guess [expr {0.2 * $f40}]
            } else {
                set guess [expr {min($f100, $f40 + ($end - 40) * ($f100 - $f40) / 60.0)}]
            }
            dict set points $end [top::ring_frequency $folder $header $netlist $vdd $end 256 $guess]
        }
    }
    if {[lindex [dict get $points $low] 0] > $target || [lindex [dict get $points $high] 0] < $target} {
        error "[format %.1f [expr {$target / 1e6}]] MHz lies outside the coarse range at fine mid-scale"
    }
    while {$high - $low > 1} {
        set f_low [lindex [dict get $points $low] 0]
        set f_high [lindex [dict get $points $high] 0]
        set guess [expr {round($low + ($target - $f_low) * ($high - $low) / ($f_high - $f_low))}]
        set guess [expr {max($low + 1, min($high - 1, $guess))}]
        dict set points $guess [top::ring_frequency $folder $header $netlist $vdd $guess 256 $f_low]
        if {[lindex [dict get $points $guess] 0] < $target} {
            set low $guess
        } else {
            set high $guess
        }
    }
    set f_low [lindex [dict get $points $low] 0]
    set f_high [lindex [dict get $points $high] 0]
    if {$target - $f_low < $f_high - $target} {
        set coarse $low
    } else {
        set coarse $high
    }
    lassign [dict get $points $coarse] f_coarse vn vp
    set fine_step [expr {($f_high - $f_low) / 20.0}]
    set fine [expr {round(256 + ($target - $f_coarse) / $fine_step)}]
    return [list $coarse [expr {max(0, min(511, $fine))}] $vn $vp]
}

# Register writes as the SoC's host makes them: address, data and strobe
# change on the REF rising edge and are taken on the falling edge after it.
# writes is a list of {time name value}; time is a REF falling edge (s).
# Returns the bus sources, driven at vdd through 1 kohm.
proc top::register_bus {writes vdd} {
    variable register
    variable ref_period
    set edge 100e-12
    set nodes {}
    foreach {name bits} {addr 4 wdata 8 write 1} {
        for {set k 0} {$k < $bits} {incr k} {
            lappend nodes $name$k
        }
    }

    # one slot a write, from the rising edge before its falling edge to the one after
    set slots {}
    set previous -1.0
    foreach item [lsort -real -index 0 $writes] {
        lassign $item time name data
        if {![info exists register($name)]} {
            error "no register $name"
        }
        if {$time - $previous < $ref_period * 0.99} {
            error "two writes within one REF period at [format %.4g $time] s"
        }
        set previous $time
        set levels [dict create write0 1]
        for {set k 0} {$k < 4} {incr k} {
            dict set levels addr$k [expr {($register($name) >> $k) & 1}]
        }
        for {set k 0} {$k < 8} {incr k} {
            dict set levels wdata$k [expr {($data >> $k) & 1}]
        }
        lappend slots [list [expr {$time - $ref_period / 2}] [expr {$time + $ref_period / 2}] $levels]
    }

    # each node changes only where its level does
    set lines {}
    foreach node $nodes {
        set points [list 0 0]
        set level 0
        set free 0.0
        foreach slot $slots {
            lassign $slot on off levels
            if {$on > $free + 1e-12 && $level != 0} {
                lappend points $free $level [expr {$free + $edge}] 0
                set level 0
            }
            set wanted [dict get $levels $node]
            if {$wanted != $level} {
                lappend points $on $level [expr {$on + $edge}] $wanted
                set level $wanted
            }
            set free $off
        }
        if {$level != 0} {
            lappend points $free $level [expr {$free + $edge}] 0
        }
        set scaled {}
        foreach {t v} $points {
            lappend scaled [format %.6g $t] [expr {$v * $vdd}]
        }
        if {[llength $points] == 2} {
            lappend lines "v$node ${node}s 0 0"
        } else {
            lappend lines "v$node ${node}s 0 pwl([join $scaled " "])"
        }
        lappend lines "r$node ${node}s $node 1k"
    }
    return [join $lines \n]
}

# The closed loop: every analog block of spice/kapwake.sp as transistors and
# the logic of rtl/ in Icarus through d_cosim. REF is 25 MHz through 100 ohm
# with 100 ps edges, reset is held for two REF periods, every logic output
# drives its block through 300 ohm, and clk_out drives 100 fF of MIM.
# options: writes (see register_bus), stop (s), vn, vp (hold capacitors at
# time zero), table (wrdata path).
proc top::loop_deck {root header netlist vdd options} {
    variable ref_period
    set logic [file join $root build rtl kapwake_logic.vvp]
    if {![file readable $logic]} {
        error "no $logic: run make rtl first"
    }
    set writes [dict get $options writes]
    set stop [dict get $options stop]
    set text "kapwake closed loop
.include \"$header\"
.include \"$netlist\"
.include \"[file join $root spice kapwake.sp]\"
vdd vdd 0 {vdd}
vref refd 0 pulse(0 $vdd 0 100p 100p [expr {$ref_period / 2 - 100e-12}] $ref_period)
rref refd ref 100
vrst rstd 0 pwl(0 0 [expr {2 * $ref_period + 25e-9}] 0 [expr {2 * $ref_period + 25.1e-9}] $vdd)
rrst rstd rst_n 1k
[top::register_bus $writes $vdd]
xtop vdd 0 ref preset arm c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8
+ l0 l1 l2 l3 l4 l5 cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 early clk_out run kapwake
xpad clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrunload run 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ic v(xtop.vn)=[dict get $options vn] v(xtop.vp)=[dict get $options vp]

* logic: ivlng takes kapwake_logic's ports in their order, inputs in the
* first list and outputs in the second, one node a bit, most significant first
aadc \[ref rst_n [top::msb addr 4] [top::msb wdata 8] write0 [top::msb cnt 6] early\]
+ \[[top::msb d 22]\] tologic
.model tologic adc_bridge in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=5p fall_delay=5p
alogic \[[top::msb d 22]\] \[dpreset darm [top::msb dc 7] [top::msb df 9] [top::msb dl 6] dlocked [top::msb dr 8]\] logic
adac \[dpreset darm [top::msb dc 7] [top::msb df 9] [top::msb dl 6] dlocked\]
+ \[presetd armd [top::msb c 7 d] [top::msb f 9 d] [top::msb l 6 d] locked\] fromlogic
.model logic d_cosim simulation=\"ivlng\" sim_args=\[\"./logic.vvp\"\]
.model fromlogic dac_bridge out_low=0 out_high=$vdd t_rise=50p t_fall=50p
rlocked locked 0 100k
rpreset presetd preset 300
rarm armd arm 300
"
    foreach name {c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 l0 l1 l2 l3 l4 l5} {
        append text "r$name ${name}d $name 300\n"
    }
    set half [expr {$vdd / 2}]
    set coarse_sum [join [lmap k {0 1 2 3 4 5 6} {format "(v(c%d) gt %g)*%d" $k $half [expr {1 << $k}]}] +]
    set fine_sum [join [lmap k {0 1 2 3 4 5 6 7 8} {format "(v(f%d) gt %g)*%d" $k $half [expr {1 << $k}]}] +]
    # KLU is about a third faster than the default solver here. Only what
    # wrdata writes is saved, because every node at every point took 1.3 GB
    # and a few percent of the run. The 1 ns ceiling only binds while the
    # ring sleeps, and it stays because at 4 ns the regulator's recovery
    # between bursts moved the second burst's lock point by 6 ps at the same
    # codes. The truncation-error control sets about 45 points a nanosecond
    # while the ring runs. Note that ngspice lowers trtol from 7 to 1 in
    # any deck with XSPICE devices. We keep 1, because at 2 (set xtrtol=2)
    # the tt ring ran 0.2 % slow at fixed codes and the worst period error
    # rose by up to half a percent at the corners.
    append text ".control
set num_threads=1
option klu
save clk_out run xtop.out locked [top::msb c 7] [top::msb f 9]
tran 1n $stop
let clock = v(clk_out)
let run = v(run)
let ring = v(xtop.out)
let coarse = $coarse_sum
let fine = $fine_sum
let locked = v(locked) gt $half
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata [dict get $options table] clock run ring coarse fine locked
rusage everything
.endc
.end"
    return $text
}

# Writes that start the loop warm from codes (coarse, fine) at fcw and n:
# the codes go in as manual codes, the loop is enabled in manual mode, and
# manual mode is left on the next edge, so the first capture already
# updates the codes at the restart gain. Returns the writes and the time of
# the last one.
proc top::warm_start {fcw n coarse fine {first 140e-9}} {
    variable ref_period
    set writes {}
    set time $first
    foreach {name value} [list fcw $fcw n $n mcoarse $coarse mfine_lo [expr {$fine & 255}] \
                              mfine_hi [expr {$fine >> 8}] ctrl 3 ctrl 1] {
        lappend writes [list $time $name $value]
        set time [expr {$time + $ref_period}]
    }
    return [list $writes [expr {$time - $ref_period}]]
}
