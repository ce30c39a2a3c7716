# Closed loop on transistors at one corner, logic through d_cosim

source [file join [file dirname [info script]] burst.tcl]

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set fcw [setting KAPWAKE_FCW 24]
set n [setting KAPWAKE_N 4]
set bursts [setting KAPWAKE_BURSTS 18]
set fine_error [setting KAPWAKE_FINE_ERROR 40]
set folder $::env(SIGNOFF_DIR)
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set vdd $::env(SIGNOFF_VDD)
set root [pwd]
set ref_period 40e-9
set vreg 1.5
set target [expr {$fcw / $ref_period}]
cd $folder

# Blocks named in KAPWAKE_BEHAVIOURAL run as their stand-ins in
# benches/behavioural, to swap blocks in one at a time while designing.
proc without {text block} {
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

set behavioural [setting KAPWAKE_BEHAVIOURAL ""]
if {$behavioural ne ""} {
    set handle [open $netlist r]
    set cells [read $handle]
    close $handle
    foreach block $behavioural {
        set stand_in [file join $root benches behavioural $block.sp]
        if {![file readable $stand_in]} {
            error "no stand-in $stand_in"
        }
        set cells "[without $cells $block]\n.include \"$stand_in\"\n"
    }
    set netlist [file join $folder netlist.sp]
    set handle [open $netlist w]
    puts $handle $cells
    close $handle
}

set logic [file join $root build rtl kapwake_logic.vvp]
if {![file readable $logic]} {
    error "no $logic: run make rtl first"
}

# Run one deck; any ngspice error, a failed measure or a missing print fails the bench.
proc ngspice {name text} {
    global folder
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set log [file join $folder $name.log]
    set status [catch {exec ngspice -b $deck > $log 2>@1}]
    set handle [open $log r]
    set output [read $handle]
    close $handle
    foreach pattern {{(?m)^\s*Error} {(?mi)timestep too small} {(?mi)simulation\(s\) aborted}
                     {(?mi)^\s*\S+\s+failed!?$} {(?mi)measure.*failed}} {
        if {[regexp $pattern $output line]} {
            error "ngspice run $name: [string trim $line] (see $log)"
        }
    }
    if {$status} {
        error "ngspice run $name exited with an error (see $log)"
    }
    return $output
}

# seconds of analysis that ngspice reports at the end of a run
set analysis_seconds 0.0
proc add_analysis_time {output} {
    global analysis_seconds
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $output -> seconds]} {
        error "ngspice printed no analysis time"
    }
    set analysis_seconds [expr {$analysis_seconds + $seconds}]
}

proc value {output name} {
    if {![regexp "(?m)^$name\\s*=\\s*(\\S+)" $output -> number] || ![string is double -strict $number]} {
        error "ngspice printed no $name"
    }
    return $number
}

# node names prefix(width-1) .. prefix0 with an optional suffix
proc msb {prefix width {suffix ""}} {
    set names {}
    for {set k [expr {$width - 1}]} {$k >= 0} {incr k -1} {
        lappend names $prefix$k$suffix
    }
    return [join $names " "]
}

proc bits {prefix value width level} {
    set lines {}
    for {set k 0} {$k < $width} {incr k} {
        lappend lines "v$prefix$k ${prefix}s$k 0 [expr {($value >> $k) & 1 ? $level : 0}]"
        lappend lines "r$prefix$k ${prefix}s$k $prefix$k 1k"
    }
    return [join $lines \n]
}

# Preset codes: the DAC and ring alone, on the LDO and bias, started as in
# a burst and loaded as in the dac_ring bench, give the coarse code nearest
# FCW x REF with the fine code at mid-scale. The fine code then takes up the
# rest at the DAC's designed 32 fine steps a coarse step.
proc ring_frequency {coarse fine} {
    global header netlist vdd vreg
    set text "kapwake preset search
.include \"$header\"
.include \"$netlist\"
vdd vdd 0 {vdd}
xbias vdd 0 vref ib_ldo ib_dac bias
xldo vdd 0 vref ib_ldo vreg ldo
xdac vreg 0 ib_dac presets c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 idac dac
xring vreg 0 idac pre preb run runb vn vp out outb p0 p1 p2 p3 p4 p5 p6 p7 ring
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
[bits c $coarse 7 $vdd]
[bits f $fine 9 $vdd]
.control
set num_threads=1
option klu
tran 50p 32n
meas tran span trig v(out) val=[expr {$vreg / 2}] rise=4 targ v(out) val=[expr {$vreg / 2}] rise=9
meas tran vn_end find v(vn) at=32n
meas tran vp_end find v(vp) at=32n
let frequency = 5 / span
print frequency vn_end vp_end
rusage everything
.endc
.end"
    set output [ngspice search_c${coarse}_f$fine $text]
    add_analysis_time $output
    return [list [value $output frequency] [value $output vn_end] [value $output vp_end]]
}

# false position on the coarse code, kept strictly inside the bracket
set low 0
set high 127
set points [dict create]
foreach code {40 100} {
    dict set points $code [ring_frequency $code 256]
}
foreach code [lsort -integer [dict keys $points]] {
    if {[lindex [dict get $points $code] 0] < $target} {
        set low [expr {max($low, $code)}]
    } else {
        set high [expr {min($high, $code)}]
        break
    }
}
foreach end [list $low $high] {
    if {![dict exists $points $end]} {
        dict set points $end [ring_frequency $end 256]
    }
}
if {[lindex [dict get $points $low] 0] > $target || [lindex [dict get $points $high] 0] < $target} {
    error "FCW x REF lies outside the coarse range at fine mid-scale"
}
while {$high - $low > 1} {
    set f_low [lindex [dict get $points $low] 0]
    set f_high [lindex [dict get $points $high] 0]
    set guess [expr {round($low + ($target - $f_low) * ($high - $low) / ($f_high - $f_low))}]
    set guess [expr {max($low + 1, min($high - 1, $guess))}]
    dict set points $guess [ring_frequency $guess 256]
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
lassign [dict get $points $coarse] f_coarse vn_start vp_start
set fine_step [expr {($f_high - $f_low) / 32.0}]
set fine [expr {round(256 + ($target - $f_coarse) / $fine_step) + $fine_error}]
set fine [expr {max(0, min(511, $fine))}]

# The loop: REF 25 MHz through 100 ohm with 100 ps edges, reset for two REF
# periods, static logic inputs from 1 kohm sources, logic outputs through
# 300 ohm into the analog top, a 100 fF pad-driver input on clk_out.
set stop [expr {(2 + $bursts * $n + 1) * $ref_period}]
file delete [file join $folder logic.vvp]
file link -symbolic [file join $folder logic.vvp] $logic
set text "kapwake closed loop
.include \"$header\"
.include \"$netlist\"
.include \"[file join $root spice kapwake.sp]\"
vdd vdd 0 {vdd}
vref refd 0 pulse(0 $vdd 0 100p 100p [expr {$ref_period / 2 - 100e-12}] $ref_period)
rref refd ref 100
vrst rstd 0 pwl(0 0 [expr {2 * $ref_period + 25e-9}] 0 [expr {2 * $ref_period + 25.1e-9}] $vdd)
rrst rstd rst_n 1k
[bits fcw $fcw 5 $vdd]
[bits n $n 5 $vdd]
[bits ci $coarse 7 $vdd]
[bits fi $fine 9 $vdd]
[bits ratio 32 6 $vdd]
xtop vdd 0 ref preset arm c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8
+ l0 l1 l2 l3 l4 l5 cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 early clk_out run kapwake
xpad clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrunload run 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ic v(xtop.vn)=$vn_start v(xtop.vp)=$vp_start

* logic: ivlng takes kapwake_logic's ports in their order, inputs in the
* first list and outputs in the second, one node a bit, most significant first
aadc \[ref rst_n [msb fcw 5] [msb n 5] [msb ci 7] [msb fi 9] [msb ratio 6] [msb cnt 6] early\]
+ \[[msb d 41]\] tologic
.model tologic adc_bridge in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=5p fall_delay=5p
alogic \[[msb d 41]\] \[dpreset darm [msb dc 7] [msb df 9] [msb dl 6]\] logic
adac \[dpreset darm [msb dc 7] [msb df 9] [msb dl 6]\]
+ \[presetd armd [msb c 7 d] [msb f 9 d] [msb l 6 d]\] fromlogic
.model logic d_cosim simulation=\"ivlng\" sim_args=\[\"./logic.vvp\"\]
.model fromlogic dac_bridge out_low=0 out_high=$vdd t_rise=50p t_fall=50p
"
append text "rpreset presetd preset 300
rarm armd arm 300
"
foreach name {c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 l0 l1 l2 l3 l4 l5} {
    append text "r$name ${name}d $name 300\n"
}
set half [expr {$vdd / 2}]
set coarse_sum [join [lmap k {0 1 2 3 4 5 6} {format "(v(c%d) gt %g)*%d" $k $half [expr {1 << $k}]}] +]
set fine_sum [join [lmap k {0 1 2 3 4 5 6 7 8} {format "(v(f%d) gt %g)*%d" $k $half [expr {1 << $k}]}] +]
# KLU is about a third faster than the default solver here. The 1 ns ceiling
# only binds while the ring sleeps; the truncation-error control sets about
# 45 points a nanosecond while it runs.
append text ".control
set num_threads=1
option klu
tran 1n $stop
let clock = v(clk_out)
let run = v(run)
let ring = v(xtop.out)
let coarse = $coarse_sum
let fine = $fine_sum
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata [file join $folder loop.txt] clock run ring coarse fine
rusage everything
.endc
.end"
set output [ngspice loop $text]
add_analysis_time $output

set table [burst::read_table [file join $folder loop.txt]]
set found [burst::bursts $table $fcw $ref_period $vdd $vreg]
set figures [burst::figures $found $fcw $ref_period]

puts "preset_coarse = $coarse"
puts "preset_fine = $fine"
puts "bursts = [llength $found]"
puts [format "analysis_minutes = %.2f" [expr {$analysis_seconds / 60}]]
foreach burst $found {
    puts [format "note: burst at %.1f ns: coarse %d fine %d, %d cycles, %.3f MHz" \
        [expr {[dict get $burst start] * 1e9}] [dict get $burst coarse] [dict get $burst fine] \
        [dict get $burst whole] [expr {[dict get $burst frequency] / 1e6}]]
}
dict for {name number} $figures {
    puts "$name = $number"
}
