# Model bench: block measurements, the phase-domain model, and its comparison with the transistor loop

package require json
package require json::write

source [file join [file dirname [info script]] burst.tcl]
source [file join [file dirname [info script]] top.tcl]

set root [pwd]
set ref_period $top::ref_period
set vreg $top::vreg
set python [file join $root build venv bin python]
set header ""
set netlist ""
set folder ""
set vdd 1.8
set jitter_script [file join $root benches jitter.tcl]

proc code_sources {level} {
    set lines {}
    for {set k 0} {$k < 7} {incr k} {
        set bit [expr {1 << $k}]
        lappend lines "bc$k c${k}s 0 v = $level*(floor((v(coarse)+0.5)/$bit) - 2*floor((v(coarse)+0.5)/[expr {2 * $bit}]))"
        lappend lines "rc$k c${k}s c$k 1k"
    }
    for {set k 0} {$k < 9} {incr k} {
        set bit [expr {1 << $k}]
        lappend lines "bf$k f${k}s 0 v = $level*(floor((v(fine)+0.5)/$bit) - 2*floor((v(fine)+0.5)/[expr {2 * $bit}]))"
        lappend lines "rf$k f${k}s f$k 1k"
    }
    return [join $lines \n]
}

# Pulse sources that count the coarse code up from 0, one code each 200 ns,
# while v(sweep) is 1: bit k has a period of 2^(k+1) x 200 ns
proc count_sources {} {
    set lines {}
    set terms {}
    for {set k 0} {$k < 7} {incr k} {
        set half [expr {(1 << $k) * 200}]
        lappend lines "vs$k s$k 0 pulse(0 1 [expr {$half - 0.05}]n 0.1n 0.1n [expr {$half - 0.1}]n [expr {2 * $half}]n)"
        lappend terms "[expr {1 << $k}]*v(s$k)"
    }
    lappend lines "bcount count 0 v = v(sweep)*([join $terms { + }])"
    return [join $lines \n]
}

# Tuning curve: DAC output current at every coarse code, from a transient
# staircase with the ring stopped (under the kit's HSPICE compatibility a
# .dc sweep starts each point cold, with gmin stepping at every one), and by
# .dc at every 32nd fine code, then the ring frequency by transients at coarse 0 and
# fine 0 (the lowest DAC current, so the curve never extrapolates below it)
# and at a few coarse codes with the fine code at mid-scale, with the DAC,
# LDO and bias as transistors and the ring loaded as in dac_ring.
set fine_coarse 64

proc tuning {marks} {
    global folder header netlist vdd vreg fine_coarse
    set text "kapwake model tuning curve
.include \"$header\"
.include \"$netlist\"
vdd vdd 0 {vdd}
xbias vdd 0 vref ib_ldo ib_dac bias
xldo vdd 0 vref ib_ldo vreg ldo
vcoarse coarsedc 0 0
vfine fine 0 256
bcoarse coarse 0 v = v(coarsedc) + v(count)
[code_sources $vdd]
* the coarse sweep's staircase, as in dac_ring: code k from k x 200 ns
vsweep sweep 0 1
[count_sources]
xdac vreg 0 ib_dac presets c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 idac dac
vidac idac iin 0
xring vreg 0 iin pre preb run runb vn vp out p1 p2 p3 outb p5 p6 p7 0 vreg repy ring
* the counter's input on out: 2.8 um of lvt NMOS gate, 4.2 um of PMOS gate, 3 fF of wire
xloadn loady out 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15
xloadp loady out vreg vreg sky130_fd_pr__pfet_01v8 w=4.2 l=0.15
cloadw out 0 3f
vpreset presetd 0 $vdd
rpreset presetd presets 1k
vpre pred 0 $vreg
rpre pred pre 1k
vpreb prebd 0 0
rpreb prebd preb 1k
vrun rund 0 pwl(0 0 0.2n 0 0.3n $vreg)
rrun rund run 1k
vrunb runbd 0 pwl(0 $vreg 0.2n $vreg 0.3n 0)
rrunb runbd runb 1k
.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
option numdgt=10
alter @vrun\[pwl\] = \[ 0 0 \]
alter @vrunb\[pwl\] = \[ 0 $vreg \]
tran 1n 25.6u 0 10n
let current = vector(128)
let c = 0
dowhile c < 128
  let tread = (c + 1)*200n - 0.2n
  meas tran amps find i(vidac) at=\$&tread
  let current\[c\] = amps
  let c = c + 1
end
set staircase = \$curplot
setplot new
let code = vector(128)
let current = {\$staircase}.current
setscale code
wrdata [file join $folder coarse.txt] current
alter vsweep dc = 0
alter @vrun\[pwl\] = \[ 0 0 0.2e-9 0 0.3e-9 $vreg \]
alter @vrunb\[pwl\] = \[ 0 $vreg 0.2e-9 $vreg 0.3e-9 0 \]
alter vcoarse dc = $fine_coarse
dc vfine 0 480 32
let current = i(vidac)
wrdata [file join $folder fine.txt] current
alter vfine dc = 511
op
let fine_end = i(vidac)
print fine_end
"
    # The marks run from the highest code down, and coarse 0 with fine 0
    # (the lowest current) last. Each run must see eight rising edges. The
    # first stops at 3 MHz per uA of DAC current, below the ring's gain at
    # every code and corner (5 to 14 MHz per uA on the extracted ring), and
    # at 150 ns at the latest. Each later run stops after ten periods of the
    # run before, stretched by the ratio of the currents where it draws
    # less (the ring's frequency fell no faster than its current between
    # any two marks at tt, ss_hot and ff_cold in the model bench's tuning
    # runs on the extracted ring), or at
    # the first rule's time if that is sooner. Coarse 0 and fine 0 run near
    # 33 MHz at tt (2.2 uA), so that run may take 600 ns, with a longer
    # largest step. A slow or misordered code still gives its span, because
    # the stop follows the current measured at that code. The step control
    # does not depend on the stop, so a shorter run gives the same span.
    set order [concat [lmap code [lsort -integer -decreasing $marks] {list $code $code 256 150e-9 20p}] \
        {{low 0 0 600e-9 80p}}]
    set first 1
    foreach mark $order {
        lassign $mark name coarse fine longest step
        append text "alter vcoarse dc = $coarse
alter vfine dc = $fine
op
let mark_current_$name = i(vidac)
print mark_current_$name
let current_now = abs(mark_current_$name)
let stop = 2e-9 + 8.5 / (3e12 * current_now + 1e6)
if stop > $longest
let stop = $longest
end
"
        if {!$first} {
            append text "let ratio = \$previous_current / current_now
if ratio < 1
let ratio = 1
end
let chained = 2e-9 + 10 * \$previous_period * ratio
if chained < stop
let stop = chained
end
"
        }
        append text "set previous_current = \"\$&current_now\"
tran 4p \$&stop 0 $step
meas tran span_$name trig v(out) val=[expr {$vreg / 2}] rise=3 targ v(out) val=[expr {$vreg / 2}] rise=8
print span_$name
let period = span_$name / 5
set previous_period = \"\$&period\"
"
        set first 0
    }
    append text "rusage everything
.endc
.end"
    set output [top::ngspice $folder tuning $text]

    # Every coarse code is swept, so that a slip in any coarse bit shows in
    # the model. The fine sweep's points are 32 codes apart, and the model
    # interpolates linearly between them.
    set coarse_table [burst::read_table [file join $folder coarse.txt]]
    set fine_table [burst::read_table [file join $folder fine.txt]]
    set coarse_codes [lmap code [burst::column $coarse_table code] {expr {round($code)}}]
    set fine_codes [concat [lmap code [burst::column $fine_table v-sweep] {expr {round($code)}}] 511]
    set coarse [burst::column $coarse_table current]
    set fine [concat [burst::column $fine_table current] [top::value $output fine_end]]
    if {[llength $coarse] != 128 || [llength $fine] != 17} {
        error "tuning sweeps gave [llength $coarse] coarse and [llength $fine] fine points"
    }
    set spans {}
    foreach name [concat low $marks] {
        lappend spans [top::value $output mark_current_$name] [top::value $output span_$name]
    }
    return [dict merge [dict create coarse_codes $coarse_codes coarse_current_a $coarse \
        fine_codes $fine_codes fine_current_a $fine fine_coarse $fine_coarse] [ring_curve $spans]]
}

# Frequency against DAC current from {current span ...}, a span being five
# ring periods, in order of current whatever the codes' order. The lowest
# current (coarse 0, fine 0) must come first once sorted.
proc ring_curve {spans} {
    set pairs {}
    foreach {current span} $spans {
        if {![string is double -strict $current] || ![string is double -strict $span] || $span <= 0} {
            error "ring transient gave current '$current' and span '$span'"
        }
        lappend pairs [list $current [expr {5.0 / $span}]]
    }
    if {[llength $pairs] < 3} {
        error "ring curve from [llength $pairs] transients, fewer than three"
    }
    set lowest [lindex $pairs 0 0]
    set pairs [lsort -real -index 0 $pairs]
    if {[lindex $pairs 0 0] != $lowest} {
        error "a ring transient drew less current than coarse 0, fine 0"
    }
    return [dict create ring_current_a [lmap pair $pairs {lindex $pair 0}] ring_hz [lmap pair $pairs {lindex $pair 1}]]
}

# Hold-capacitor voltages with PRESET high at fixed codes, DAC and ring alone
proc preset_point {coarse fine} {
    global folder header netlist vdd vreg
    set text "kapwake model preset point
.include \"$header\"
.include \"$netlist\"
vdd vdd 0 {vdd}
xbias vdd 0 vref ib_ldo ib_dac bias
xldo vdd 0 vref ib_ldo vreg ldo
[top::bits c $coarse 7 $vdd]
[top::bits f $fine 9 $vdd]
xdac vreg 0 ib_dac presets c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 idac dac
xring vreg 0 idac pre preb run runb vn vp out p1 p2 p3 outb p5 p6 p7 0 vreg repy ring
vpreset presetd 0 $vdd
rpreset presetd presets 1k
vpre pred 0 $vreg
rpre pred pre 1k
vpreb prebd 0 0
rpreb prebd preb 1k
vrun rund 0 0
rrun rund run 1k
vrunb runbd 0 $vreg
rrunb runbd runb 1k
.control
set num_threads=1
op
let vn_preset = v(vn)
let vp_preset = v(vp)
print vn_preset vp_preset
rusage everything
.endc
.end"
    set output [top::ngspice $folder preset_point $text]
    return [list [top::value $output vn_preset] [top::value $output vp_preset]]
}

# The flop's aperture: how long after its clock buffer's output (fclki) the
# flop samples the replica's edge. The clock pin's edge rate differs between
# this bench and the top, so the buffer's output is the reference. One copy
# of the flop, on the hold voltages vn and vp, is cleared, opened and closed
# every 6 ns as in a burst, and its clock rises 0.35 ns after the window
# falls plus 15 ps more each time. The boundary between early and late, in
# replica edge less clock edge, is the aperture. Window, clear and clock come
# through 300 ohm with 50 ps edges.
proc aperture {vn vp} {
    global folder header netlist vdd vreg
    set clear {0 0}
    set window {0 0}
    set clock {0 0}
    set measures {}
    set events 30
    for {set k 0} {$k < $events} {incr k} {
        set base [expr {2e-9 + 6e-9 * $k}]
        set rise [expr {$base + 3.35e-9 + 15e-12 * $k}]
        foreach {list on off} [list clear $base [expr {$base + 1e-9}] window [expr {$base + 1e-9}] [expr {$base + 3e-9}] \
                                   clock $rise [expr {$base + 5e-9}]] {
            lappend $list [format %.5g $on] 0 [format %.5g [expr {$on + 50e-12}]] $vreg \
                [format %.5g $off] $vreg [format %.5g [expr {$off + 50e-12}]] 0
        }
        set close [format %.5g [expr {$base + 2.9e-9}]]
        append measures "meas tran replica$k when v(xs.d)=[expr {$vreg / 2}] cross=1 td=$close
meas tran clock$k when v(xs.fclki)=[expr {$vreg / 2}] rise=1 td=$close
meas tran early$k find v(early) at=[format %.5g [expr {$base + 5.8e-9}]]
print replica$k clock$k early$k
"
    }
    set stop [expr {2e-9 + 6e-9 * $events}]
    set text "kapwake model flop aperture
.include \"$header\"
.include \"$netlist\"
vdd vdd 0 {vdd}
xbias vdd 0 vref ib_ldo ib_dac bias
xldo vdd 0 vref ib_ldo vreg ldo
vvn vnd 0 $vn
rvn vnd vn 10k
vvp vpd 0 $vp
rvp vpd vp 10k
vclr clrd 0 pwl($clear)
rclr clrd clr 300
vwin wind 0 pwl($window)
rwin wind win 300
vclk clkd 0 pwl($clock)
rclk clkd clk 300
xr vreg 0 0 0 vreg 0 vreg vn vp p0 p1 p2 p3 p4 p5 p6 p7 repa repb repy ring
xs vreg 0 clk win clr repa repb repy early sampler
xlsearly vdd vreg 0 early early_up lsup
.control
set num_threads=1
option klu
tran 2p [format %.4g $stop] 0 10p
$measures
rusage everything
.endc
.end"
    set output [top::ngspice $folder aperture $text]
    set points {}
    for {set k 0} {$k < $events} {incr k} {
        lappend points [list [expr {[top::value $output replica$k] - [top::value $output clock$k]}] \
            [expr {[top::value $output early$k] > $vreg / 2}]]
    }
    return [flop_boundary $points]
}

# Replica less clock at which the decision turns from late to early, from
# {gap early} points. Early must lie on the side of the larger gaps, and the
# decision must turn exactly once.
proc flop_boundary {points} {
    set points [lsort -real -index 0 $points]
    set flips {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        if {[lindex $a 1] != [lindex $b 1]} {
            lappend flips [list $a $b]
        }
    }
    if {[llength $flips] != 1} {
        error "the flop's decision turns [llength $flips] times over the clock sweep, not once"
    }
    lassign [lindex $flips 0] a b
    if {[lindex $a 1] != 0} {
        error "the flop reads early at the smaller gap: early and late are swapped"
    }
    return [expr {([lindex $a 0] + [lindex $b 0]) / 2}]
}

# Sources of the logic's outputs to the analog top: REF through 100 ohm with
# 100 ps edges, and PRESET, ARM, the code bits and the last count through
# 300 ohm, changing 0.3 ns after REF falling edges. preset and arm are the
# times of their edges, changes is a list of {t coarse fine}.
proc logic_drive {preset arm changes last ref_period vdd} {
    set delay 0.3e-9
    set edge 100e-12
    set text "vref refd 0 pulse(0 $vdd 0 100p 100p [expr {$ref_period / 2 - 100e-12}] $ref_period)
rref refd ref 100
vpreset presetd 0 pwl([pulses $preset $delay $edge $vdd])
rpreset presetd preset 300
varm armd 0 pwl([pulses $arm $delay $edge $vdd])
rarm armd arm 300
"
    for {set k 0} {$k < 7} {incr k} {
        append text "vc$k c${k}d 0 pwl([levels $changes 1 $k $delay $edge $vdd])\nrc$k c${k}d c$k 300\n"
    }
    for {set k 0} {$k < 9} {incr k} {
        append text "vf$k f${k}d 0 pwl([levels $changes 2 $k $delay $edge $vdd])\nrf$k f${k}d f$k 300\n"
    }
    for {set k 0} {$k < 6} {incr k} {
        append text "vl$k l${k}d 0 [expr {($last >> $k) & 1 ? $vdd : 0}]\nrl$k l${k}d l$k 300\n"
    }
    return $text
}

# Open-loop bursts of the whole analog top at fixed codes, driven as the
# logic drives it: PRESET, ARM and the code bits change 0.3 ns after REF
# falling edges through 300 ohm, REF comes through 100 ohm with 100 ps edges.
# Each burst is {t n coarse fine}: t is the REF rising edge that opens its
# preset cycle and n the REF periods since the one before. The hold
# capacitors start at hold, their preset voltages for the first codes.
proc burst_deck {bursts last hold {table bursts}} {
    global header netlist vdd root folder ref_period
    # PRESET high from its rise a cycle and a half ahead to the capture, and
    # through the next burst where that one follows at N = 2 or 3
    set preset {}
    set arm {}
    set changes {}
    foreach burst $bursts next [concat [lrange $bursts 1 end] {{}}] {
        lassign $burst t n coarse fine
        set rise [expr {[llength $preset] == 0 ? $ref_period / 2 : $t - $ref_period / 2}]
        set capture [expr {$t + 2.5 * $ref_period}]
        if {[llength $preset] == 0 || [lindex $preset end] < $rise} {
            lappend preset $rise $capture
        } else {
            lset preset end $capture
        }
        lappend arm [expr {$t + $ref_period / 2}] [expr {$t + 1.5 * $ref_period}]
        lappend changes [list [expr {[llength $changes] == 0 ? 0 : $previous}] $coarse $fine]
        set previous $capture
    }
    set stop [expr {$previous + 5e-9}]

    set text "kapwake model open-loop bursts
.include \"$header\"
.include \"$netlist\"
.include \"[file join $root spice kapwake.sp]\"
vdd vdd 0 {vdd}
[logic_drive $preset $arm $changes $last $ref_period $vdd]"
    # The default truncation tolerance leaves the ring's frequency about 1 %
    # low at tt against a run with 20 ps steps, so it is tightened to 1.
    append text "xtop vdd 0 ref preset arm c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8
+ l0 l1 l2 l3 l4 l5 cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 early clk_out run kapwake
xpad clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrunload run 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ic v(xtop.vn)=[lindex $hold 0] v(xtop.vp)=[lindex $hold 1]
* the logic's inputs: one gate of about 1 um each
[join [lmap name {cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 early} {format "c%s %s 0 2f" $name $name}] \n]
.control
set num_threads=1
option klu
option trtol=1
tran 1n [format %.6g $stop]
let ref = v(ref)
let ring = v(xtop.out)
let fclk = v(xtop.xsamp.fclki)
let replica = v(xtop.xsamp.d)
let count = [join [lmap k {0 1 2 3 4 5} {format "(v(cnt%d) gt %g)*%d" $k [expr {$vdd / 2}] [expr {1 << $k}]}] +]
let early = v(early) gt [expr {$vdd / 2}]
let win = v(xtop.win)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata [file join $folder $table.txt] ref ring fclk replica win count early
rusage everything
.endc
.end"
    return $text
}

# PWL points of high intervals {on off on off ...}
proc pulses {times delay edge level} {
    set points {0 0}
    foreach {on off} $times {
        lappend points [format %.6g [expr {$on + $delay}]] 0 [format %.6g [expr {$on + $delay + $edge}]] $level
        lappend points [format %.6g [expr {$off + $delay}]] $level [format %.6g [expr {$off + $delay + $edge}]] 0
    }
    return [join $points " "]
}

# PWL points of one code bit over {time coarse fine} changes
proc levels {changes field bit delay edge level} {
    set points {}
    set now ""
    foreach change $changes {
        set time [lindex $change 0]
        set value [expr {([lindex $change $field] >> $bit) & 1 ? $level : 0}]
        if {$now eq ""} {
            lappend points 0 $value
        } elseif {$value != $now} {
            lappend points [format %.6g [expr {$time + $delay}]] $now [format %.6g [expr {$time + $delay + $edge}]] $value
        }
        set now $value
    }
    return [join $points " "]
}

# Edge times of each open-loop burst, from the bursts table. Returns one dict
# a burst: start (REF edge), edges (ring rising edges from edge 0), fclk
# (the flop's clock edge on edge FCW), replica (the replica's edge after the
# stop edge), close (the counter's window falling), count and early (at the
# logic's inputs before the capture).
proc burst_edges {table bursts fcw} {
    global vdd vreg ref_period
    set times [burst::column $table time]
    set ref_rises [burst::crossings $times [burst::column $table ref] [expr {$vdd / 2}] rise]
    set ring_rises [burst::crossings $times [burst::column $table ring] [expr {$vreg / 2}] rise]
    set fclk_rises [burst::crossings $times [burst::column $table fclk] [expr {$vreg / 2}] rise]
    set replica [burst::column $table replica]
    set replica_edges [lsort -real [concat [burst::crossings $times $replica [expr {$vreg / 2}] rise] \
        [burst::crossings $times $replica [expr {$vreg / 2}] fall]]]
    set window_falls [burst::crossings $times [burst::column $table win] [expr {$vreg / 2}] fall]
    set result {}
    foreach burst $bursts {
        set t [lindex $burst 0]
        set start [lindex [burst::between $ref_rises [expr {$t + 0.9 * $ref_period}] [expr {$t + 1.1 * $ref_period}]] 0]
        if {$start eq ""} {
            error "no REF start edge near [format %.4g [expr {$t + $ref_period}]] s"
        }
        set edges [burst::between $ring_rises $start [expr {$start + 1.2 * $ref_period}]]
        if {[llength $edges] <= $fcw} {
            error "burst at [format %.4g $t] s has [llength $edges] ring edges, not more than $fcw"
        }
        set edge_fcw [lindex $edges $fcw]
        set fclk [lindex [burst::between $fclk_rises [expr {$edge_fcw - 0.1e-9}] [expr {$edge_fcw + 1.5e-9}]] 0]
        set stop [expr {$start + $ref_period}]
        set replica_edge [lindex [burst::between $replica_edges [expr {$stop - 0.2e-9}] [expr {$stop + 2e-9}]] 0]
        set close [lindex [burst::between $window_falls [expr {$stop - 0.5e-9}] [expr {$stop + 2e-9}]] 0]
        if {$fclk eq "" || $replica_edge eq "" || $close eq ""} {
            error "burst at [format %.4g $t] s: no flop clock, replica edge or window close near edge $fcw"
        }
        set capture [expr {$t + 2.5 * $ref_period - 1e-9}]
        lappend result [dict create start $start edges $edges fclk $fclk replica $replica_edge close $close \
            count [expr {round([burst::at $times [burst::column $table count] $capture])}] \
            early [expr {round([burst::at $times [burst::column $table early] $capture])}]]
    }
    return $result
}

# Settled frequency of a burst from edges 4 to FCW, past the start-up error
proc settled_frequency {burst fcw} {
    set edges [dict get $burst edges]
    if {[llength $edges] <= $fcw || $fcw < 6} {
        error "a burst with [llength $edges] ring edges has no settled frequency to edge $fcw"
    }
    return [expr {($fcw - 4) / ([lindex $edges $fcw] - [lindex $edges 4])}]
}

# Largest difference (%) between a burst from the third on and the mean of
# the last two, over at least seven bursts at fixed codes
proc settling_error {frequencies} {
    if {[llength $frequencies] < 7} {
        error "settling needs seven or more bursts, not [llength $frequencies]"
    }
    foreach value $frequencies {
        if {![string is double -strict $value] || $value <= 0} {
            error "burst frequency '$value' is no positive number"
        }
    }
    set settled [expr {([lindex $frequencies end-1] + [lindex $frequencies end]) / 2.0}]
    set worst 0.0
    foreach value [lrange $frequencies 2 end] {
        set worst [expr {max($worst, abs($value / $settled - 1) * 100)}]
    }
    return $worst
}

# Lock-point offset of one burst: edge FCW less edge 0 less one REF period at
# which the flop's clock meets the replica's edge. The replica carries the
# stop edge, the flop's clock (fclki) lags edge FCW through the arm gate and
# the flop's clock buffer, and the flop samples aperture after it.
proc lock_offset {burst fcw {aperture 0.0}} {
    global ref_period
    set edges [dict get $burst edges]
    set start [dict get $burst start]
    set replica_delay [expr {[dict get $burst replica] - $start - $ref_period}]
    set clock_delay [expr {[dict get $burst fclk] - [lindex $edges $fcw]}]
    set edge0_delay [expr {[lindex $edges 0] - $start}]
    return [expr {$replica_delay - $clock_delay - $edge0_delay - $aperture}]
}

# Fractional deviation of periods 1 to count from the settled period
proc startup_deviation {burst fcw count} {
    set edges [dict get $burst edges]
    set period [expr {1.0 / [settled_frequency $burst $fcw]}]
    set deviation {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend deviation [expr {([lindex $edges $k] - [lindex $edges [expr {$k - 1}]]) / $period - 1}]
    }
    return $deviation
}

# Share of a step seen in the first burst after it, from the burst before,
# the one after and the settled one, each corrected for its own droop
proc step_share {before first settled} {
    if {abs($settled - $before) < 1e-4 * $settled} {
        error "a code step too small to measure its share"
    }
    return [expr {($first - $before) / ($settled - $before)}]
}

# Fractional frequency change a second of sleep with PRESET low, from two
# bursts at the same codes whose sleeps differ by extra seconds
proc droop {short long extra} {
    if {$extra <= 0} {
        error "droop: the second burst must sleep longer"
    }
    return [expr {($long / $short - 1) / $extra}]
}

proc json_numbers {values} {
    return [json::write array {*}[lmap value $values {format %.10g $value}]]
}

proc write_params {path params} {
    set fields {}
    dict for {key value} $params {
        if {$key in {corner generated_by}} {
            lappend fields $key [json::write string $value]
        } elseif {$key in {jitter_15 jitter_24}} {
            lappend fields $key [json::write object {*}[dict map {name number} $value {format %.10g $number}]]
        } elseif {[llength $value] > 1 || $key eq "startup_deviation"} {
            lappend fields $key [json_numbers $value]
        } else {
            lappend fields $key [format %.10g $value]
        }
    }
    set handle [open $path w]
    puts $handle [json::write object {*}$fields]
    close $handle
}

proc python_model {args} {
    global python root
    if {![file executable $python]} {
        error "no $python: build the project's virtual environment first"
    }
    set ::env(PYTHONPATH) $root
    set status [catch {exec $python -m model {*}$args 2>@1} output]
    if {$status} {
        error "python -m model $args failed: $output"
    }
    return $output
}

# Parameters that the bursts below replace, so the lock codes can be found
# from the tuning curve alone
proc base_params {marks} {
    global corner ref_period argv
    set params [dict create corner $corner \
        generated_by "tclsh benches/model.tcl [lindex $argv 0] (signoff sim signoff/kapwake.toml [lindex $argv 0] --corner $corner)" \
        ref_hz [expr {1.0 / $ref_period}]]
    set params [dict merge $params [tuning $marks]]
    return [dict merge $params [dict create burst_scale 1 share_n2 1 share_n3 1 droop_per_s 0 \
        edge0_delay_s 0 count_close_s 0 startup_deviation {} lock_offset_15_s 0 lock_offset_24_s 0 \
        settling_size_15 0 settling_size_24 0 settling_tau_s 1e-6 \
        jitter_15 [dict create period_s 0 burst_frequency 0 edge0_s 0] \
        jitter_24 [dict create period_s 0 burst_frequency 0 edge0_s 0]]]
}

# Open-loop bursts {t n coarse fine} from t0 on, one for each {n coarse
# fine}, each n REF periods after the one before
proc burst_plan {t0 steps} {
    global ref_period
    set plan {}
    set t $t0
    foreach step $steps {
        lassign $step n coarse fine
        if {[llength $plan] > 0} {
            set t [expr {$t + $n * $ref_period}]
        }
        lappend plan [list $t $n $coarse $fine]
    }
    return $plan
}

# One open-loop run. The flop is armed on an edge that comes in every burst
# whatever the frequency (the offset does not depend on which edge clocks
# it), and each burst's frequency is taken from edge 4 to edge last.
proc open_loop {name plan armed last} {
    global folder
    lassign [lindex $plan 0] t n coarse fine
    top::ngspice $folder $name [burst_deck $plan [expr {$armed - 1}] [preset_point $coarse $fine] $name]
    set found [burst_edges [burst::read_table [file join $folder $name.txt]] $plan $armed]
    set frequencies {}
    foreach burst $found item $plan {
        set value [settled_frequency $burst $last]
        lappend frequencies $value
        puts [format "note: %s burst at %.0f ns, N = %d, coarse %d, fine %d: %.4f MHz, count %d, edge 0 after %.1f ps" \
            $name [expr {[lindex $item 0] * 1e9}] [lindex $item 1] [lindex $item 2] [lindex $item 3] [expr {$value / 1e6}] \
            [dict get $burst count] [expr {([lindex [dict get $burst edges] 0] - [dict get $burst start]) * 1e12}]]
    }
    return [list $found $frequencies]
}

# Start edges of bursts from the first one's
proc since_first {found} {
    set first [dict get [lindex $found 0] start]
    return [lmap burst $found {expr {[dict get $burst start] - $first}}]
}

# Regulator settling after enable, one shared time constant: returns tau
# and {settled size} for each run of {times frequencies}
proc regulator_fit {runs} {
    global folder
    set items {}
    foreach run $runs {
        lassign $run times frequencies
        lappend items [json::write object times_s [json_numbers $times] hz [json_numbers $frequencies]]
    }
    set path [file join $folder settling.json]
    set handle [open $path w]
    puts $handle [json::write array {*}$items]
    close $handle
    set output [python_model settling $path]
    set fits {}
    for {set k 0} {$k < [llength $runs]} {incr k} {
        lappend fits [list [top::value $output settled_hz_$k] [top::value $output size_$k]]
    }
    return [list [top::value $output tau_s] $fits]
}

# Edge-0 delay, window close and start-up deviation, averaged over bursts
proc edge_params {found last} {
    global ref_period
    set delays [lmap burst $found {expr {[lindex [dict get $burst edges] 0] - [dict get $burst start]}}]
    set closes [lmap burst $found {expr {[dict get $burst close] - [lindex [dict get $burst edges] 0] - $ref_period}}]
    set deviations [lmap burst $found {startup_deviation $burst $last 6}]
    set startup {}
    for {set k 0} {$k < 6} {incr k} {
        lappend startup [burst::mean [lmap row $deviations {lindex $row $k}]]
    }
    return [dict create edge0_delay_s [burst::mean $delays] count_close_s [burst::mean $closes] startup_deviation $startup]
}

# A fine step of 64 codes, downwards where the top would pass 511
proc stepped {fine size} {
    return [expr {$fine + $size <= 511 ? $fine + $size : $fine - $size}]
}

# Block measurements of the model bench, written as the model's parameter
# file. Two open-loop runs of the whole top start from the operating point,
# one at the lock codes of each end of the FCW range. Each has seven bursts
# at N = 4 at its codes (the regulator's settling, the lock-point offset
# and the start-up error). The run at FCW = 24 goes on with a step of 64
# fine codes at N = 2, a second burst there (settled at N = 2), two bursts
# at N = 16 (the first gives the droop over one long sleep, the second the
# settled frequency at N = 16), and the step back at N = 4.
proc measure_params {} {
    global folder ref_period
    set params [base_params {0 16 32 64 96 127}]
    set path [file join $folder params.json]
    write_params $path $params
    lassign [python_model codes $path 24] coarse fine
    lassign [python_model codes $path 15] coarse15 fine15
    puts "note: lock codes from the tuning curve: coarse $coarse, fine $fine at FCW = 24, coarse $coarse15, fine $fine15 at FCW = 15"

    set high [stepped $fine 64]
    set steps [lrepeat 7 [list 4 $coarse $fine]]
    lappend steps [list 2 $coarse $high] [list 2 $coarse $high] [list 16 $coarse $high] [list 16 $coarse $high] \
        [list 4 $coarse $fine]
    lassign [open_loop bursts_24 [burst_plan [expr {3 * $ref_period}] $steps] 20 23] found f
    lassign [open_loop bursts_15 [burst_plan [expr {3 * $ref_period}] [lrepeat 7 [list 4 $coarse15 $fine15]]] 12 14] \
        found15 f15

    # settling at fixed codes and N = 4, and the regulator behind it
    set settling_24 [settling_error [lrange $f 0 6]]
    set settling_15 [settling_error $f15]
    lassign [regulator_fit [list [list [since_first [lrange $found 0 6]] [lrange $f 0 6]] \
        [list [since_first $found15] $f15]]] tau fits
    lassign $fits fit24 fit15

    # N = 2 against N = 16 at the stepped codes; the droop is the first
    # long sleep's change
    lassign [lrange $f 6 11] f7 f8 f9 f10 f11 f12
    set droop_per_s [droop $f9 $f10 [expr {13 * $ref_period}]]
    set droop_16 [expr {$droop_per_s * 13 * $ref_period}]
    set settling_n [expr {abs($f11 / $f9 - 1) * 100}]
    set d4 [expr {1 + $droop_per_s * $ref_period}]
    set share_n2 [step_share [expr {$f7 / $d4}] $f8 $f9]
    set share_n3 [step_share [expr {$f11 / (1 + $droop_16)}] [expr {$f12 / $d4}] [expr {$f7 / $d4}]]

    # the whole top against the tuning curve, settled at N = 4
    set curve [python_model frequency $path $coarse $fine]
    set burst_scale [expr {[lindex $fit24 0] / $d4 / $curve}]

    # The flop's aperture is measured at the FCW = 24 codes and used at both
    # ends. At tt it read -98.1 ps there and -95.0 ps at the FCW = 15 codes,
    # and at ss_hot the replica's edge at the FCW = 15 codes falls outside
    # the aperture deck's clock sweep.
    set aperture [aperture {*}[preset_point $coarse $fine]]
    puts [format "note: flop aperture %.1f ps after its clock buffer" [expr {$aperture * 1e12}]]
    set offset24 [burst::mean [lmap burst [lrange $found 2 6] {lock_offset $burst 20 $aperture}]]
    set offset15 [burst::mean [lmap burst [lrange $found15 2 end] {lock_offset $burst 12 $aperture}]]

    set params [dict merge $params [edge_params [lrange $found 0 6] 23] [dict create \
        burst_scale $burst_scale share_n2 $share_n2 share_n3 $share_n3 droop_per_s $droop_per_s \
        lock_offset_15_s $offset15 lock_offset_24_s $offset24 \
        settling_size_15 [lindex $fit15 1] settling_size_24 [lindex $fit24 1] settling_tau_s $tau]]
    write_params $path $params
    lassign [python_model codes $path 24] lock_coarse lock_fine
    lassign [python_model codes $path 15] lock_coarse_15 lock_fine_15
    return [dict merge $params [dict create lock_coarse $lock_coarse lock_fine $lock_fine \
        lock_coarse_15 $lock_coarse_15 lock_fine_15 $lock_fine_15 \
        settling_pct [expr {max($settling_24, $settling_15)}] settling_24_pct $settling_24 settling_15_pct $settling_15 \
        settling_n_pct $settling_n droop_16_pct [expr {$droop_16 * 100}] \
        settled_n_net_pct [expr {(($f11 / $f9) / (1 + $droop_16) - 1) * 100}]]]
}

# Jitter estimate at the lock codes: the ring's own noise accumulates period
# by period, the start edge moves edge 0, and the rest (DAC, bias, mirrors,
# regulator) is frozen over a burst and moves its frequency. The output
# buffer adds to the figure but not to the flop's decision. Each FCW's runs
# go in a folder of their own, jitter_FCW.
proc jitter_params {coarse fine fcw} {
    global root python ref_period
    if {![file readable $::jitter_script]} {
        error "no [file tail $::jitter_script]: the jitter estimate can't run"
    }
    if {![namespace exists ::jitter]} {
        source $::jitter_script
    }
    set folder $::env(SIGNOFF_DIR)
    set own [file join $folder jitter_$fcw]
    file mkdir $own
    set ::env(SIGNOFF_DIR) $own
    set status [catch {jitter::measure $coarse $fine $fcw} path options]
    set ::env(SIGNOFF_DIR) $folder
    if {$status} {
        return -options $options $path
    }
    set status [catch {exec $python [file join $root model jitter.py] $path 2>@1} output]
    if {$status} {
        error "model/jitter.py failed: $output"
    }
    lassign [jitter_split $output $fcw] total fields
    return [list $total $fields $output]
}

# The worse of the two ends' totals, each a number
proc worse_end {totals} {
    if {[llength $totals] == 0} {
        error "no jitter estimate to compare"
    }
    foreach total $totals {
        if {![string is double -strict $total] || [string match -nocase *n* $total] || $total < 0} {
            error "jitter total '$total' is no figure"
        }
    }
    return [tcl::mathfunc::max {*}$totals]
}

# The model's noise from the printed estimate: the total, and the per-period,
# frozen-frequency and edge-0 terms of the decision's edge
proc jitter_split {output fcw} {
    global ref_period
    set total [top::value $output jitter_ps]
    set ring 0.0
    set start 0.0
    set frozen 0.0
    set sources 0
    foreach {line name value} [regexp -all -inline -line {^jitter_(\w+)_ps\s*=\s*(\S*)} $output] {
        if {![string is double -strict $value] || [catch {expr {$value >= 0 && $value < 1e6}} sane] || !$sane} {
            error "model/jitter.py printed '$line'"
        }
        incr sources
        switch -glob -- $name {
            ring_bias* {set frozen [expr {hypot($frozen, $value)}]}
            ring* {set ring [expr {hypot($ring, $value)}]}
            start* {set start [expr {hypot($start, $value)}]}
            out* - buffer* {}
            default {set frozen [expr {hypot($frozen, $value)}]}
        }
    }
    if {$sources == 0} {
        error "model/jitter.py printed no source of jitter"
    }
    set span [expr {($fcw - 1) / double($fcw) * $ref_period}]
    return [list $total [dict create \
        period_s [expr {$ring * 1e-12 / sqrt($fcw - 1)}] \
        burst_frequency [expr {$frozen * 1e-12 / $span}] \
        edge0_s [expr {$start * 1e-12}]]]
}

# The model bench: every block measurement, the jitter estimate and the model
proc model_bench {} {
    global folder
    set failed ""
    set params [measure_params]
    set before $top::analysis_seconds
    set totals {}
    set jitter_output ""
    foreach fcw {15 24} suffix {_15 ""} {
        set codes [list [dict get $params lock_coarse$suffix] [dict get $params lock_fine$suffix]]
        if {[catch {jitter_params {*}$codes $fcw} jitter]} {
            set failed "at FCW = $fcw: $jitter"
            dict set params jitter_$fcw [dict create period_s 0 burst_frequency 0 edge0_s 0]
            continue
        }
        lassign $jitter total fields output
        dict set params jitter_$fcw $fields
        lappend totals $total
        puts "note: jitter estimate at FCW = $fcw, coarse [lindex $codes 0], fine [lindex $codes 1]"
        foreach line [split $output \n] {
            if {[regexp {^jitter_(\w+_ps\s*=.*)$} $line -> rest]} {
                append jitter_output "note: jitter_${fcw}_$rest\n"
            }
        }
        append jitter_output [format "jitter_%d_ps = %s\n" $fcw $total]
    }
    set jitter_seconds [expr {$top::analysis_seconds - $before}]
    set figures [dict create]
    foreach key {lock_coarse lock_fine lock_coarse_15 lock_fine_15 settling_pct settling_24_pct settling_15_pct
                 settling_n_pct droop_16_pct settled_n_net_pct} {
        dict set figures $key [dict get $params $key]
        dict unset params $key
    }
    set path [file join $folder params.json]
    write_params $path $params
    puts "note: parameters in $path"
    foreach key {burst_scale share_n2 share_n3 droop_per_s edge0_delay_s count_close_s lock_offset_15_s lock_offset_24_s
                 settling_size_15 settling_size_24 settling_tau_s} {
        puts [format "note: %s %.6g" $key [dict get $params $key]]
    }
    puts [format "note: settling at fixed codes %.4f %% at FCW = 24, %.4f %% at FCW = 15" \
        [dict get $figures settling_24_pct] [dict get $figures settling_15_pct]]
    puts [format "note: N = 16 against N = 2 net of the droop %+.4f %%" [dict get $figures settled_n_net_pct]]
    puts [format "settling_pct = %.4f" [dict get $figures settling_pct]]
    puts [format "settling_n_pct = %.4f" [dict get $figures settling_n_pct]]
    puts [format "droop_16_pct = %.4f" [dict get $figures droop_16_pct]]
    puts [format "regulator_size_24_pct = %.4f" [expr {100 * [dict get $params settling_size_24]}]]
    puts [format "regulator_size_15_pct = %.4f" [expr {100 * [dict get $params settling_size_15]}]]
    puts [format "regulator_tau_ns = %.1f" [expr {1e9 * [dict get $params settling_tau_s]}]]
    puts [format "lock_offset_15_ps = %.2f" [expr {[dict get $params lock_offset_15_s] * 1e12}]]
    puts [format "lock_offset_24_ps = %.2f" [expr {[dict get $params lock_offset_24_s] * 1e12}]]
    puts [format "share_n2_pct = %.2f" [expr {100 * [dict get $params share_n2]}]]
    puts [format "share_n3_pct = %.2f" [expr {100 * [dict get $params share_n3]}]]
    puts -nonewline $jitter_output

    puts [python_model run $path]
    puts [count_figures [python_model locked $path] locked_bursts]
    puts [count_figures [python_model unlock $path] step_off_locked_bursts relock_bursts false_unlocks]
    if {$failed ne ""} {
        puts stderr "jitter estimate: $failed"
    }
    # the jitter runs count in top::analysis_seconds too
    puts [format "note: analysis time %.2f CPU-minutes for the block measurements, %.2f for the jitter estimate" \
        [expr {($top::analysis_seconds - $jitter_seconds) / 60}] [expr {$jitter_seconds / 60}]]
    if {$failed ne ""} {
        exit 1
    }
    puts "note: model.jitter_ps is an estimate from the impulse sensitivity function and .noise, the worse of FCW = 15 and 24"
    puts "jitter_ps = [worse_end $totals]"
}

# The output of a python -m model command that prints whole-number figures,
# with exactly one line for each of the names
proc count_figures {output args} {
    foreach name $args {
        set lines [regexp -all -inline -line "^$name\\s*=.*\$" $output]
        if {[llength $lines] != 1} {
            error "python -m model printed [llength $lines] $name lines, not one"
        }
        if {![regexp "^$name\\s*=\\s*\\d+\\s*\$" [lindex $lines 0]]} {
            error "python -m model printed '[lindex $lines 0]'"
        }
    }
    return [string trim $output]
}

# Change of each burst after the step from the mean of the bursts before
# it, transistors against model, worst burst in % of 25 MHz
proc step_error {transistor model before} {
    global ref_period
    if {[llength $transistor] != [llength $model] || [llength $model] <= $before || $before < 1} {
        error "[llength $transistor] transistor bursts against [llength $model] model bursts, $before before the step"
    }
    foreach value [concat $transistor $model] {
        if {![string is double -strict $value]} {
            error "burst frequency '$value' is no number"
        }
    }
    set base_t [burst::mean [lrange $transistor 0 [expr {$before - 1}]]]
    set base_m [burst::mean [lrange $model 0 [expr {$before - 1}]]]
    set worst 0.0
    foreach a [lrange $transistor $before end] b [lrange $model $before end] {
        set worst [expr {max($worst, abs(($a - $base_t) - ($b - $base_m)) * $ref_period * 100)}]
    }
    return $worst
}

# Fine code that puts a burst at target from a burst at fine, with gain in
# Hz a fine code; the coarse code stays
proc fine_for {fine frequency gain target} {
    if {![string is double -strict $gain] || $gain <= 0} {
        error "fine gain '$gain' is not a positive number of Hz a code"
    }
    set code [expr {round($fine + ($target - $frequency) / $gain)}]
    if {$code < 0 || $code > 511} {
        error "[format %.3f [expr {$target / 1e6}]] MHz needs fine code $code, outside 0 to 511"
    }
    return $code
}

# Writes of the compare run: locked at FCW = 23 from the given codes
# (manual codes, restart gain 1/8, manual left), then the gains back and,
# step_time after the next REF falling edge, FCW = 24.
proc compare_writes {coarse fine n step_time} {
    global ref_period
    set writes {}
    set time 140e-9
    foreach {name value} [list fcw 23 n $n mcoarse $coarse mfine_lo [expr {$fine & 255}] \
                              mfine_hi [expr {$fine >> 8}] gain 0x09 ctrl 3 ctrl 1 gain 0x59] {
        lappend writes [list $time $name $value]
        set time [expr {$time + $ref_period}]
    }
    lappend writes [list [expr {$time + $step_time}] fcw 24]
    return [list $writes $time]
}

# Block measurements of the compare bench at the model's lock codes for
# FCW = 23: the tuning curve near lock, and four open-loop bursts at N = 4,
# two at those codes and two 32 fine codes away. They give the share of a
# step, the first burst's shortfall after enable, the lock-point offset
# (used at both ends of the FCW range) and the fine gain on the whole top.
# Two bursts can't give the regulator's time constant, so the first burst's
# shortfall decays in the model with a tenth of the burst spacing and the
# second burst is taken as settled (in the CI run of the five-burst search
# on the extracted ring, the third burst was within 0.009, 0.002 and
# 0.022 % of the second at tt, ss_hot and ff_cold).
proc compare_params {} {
    global folder ref_period
    set n 4
    set params [base_params {32 64 96}]
    set path [file join $folder params.json]
    write_params $path $params
    lassign [python_model codes $path 23] coarse fine
    puts "note: lock codes at FCW = 23 from the tuning curve: coarse $coarse, fine $fine"

    set moved [stepped $fine 32]
    set steps [concat [lrepeat 2 [list $n $coarse $fine]] [lrepeat 2 [list $n $coarse $moved]]]
    lassign [open_loop bursts_23 [burst_plan [expr {3 * $ref_period}] $steps] 20 22] found f
    lassign $f f1 f2 f3 f4
    set share [step_share $f2 $f3 $f4]
    set shortfall [expr {1 - $f1 / $f2}]
    set curve [python_model frequency $path $coarse $fine]
    set aperture [aperture {*}[preset_point $coarse $fine]]
    set offset [burst::mean [lmap burst [lrange $found 0 1] {lock_offset $burst 20 $aperture}]]
    set params [dict merge $params [edge_params [lrange $found 0 1] 22] [dict create \
        burst_scale [expr {$f2 / $curve}] share_n2 $share share_n3 $share droop_per_s 0 \
        lock_offset_15_s $offset lock_offset_24_s $offset \
        settling_size_15 $shortfall settling_size_24 $shortfall settling_tau_s [expr {$n * $ref_period / 10}]]]
    write_params $path $params
    puts "note: no droop and no offset at FCW = 15 in the compare bench; the share at N = 2 is the one at N = 4"
    puts [format "note: first burst after enable %+.4f %% from the second" [expr {-100 * $shortfall}]]

    set gain [expr {($f4 - $f2) / ($moved - $fine)}]
    set target [expr {23 / $ref_period}]
    set code [fine_for $fine $f2 $gain $target]
    puts [format "note: fine gain %.4f MHz a code on the whole top; transistor codes coarse %d, fine %d" \
        [expr {$gain / 1e6}] $coarse $code]
    return [list $params $coarse $code [expr {abs($gain)}]]
}

# The compare bench: short block measurements, then the whole transistor loop
# through an FCW step from 23 to 24, burst by burst against the model, each
# side from its own lock codes
proc compare_bench {} {
    global folder header netlist vdd root ref_period vreg
    set n 4
    set before 2
    set after 5
    lassign [compare_params] params coarse fine gain
    set path [file join $folder params.json]
    lassign [python_model codes $path 23] model_coarse model_fine
    puts "note: model lock codes at FCW = 23: coarse $model_coarse, fine $model_fine"

    set logic [file join $root build rtl kapwake_logic.vvp]
    file delete [file join $folder logic.vvp]
    file link -symbolic [file join $folder logic.vvp] $logic
    lassign [compare_writes $coarse $fine $n [expr {($before - 1) * $n * $ref_period}]] writes enabled
    # The first judged burst starts within a REF period before enabled, and
    # the run stops once the last judged burst's window has closed, before
    # another burst starts.
    set stop [expr {$enabled + (($before + $after - 1) * $n + 3) * $ref_period}]
    lassign [preset_point $coarse $fine] vn vp
    set table [file join $folder compare.txt]
    # same tightened truncation tolerance as the open-loop bursts
    set text [top::loop_deck $root $header $netlist $vdd \
        [dict create writes $writes stop $stop vn $vn vp $vp table $table]]
    if {![string match "*option klu\n*" $text]} {
        error "the loop deck has no 'option klu' line to put the tolerance after"
    }
    top::ngspice $folder compare [string map [list "option klu\n" "option klu\noption trtol=1\n"] $text]
    set found {}
    foreach burst [burst::bursts [burst::read_table $table] 24 $ref_period $vdd $vreg] {
        if {[dict get $burst start] > $enabled - $ref_period} {
            lappend found $burst
        }
    }

    # the first burst at FCW = 24 (24 output cycles) must follow exactly
    # the bursts before the step
    set first ""
    for {set k 0} {$k < [llength $found]} {incr k} {
        if {[dict get [lindex $found $k] cycles] == 24} {
            set first $k
            break
        }
    }
    if {$first ne $before || [llength $found] < $before + $after} {
        error "the transistor run has [llength $found] bursts with the first at FCW = 24 at index '$first', not $before"
    }
    set found [lrange $found 0 [expr {$before + $after - 1}]]
    # The model takes an FCW write at the end of the burst during which it
    # comes, as the logic does, so it is written one burst ahead.
    set model_f [split [string trim [python_model step $path $model_coarse $model_fine \
        --before [expr {$before - 1}] --after [expr {$after + 1}]]] \n]
    set transistor_f [lmap burst $found {dict get $burst frequency}]
    foreach burst $found model $model_f {
        puts [format "note: burst at %.0f ns, %d cycles, coarse %d fine %d: transistors %.3f MHz, model %.3f MHz" \
            [expr {[dict get $burst start] * 1e9}] [dict get $burst cycles] [dict get $burst coarse] [dict get $burst fine] \
            [expr {[dict get $burst frequency] / 1e6}] [expr {$model / 1e6}]]
    }

    # each side's frequency before the step against 575 MHz, and the model's
    # tuning error, its bursts at the transistors' codes against theirs
    set target [expr {23 / $ref_period}]
    set before_t [burst::mean [lrange $transistor_f 0 [expr {$before - 1}]]]
    set before_m [burst::mean [lrange $model_f 0 [expr {$before - 1}]]]
    set error_before [expr {($before_t / $target - 1) * 100}]
    set same [split [string trim [python_model step $path $coarse $fine --before $before --after 0]] \n]
    set tuning [expr {([burst::mean $same] / $before_t - 1) * 100}]
    puts [format "note: transistors before the step %.2f fine codes from 575 MHz, model %+.4f %%" \
        [expr {($before_t - $target) / $gain}] [expr {($before_m / $target - 1) * 100}]]
    puts [format "error_before_pct = %.4f" $error_before]
    puts [format "tuning_error_pct = %.4f" $tuning]
    puts [format "analysis_minutes = %.2f" [expr {$top::analysis_seconds / 60}]]
    puts [format "step_error_pct = %.3f" [step_error $transistor_f $model_f $before]]
    if {abs($error_before) > 0.1} {
        puts stderr [format "the transistors ran %+.3f %% from 575 MHz before the step, more than 0.1 %%" $error_before]
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    if {$mode ni {model compare}} {
        puts stderr "usage: tclsh benches/model.tcl model|compare"
        exit 2
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {
            puts stderr "$name is not set; run this bench through signoff"
            exit 2
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set vdd $::env(SIGNOFF_VDD)
    set corner $::env(SIGNOFF_CORNER)
    cd $folder
    ${mode}_bench
}
