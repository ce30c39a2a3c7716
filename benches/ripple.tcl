# Last-edge movement under 10 MHz supply ripple, each supply path on its own

source [file join [file dirname [info script]] burst.tcl]
source [file join [file dirname [info script]] top.tcl]

namespace eval ripple {
    variable least_phases 8
}

# Least-squares fit of offset + b sin(phase) + c cos(phase) at the ripple
# frequency. Phases are in radians. Returns offset, sine, cosine, amplitude
# and phase (of amplitude x sin(phase + that)).
proc ripple::fit {phases values} {
    if {[llength $phases] != [llength $values]} {
        error "fit: [llength $phases] phases against [llength $values] values"
    }
    if {[llength $values] < 4} {
        error "fit: [llength $values] points, at least 4 needed"
    }
    foreach number [concat $phases $values] {
        if {![string is double -strict $number]} {
            error "fit: '$number' is no number"
        }
    }

    # normal equations
    set matrix {{0.0 0.0 0.0} {0.0 0.0 0.0} {0.0 0.0 0.0}}
    set vector {0.0 0.0 0.0}
    foreach phase $phases value $values {
        set row [list 1.0 [expr {sin($phase)}] [expr {cos($phase)}]]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] + [lindex $row $i] * $value}]
        }
    }

    # Gaussian elimination with partial pivoting
    set size [llength $phases]
    for {set k 0} {$k < 3} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < 3} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        # Phases bunched together leave the sine and cosine terms undetermined.
        if {abs([lindex $matrix $pivot $k]) < 1e-6 * $size} {
            error "fit: the phases do not spread over the ripple period"
        }
        if {$pivot != $k} {
            set swap [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        for {set i [expr {$k + 1}]} {$i < 3} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] - $factor * [lindex $vector $k]}]
        }
    }
    set solution {0.0 0.0 0.0}
    for {set i 2} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < 3} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }

    lassign $solution offset sine cosine
    return [dict create offset $offset sine $sine cosine $cosine \
        amplitude [expr {hypot($sine, $cosine)}] phase [expr {atan2($cosine, $sine)}]]
}

# The figure: the larger of the measured peak-to-peak and twice the fitted
# amplitude, over at least eight phases unless least says otherwise.
proc ripple::edge_pp {phases values {least ""}} {
    variable least_phases
    if {$least eq ""} {
        set least $least_phases
    }
    if {[llength $values] < $least} {
        error "edge_pp: [llength $values] phases, at least $least needed"
    }
    set fitted [fit $phases $values]
    set measured [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    return [expr {max($measured, 2 * [dict get $fitted amplitude])}]
}

# Last output edge of one burst against the REF edge that starts it, from
# rising-edge times. Exactly FCW output edges must fall between that REF
# edge and finish, so a missing or extra edge fails.
proc ripple::burst_edge {ref_edges clock_edges start finish fcw} {
    set found [burst::between $ref_edges [expr {$start - 2e-9}] [expr {$start + 2e-9}]]
    if {[llength $found] != 1} {
        error "[llength $found] REF edges near the start edge at [format %.1f [expr {$start * 1e9}]] ns"
    }
    set ref_edge [lindex $found 0]
    set edges [burst::between $clock_edges $ref_edge $finish]
    if {[llength $edges] != $fcw} {
        error "[llength $edges] output edges in the burst at [format %.1f [expr {$start * 1e9}]] ns, not $fcw"
    }
    set first [lindex $edges 0]
    set last [lindex $edges end]
    return [dict create last [expr {$last - $ref_edge}] frequency [expr {($fcw - 1) / ($last - $first)}]]
}

# Coarse code nearest target at fine mid-scale, by false position between
# codes that bracket it. The bracket grows by extrapolation from the nearest
# two codes, never straight to code 0 or 127, because the probe can't time
# a ring far below the band. probe is called with the code and returns the
# frequency. Returns the code, its frequency and a fine step (a 20th of the
# coarse step there, as the DAC is designed).
proc ripple::nearest_code {probe target} {
    set points [dict create]
    foreach code {40 60} {
        dict set points $code [{*}$probe $code]
    }
    while 1 {
        set codes [lsort -integer [dict keys $points]]
        set below {}
        set above {}
        foreach code $codes {
            if {[dict get $points $code] < $target} {
                lappend below $code
            } else {
                lappend above $code
            }
        }
        if {[llength $below] > 0 && [llength $above] > 0} {
            break
        }
        if {[llength $below] == 0} {
            lassign $codes first second
            if {$first == 0} {
                error "code 0 runs above the target [expr {$target / 1e6}] MHz"
            }
            set slope [expr {([dict get $points $second] - [dict get $points $first]) / double($second - $first)}]
            set guess [expr {int(floor($first - ([dict get $points $first] - $target) / $slope)) - 1}]
            set guess [expr {max(0, min($first - 1, $guess))}]
        } else {
            lassign [lrange $codes end-1 end] second first
            if {$first == 127} {
                error "code 127 runs below the target [expr {$target / 1e6}] MHz"
            }
            set slope [expr {([dict get $points $first] - [dict get $points $second]) / double($first - $second)}]
            set guess [expr {int(ceil($first + ($target - [dict get $points $first]) / $slope)) + 1}]
            set guess [expr {min(127, max($first + 1, $guess))}]
        }
        dict set points $guess [{*}$probe $guess]
    }
    set low [lindex $below end]
    set high [lindex $above 0]
    while {$high - $low > 1} {
        set f_low [dict get $points $low]
        set f_high [dict get $points $high]
        set guess [expr {round($low + ($target - $f_low) * ($high - $low) / ($f_high - $f_low))}]
        set guess [expr {max($low + 1, min($high - 1, $guess))}]
        dict set points $guess [{*}$probe $guess]
        if {[dict get $points $guess] < $target} {
            set low $guess
        } else {
            set high $guess
        }
    }
    set f_low [dict get $points $low]
    set f_high [dict get $points $high]
    set coarse [expr {$target - $f_low < $f_high - $target ? $low : $high}]
    return [list $coarse [dict get $points $coarse] [expr {($f_high - $f_low) / 20.0}]]
}

# Node voltages of an operating point from ngspice's "print all" between the
# lines begin and end. Names holding # (branch currents and the devices' own
# body nodes) are left out, because a nodeset can't name them. Returns a dict
# of node and volts.
proc ripple::node_voltages {output begin end} {
    set lines [split $output \n]
    set first [lsearch -exact [lmap line $lines {string trim $line}] $begin]
    set last [lsearch -exact [lmap line $lines {string trim $line}] $end]
    if {$first < 0 || $last < $first} {
        error "node_voltages: no lines between '$begin' and '$end'"
    }
    set voltages [dict create]
    foreach line [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "node_voltages: unreadable line '[string trim $line]'"
        }
        if {[string first # $name] < 0} {
            dict set voltages $name $value
        }
    }
    if {[dict size $voltages] == 0} {
        error "node_voltages: no node between '$begin' and '$end'"
    }
    return $voltages
}

# The tests source this file for the procedures above, so the bench itself
# runs only when the file is the script.
if {[info script] ne $::argv0} {
    return
}

# At tt the last edge moves most at the low end of the band (21.8 ps at
# FCW = 15 against 19.1 ps at FCW = 24), so the row is judged there.
set fcw [top::setting KAPWAKE_FCW 15]
set folder $::env(SIGNOFF_DIR)
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set vdd $::env(SIGNOFF_VDD)
set phases [top::setting KAPWAKE_RIPPLE_PHASES 8]
set ref_period 40e-9
set ripple_frequency 10e6
set ripple_peak 0.03
set vreg 1.5
set target [expr {$fcw / $ref_period}]
cd $folder

# Codes near FCW x REF: the DAC and ring alone, on the LDO and bias, started as
# in a burst, with the coarse code nearest FCW x REF at fine mid-scale and the
# rest taken up by the fine code at 20 fine steps a coarse step.
proc ring_frequency {coarse} {
    global folder header netlist vdd target hold
    set result [top::ring_frequency $folder $header $netlist $vdd $coarse 256 [expr {0.6 * $target}]]
    dict set hold $coarse [lrange $result 1 2]
    return [lindex $result 0]
}
set hold [dict create]

lassign [ripple::nearest_code ring_frequency $target] coarse f_coarse fine_step
set fine [expr {round(256 + ($target - $f_coarse) / $fine_step)}]
set fine [expr {max(0, min(511, $fine))}]

# One burst a run at N = 4 timing. PRESET is already high at the DC solution,
# so the hold capacitors start on the DAC, and REF rises every 40 ns from
# 20 ns. ARM rises 20 ns before the start edge at 180 ns and falls 20 ns
# after it, 0.3 ns behind REF as the logic's outputs are. Every run starts
# from the same DC solution because each sine starts from zero between 20
# and 120 ns, and at least 60 ns of ripple lead the start edge.
set logic_delay 0.3e-9
set start [expr {4.5 * $ref_period}]
set stop [expr {$start + $ref_period + 1.5e-9}]
set arm_rise [expr {$start - $ref_period / 2 + $logic_delay}]
set arm_fall [expr {$start + $ref_period / 2 + $logic_delay}]
set lead 60e-9

set last [expr {$fcw - 1}]
set code_lines {}
for {set k 0} {$k < 7} {incr k} {
    lappend code_lines "rc$k [expr {($coarse >> $k) & 1 ? {vdd_logic} : 0}] c$k 300"
}
for {set k 0} {$k < 9} {incr k} {
    lappend code_lines "rf$k [expr {($fine >> $k) & 1 ? {vdd_logic} : 0}] f$k 300"
}
for {set k 0} {$k < 6} {incr k} {
    lappend code_lines "rl$k [expr {($last >> $k) & 1 ? {vdd_logic} : 0}] l$k 300"
}

# The analog top block by block, each block that runs from vdd on a supply
# of its own
set text "kapwake ripple
.include \"$header\"
.include \"$netlist\"

* references and regulator
xbias vdd_bias 0 vref ib_ldo ib_dac bias
xldo vdd_ldo 0 vref ib_ldo vreg ldo

* oscillator
xdac vreg 0 ib_dac preset c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 idac dac
xring vreg 0 idac pre preb rn rnb vn vp out p1 p2 p3 outb p5 p6 p7 repa repb repy ring

* burst timing
xpgen vreg 0 ref preset arm hold pre preb rn rnb win clr phasegen
xcount vreg 0 out win clr l0 l1 l2 l3 l4 l5 clkg fclk hold q0 q1 q2 q3 q4 q5 counter
xsamp vreg 0 fclk win clr repa repb repy el sampler

* count and early/late bit up to the logic
xls0 vdd_logic vreg 0 q0 cnt0 lsup
xls1 vdd_logic vreg 0 q1 cnt1 lsup
xls2 vdd_logic vreg 0 q2 cnt2 lsup
xls3 vdd_logic vreg 0 q3 cnt3 lsup
xls4 vdd_logic vreg 0 q4 cnt4 lsup
xls5 vdd_logic vreg 0 q5 cnt5 lsup
xls6 vdd_logic vreg 0 el early lsup

* burst clock into the pad driver
xout vdd_out vreg 0 clkg win clk_out run outbuf
xpad clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrunload run 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* supplies
vldo vdd_ldo 0 sin({vdd} 0 [expr {$ripple_frequency}] 0 0 0)
vbias vdd_bias 0 sin({vdd} 0 [expr {$ripple_frequency}] 0 0 0)
vout vdd_out 0 sin({vdd} 0 [expr {$ripple_frequency}] 0 0 0)
vlogic vdd_logic 0 sin({vdd} 0 [expr {$ripple_frequency}] 0 0 0)

* REF through the pad
vref refd 0 pulse(0 $vdd [expr {$ref_period / 2}] 100p 100p [expr {$ref_period / 2 - 100e-12}] $ref_period)
rref refd ref 100

* logic outputs
* PRESET and ARM come from a buffer on the logic's rail, so their high level
* carries the ripple as the logic's own outputs would.
vpresetw presetw 0 $vdd
xpi1n presetn presetw 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpi1p presetn presetw vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpi2n presetq presetn 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
xpi2p presetq presetn vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=2 l=0.15
rpreset presetq preset 300
varmw armw 0 pwl(0 0 [expr {$arm_rise}] 0 [expr {$arm_rise + 100e-12}] $vdd [expr {$arm_fall}] $vdd [expr {$arm_fall + 100e-12}] 0)
xai1n armn armw 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xai1p armn armw vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xai2n armq armn 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
xai2p armq armn vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=2 l=0.15
rarm armq arm 300
[join $code_lines \n]

* time-step pacing
* Three isolated 8 GHz sines 60 degrees apart, each on a capacitor, hold the
* step between 15 and 18 ps from 1 ns before the start edge. Left to the
* ring's own edges, the step moves the last edge by tens of ps from run to
* run. Steps near 20 ps already read single phases 2 ps off, and one sine
* alone gets a quarter of its steps rejected.
vpace1 pace1 0 sin(0 1 8g [expr {$start - 1e-9}] 0 0)
cpace1 pace1 0 1p
vpace2 pace2 0 sin(0 1 8g [expr {$start - 1e-9}] 0 60)
cpace2 pace2 0 1p
vpace3 pace3 0 sin(0 1 8g [expr {$start - 1e-9}] 0 120)
cpace3 pace3 0 1p
"

# DC solution once, handed to every run as a nodeset. Without it every run
# repeats about 2500 iterations of gmin stepping, a fifth of its burst. The
# solver starts from the hold voltages of the code search and from the
# ring's stopped state, stage 1 held with ina1 high, at loose tolerances:
# with the extracted ring at ff_cold and the default tolerances, every
# stepping method failed and the transient op ran for over 20 minutes.
lassign [dict get $hold $coarse] vn vp
set stopped ".nodeset v(vn)=[format %.4f $vn] v(vp)=[format %.4f $vp]\n"
foreach node {ina1 ya2 yb1 yb3 ya4} {
    append stopped ".nodeset v(xring.$node)=[format %.3f $vreg]\n"
}
foreach node {inb1 ya1 yb2 ya3 yb4} {
    append stopped ".nodeset v(xring.$node)=0\n"
}

# The burst window must be closed as well. With REF low the window's slave
# latch in the phase generator and the counter's enable flop hold either
# state at DC, and gmin stepping drops nodesets. Left free, the window
# settled open at ff_cold (vreg 10 mV low) and at its latch's balance point
# at the codes of FCW = 24 at tt (vreg 6 mV low). In this deck alone each
# latch's keeper node is held closed through 100 ohm, which carries no
# current once the latch agrees. The runs start unheld from the solution.
set output [top::ngspice $folder operating_point "$text
rheldwindow xpgen.s1 0 100
rheldenable xcount.xen.m 0 100
$stopped.control
set num_threads=1
option klu
option numdgt=12
option reltol=1e-3 abstol=1e-11 vntol=1e-5
op
echo nodes-begin
print all
echo nodes-end
rusage everything
.endc
.end"]
set nodeset_lines {}
dict for {node volts} [ripple::node_voltages $output nodes-begin nodes-end] {
    lappend nodeset_lines ".nodeset v($node)=$volts"
}
append text "* DC solution of the same netlist\n[join $nodeset_lines \n]\n"

# Runs: the whole rail, then each path alone when asked. A path names the
# supplies that carry the ripple. Each run costs about half a CPU-minute, so
# the paths run only when KAPWAKE_RIPPLE_SHARE_PHASES gives them a number of
# phases (4 or more). No run goes without ripple, because the figure and the
# notes take each path's shifts against the mean over its own phases.
set share_phases [top::setting KAPWAKE_RIPPLE_SHARE_PHASES 0]
set paths {
    full      {ldo bias out logic}
    ring      {ldo}
    reference {bias}
    outbuf    {out}
}
set runs {}
foreach {path supplies} $paths {
    set count [expr {$path eq "full" ? $phases : $share_phases}]
    for {set k 0} {$k < $count} {incr k} {
        lappend runs [list $path $supplies [expr {2 * acos(-1) * $k / $count}]]
    }
}

append text ".control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
option numdgt=12
save ref clk_out
"
# the sine's delay that puts the wanted phase on the REF start edge
set ripple_period [expr {1 / $ripple_frequency}]
set index 0
foreach run $runs {
    lassign $run path supplies phase
    set offset [expr {$phase / (2 * acos(-1)) * $ripple_period - $lead}]
    set offset [expr {$offset - floor($offset / $ripple_period) * $ripple_period}]
    set delay [expr {$start + 50e-12 - $lead - $offset}]
    foreach supply {ldo bias out logic} {
        set peak [expr {$supply in $supplies ? $ripple_peak : 0}]
        append text "alter @v$supply\[sin\] = \[ $vdd $peak [expr {$ripple_frequency}] $delay 0 0 \]\n"
    }
    append text "tran 1n [expr {$stop}]
wrdata [file join $folder run$index.txt] ref clk_out
destroy all
"
    incr index
}
append text "rusage everything
.endc
.end"

set output [top::ngspice $folder ripple $text]

# last edge of each run, then each path's shifts against its own mean
set level [expr {$vdd / 2}]
set edges [dict create]
set frequencies [dict create]
set ripple_phases [dict create]
set index 0
foreach run $runs {
    lassign $run path supplies phase
    set table [burst::read_table [file join $folder run$index.txt]]
    set times [burst::column $table time]
    set edge [ripple::burst_edge [burst::crossings $times [burst::column $table ref] $level rise] \
        [burst::crossings $times [burst::column $table clk_out] $level rise] $start $stop $fcw]
    dict lappend edges $path [dict get $edge last]
    dict lappend frequencies $path [dict get $edge frequency]
    dict lappend ripple_phases $path $phase
    incr index
}

puts "coarse = $coarse"
puts "fine = $fine"
puts [format "frequency_mhz = %.2f" [expr {[burst::mean [dict get $frequencies full]] / 1e6}]]
puts [format "last_edge_ns = %.4f" [expr {[burst::mean [dict get $edges full]] * 1e9}]]
foreach {path supplies} $paths {
    if {![dict exists $edges $path]} {
        continue
    }
    set mean [burst::mean [dict get $edges $path]]
    set values [lmap last [dict get $edges $path] {expr {($last - $mean) * 1e12}}]
    set path_phases [dict get $ripple_phases $path]
    set fitted [ripple::fit $path_phases $values]
    puts "note: $path: shifts (ps) [lmap value $values {format %.2f $value}], fitted amplitude [format %.2f [dict get $fitted amplitude]] at [format %.0f [expr {[dict get $fitted phase] * 180 / acos(-1)}]] degrees"
    set name [dict get {full edge_pp_ps ring ring_pp_ps reference reference_pp_ps outbuf outbuf_pp_ps} $path]
    puts [format "%s = %.2f" $name [ripple::edge_pp $path_phases $values [expr {$path eq "full" ? "" : $share_phases}]]]
}
puts [format "analysis_minutes = %.2f" [expr {$top::analysis_seconds / 60}]]
