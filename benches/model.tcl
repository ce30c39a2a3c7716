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

# Tuning curve: DAC output current by .dc at every coarse code and every
# 32nd fine code, then the ring frequency at a few coarse codes by
# transients, with the DAC, LDO and bias as transistors and the ring loaded
# as in dac_ring.
set fine_coarse 64

proc tuning {marks} {
    global folder header netlist vdd vreg fine_coarse
    set text "kapwake model tuning curve
.include \"$header\"
.include \"$netlist\"
vdd vdd 0 {vdd}
xbias vdd 0 vref ib_ldo ib_dac bias
xldo vdd 0 vref ib_ldo vreg ldo
vcoarse coarse 0 0
vfine fine 0 256
[code_sources $vdd]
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
dc vcoarse 0 127 1
let current = i(vidac)
wrdata [file join $folder coarse.txt] current
alter vcoarse dc = $fine_coarse
dc vfine 0 480 32
let current = i(vidac)
wrdata [file join $folder fine.txt] current
alter vfine dc = 511
op
let fine_end = i(vidac)
print fine_end
alter vfine dc = 256
"
    # Each run stops after eight edges at 3 MHz per uA of DAC current, below
    # the ring's gain at every code and corner (5 to 14 MHz per uA on the
    # extracted ring), and at 80 ns at the latest. A slow or misordered code still gives its span,
    # because the stop follows the current measured at that code.
    foreach code $marks {
        append text "alter vcoarse dc = $code
op
let mark_current_$code = i(vidac)
print mark_current_$code
let stop = 2e-9 + 8.5 / (3e12 * abs(mark_current_$code) + 1e6)
if stop > 80e-9
let stop = 80e-9
end
tran 4p \$&stop 0 20p
meas tran span_$code trig v(out) val=[expr {$vreg / 2}] rise=3 targ v(out) val=[expr {$vreg / 2}] rise=8
print span_$code
"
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
    set coarse_codes [lmap code [burst::column $coarse_table v-sweep] {expr {round($code)}}]
    set fine_codes [concat [lmap code [burst::column $fine_table v-sweep] {expr {round($code)}}] 511]
    set coarse [burst::column $coarse_table current]
    set fine [concat [burst::column $fine_table current] [top::value $output fine_end]]
    if {[llength $coarse] != 128 || [llength $fine] != 17} {
        error "tuning sweeps gave [llength $coarse] coarse and [llength $fine] fine points"
    }
    # frequency against current, in order of current whatever the codes' order
    set pairs {}
    foreach code $marks {
        lappend pairs [list [top::value $output mark_current_$code] [expr {5.0 / [top::value $output span_$code]}]]
    }
    set currents {}
    set rates {}
    foreach pair [lsort -real -index 0 $pairs] {
        lappend currents [lindex $pair 0]
        lappend rates [lindex $pair 1]
    }
    return [dict create coarse_codes $coarse_codes coarse_current_a $coarse \
        fine_codes $fine_codes fine_current_a $fine \
        fine_coarse $fine_coarse ring_current_a $currents ring_hz $rates]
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

# Open-loop bursts of the whole analog top at fixed codes, driven as the
# logic drives it: PRESET, ARM and the code bits change 0.3 ns after REF
# falling edges through 300 ohm, REF comes through 100 ohm with 100 ps edges.
# Each burst is {t n coarse fine}: t is the REF rising edge that opens its
# preset cycle and n the REF periods since the one before. The hold
# capacitors start at hold, their preset voltages for the first codes.
proc burst_deck {bursts last hold} {
    global header netlist vdd root folder ref_period
    set delay 0.3e-9
    set edge 100e-12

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
vref refd 0 pulse(0 $vdd 0 100p 100p [expr {$ref_period / 2 - 100e-12}] $ref_period)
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
wrdata [file join $folder bursts.txt] ref ring fclk replica win count early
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
    return [expr {($fcw - 4) / ([lindex $edges $fcw] - [lindex $edges 4])}]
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
        } elseif {$key eq "jitter"} {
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

# Block measurements at this corner, written as the model's parameter file
proc measure_params {fcw {short 0}} {
    global folder corner ref_period argv
    set params [dict create corner $corner \
        generated_by "tclsh benches/model.tcl [lindex $argv 0] (signoff sim signoff/kapwake.toml [lindex $argv 0] --corner $corner)" \
        ref_hz [expr {1.0 / $ref_period}]]
    # The compare bench runs near lock only, so three transients serve it.
    set params [dict merge $params [tuning [expr {$short ? {32 64 96} : {0 32 64 96 127}}]]]

    # placeholders that the bursts below replace, so the lock codes can be found
    set path [file join $folder params.json]
    set params [dict merge $params [dict create burst_scale 1 share_n2 1 share_n3 1 droop_per_s 0 \
        edge0_delay_s 0 count_close_s 0 startup_deviation {} lock_offset_s 0 \
        jitter [dict create period_s 0 burst_frequency 0 edge0_s 0]]]
    write_params $path $params
    lassign [python_model codes $path $fcw] coarse fine
    puts "note: lock codes at FCW = $fcw from the tuning curve: coarse $coarse, fine $fine"

    # Seven bursts: a first one, the same codes at N = 4, N = 16 and N = 4
    # again for the droop, a step of 64 fine codes at N = 2, and the step
    # back at N = 4. The regulator and bias drift by 0.1 to 0.25 % over the
    # first microsecond after the operating point, as much as the droop, so
    # the N = 16 burst is judged against the two N = 4 bursts around it,
    # interpolated to its time. The short set for the compare bench has
    # three bursts at N = 4. The flop is armed on edge 20, so that its clock
    # comes in every burst whatever the frequency; the offset does not
    # depend on which edge clocks it.
    set armed 20
    set low [expr {max(0, $fine - 32)}]
    set high [expr {min(511, $fine + 32)}]
    set t0 [expr {3 * $ref_period}]
    if {$short} {
        set plan [list \
            [list $t0 4 $coarse $low] \
            [list [expr {$t0 + 4 * $ref_period}] 4 $coarse $high] \
            [list [expr {$t0 + 8 * $ref_period}] 4 $coarse $high]]
    } else {
        set plan [list \
            [list $t0 2 $coarse $low] \
            [list [expr {$t0 + 4 * $ref_period}] 4 $coarse $low] \
            [list [expr {$t0 + 20 * $ref_period}] 16 $coarse $low] \
            [list [expr {$t0 + 24 * $ref_period}] 4 $coarse $low] \
            [list [expr {$t0 + 26 * $ref_period}] 2 $coarse $high] \
            [list [expr {$t0 + 28 * $ref_period}] 2 $coarse $high] \
            [list [expr {$t0 + 32 * $ref_period}] 4 $coarse $low]]
    }
    top::ngspice $folder bursts [burst_deck $plan [expr {$armed - 1}] [preset_point $coarse $low]]
    set found [burst_edges [burst::read_table [file join $folder bursts.txt]] $plan $armed]
    set f [lmap burst $found {settled_frequency $burst $armed}]
    foreach burst $found item $plan value $f {
        puts [format "note: open-loop burst at %.0f ns, N = %d, coarse %d, fine %d: %.4f MHz, count %d, edge 0 after %.1f ps" \
            [expr {[lindex $item 0] * 1e9}] [lindex $item 1] [lindex $item 2] [lindex $item 3] [expr {$value / 1e6}] \
            [dict get $burst count] [expr {([lindex [dict get $burst edges] 0] - [dict get $burst start]) * 1e12}]]
    }

    if {$short} {
        # the share at N = 2 and the droop are not measured; the model at N = 4 barely uses them
        lassign $f f1 f2 f3
        set droop_per_s 0.0
        set share_n3 [step_share $f1 $f2 $f3]
        set share_n2 $share_n3
        set settled_low $f1
        puts "note: short measurements at N = 4: no droop, share at N = 2 set to the one at N = 4"
    } else {
        # PRESET is low for N - 3 REF periods before a burst, so N = 4 and
        # N = 16 at the same codes differ by 12 periods of droop. Both shares
        # are taken net of droop.
        lassign $f f1 f2 f3 f4 f5 f6 f7
        set reference [expr {$f2 + ($f4 - $f2) * 16 / 20.0}]
        set droop_per_s [droop $reference $f3 [expr {12 * $ref_period}]]
        set d4 [expr {1 + $droop_per_s * $ref_period}]
        set settled_low [expr {$f4 / $d4}]
        set share_n2 [step_share $settled_low $f5 $f6]
        set share_n3 [step_share $f6 [expr {$f7 / $d4}] $settled_low]
    }

    # the whole top against the tuning curve at the low codes
    set curve [python_model frequency $path $coarse $low]
    set burst_scale [expr {$settled_low / $curve}]

    set aperture [aperture {*}[preset_point $coarse $fine]]
    puts [format "note: flop aperture %.1f ps after its clock buffer" [expr {$aperture * 1e12}]]
    set offsets [lmap burst $found {lock_offset $burst $armed $aperture}]
    set delays [lmap burst $found {expr {[lindex [dict get $burst edges] 0] - [dict get $burst start]}}]
    set closes [lmap burst $found {expr {[dict get $burst close] - [lindex [dict get $burst edges] 0] - $ref_period}}]
    set deviations [lmap burst $found {startup_deviation $burst $armed 6}]
    set startup {}
    for {set k 0} {$k < 6} {incr k} {
        lappend startup [burst::mean [lmap row $deviations {lindex $row $k}]]
    }
    set params [dict merge $params [dict create burst_scale $burst_scale share_n2 $share_n2 share_n3 $share_n3 \
        droop_per_s $droop_per_s edge0_delay_s [burst::mean $delays] count_close_s [burst::mean $closes] \
        startup_deviation $startup \
        lock_offset_s [burst::mean $offsets]]]
    write_params $path $params
    lassign [python_model codes $path $fcw] coarse fine
    return [dict merge $params [dict create lock_coarse $coarse lock_fine $fine]]
}

# Jitter estimate at the lock codes: the ring's own noise accumulates period
# by period, the start edge moves edge 0, and the rest (DAC, bias, mirrors,
# regulator) is frozen over a burst and moves its frequency. The output
# buffer adds to the figure but not to the flop's decision.
proc jitter_params {coarse fine fcw} {
    global root python ref_period
    if {![file readable $::jitter_script]} {
        error "no [file tail $::jitter_script]: the jitter estimate can't run"
    }
    source $::jitter_script
    set path [jitter::measure $coarse $fine $fcw]
    set status [catch {exec $python [file join $root model jitter.py] $path 2>@1} output]
    if {$status} {
        error "model/jitter.py failed: $output"
    }
    lassign [jitter_split $output $fcw] total fields
    return [list $total $fields $::jitter::analysis_seconds $output]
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
    set fcw 24
    set failed ""
    set params [measure_params $fcw]
    if {[catch {jitter_params [dict get $params lock_coarse] [dict get $params lock_fine] $fcw} jitter]} {
        set failed $jitter
        set jitter [list "" [dict create period_s 0 burst_frequency 0 edge0_s 0] 0.0 ""]
    }
    lassign $jitter jitter_ps jitter_fields jitter_seconds jitter_output
    dict set params jitter $jitter_fields
    set path [file join $folder params.json]
    write_params $path $params
    puts "note: parameters in $path"
    foreach key {burst_scale share_n2 share_n3 droop_per_s edge0_delay_s count_close_s lock_offset_s} {
        puts [format "note: %s %.6g" $key [dict get $params $key]]
    }
    puts [format "lock_offset_ps = %.2f" [expr {[dict get $params lock_offset_s] * 1e12}]]
    puts [format "share_n2_pct = %.2f" [expr {100 * [dict get $params share_n2]}]]
    puts [format "share_n3_pct = %.2f" [expr {100 * [dict get $params share_n3]}]]
    foreach line [split $jitter_output \n] {
        if {[regexp {^jitter_\w+_ps\s*=} $line]} {
            puts "note: $line"
        }
    }

    puts [python_model run $path]
    if {$failed ne ""} {
        puts stderr "jitter estimate: $failed"
    }
    # the jitter runs count in top::analysis_seconds too
    if {[info exists ::jitter::analysis_seconds]} {
        set jitter_seconds $::jitter::analysis_seconds
    }
    puts [format "note: analysis time %.2f CPU-minutes for the block measurements, %.2f for the jitter estimate" \
        [expr {($top::analysis_seconds - $jitter_seconds) / 60}] [expr {$jitter_seconds / 60}]]
    if {$failed ne ""} {
        exit 1
    }
    if {$jitter_ps ne ""} {
        puts "note: model.jitter_ps is an estimate from the impulse sensitivity function and .noise"
        puts "jitter_ps = $jitter_ps"
    }
}

# Worst burst's difference between model and transistors, in % of 25 MHz
proc step_error {transistor model} {
    global ref_period
    if {[llength $transistor] != [llength $model] || [llength $model] == 0} {
        error "[llength $transistor] transistor bursts against [llength $model] model bursts"
    }
    set worst 0.0
    foreach a $transistor b $model {
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            error "burst frequency '$a' or '$b' is no number"
        }
        set worst [expr {max($worst, abs($a - $b) * $ref_period * 100)}]
    }
    return $worst
}

# Writes of the compare run: locked at FCW = 23 from the model's lock codes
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

# The compare bench: short block measurements, then the whole transistor loop
# through an FCW step from 23 to 24, burst by burst against the model
proc compare_bench {} {
    global folder header netlist vdd root ref_period vreg
    set n 4
    set params [measure_params 24 1]
    dict set params jitter [dict create period_s 0 burst_frequency 0 edge0_s 0]
    set path [file join $folder params.json]
    write_params $path $params
    lassign [python_model codes $path 23] coarse fine
    puts "note: model lock codes at FCW = 23: coarse $coarse, fine $fine"

    # The transistor run keeps one burst at 23, the step burst and two more.
    # The model settles later than that, but the largest differences come in
    # the first bursts after the step, and each further burst costs about a
    # CPU-minute.
    set before 1
    set after 2
    set model_run [python_model step $path $coarse $fine --before 0 --after 12]
    set model_f [split [string trim $model_run] \n]
    set settled 0
    for {set k 0} {$k < [llength $model_f]} {incr k} {
        if {abs([lindex $model_f $k] / (24 / $ref_period) - 1) > 0.0025} {
            set settled [expr {$k + 1}]
        }
    }
    puts "note: model settles within 0.25 % after burst $settled; the transistor run keeps $after bursts after the step"

    set logic [file join $root build rtl kapwake_logic.vvp]
    file delete [file join $folder logic.vvp]
    file link -symbolic [file join $folder logic.vvp] $logic
    lassign [compare_writes $coarse $fine $n 0] writes enabled
    set stop [expr {$enabled + ($before + $after) * $n * $ref_period + 3 * $ref_period}]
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

    # Align on the first burst at FCW = 24 (24 output cycles). The bursts
    # are taken from the last setup write on. The first of them opens on the
    # manual codes, but manual mode is left before its capture, as in the
    # model, and the step to 24 is written during it.
    set first ""
    for {set k 0} {$k < [llength $found]} {incr k} {
        if {[dict get [lindex $found $k] cycles] == 24} {
            set first $k
            break
        }
    }
    if {$first eq "" || $first < 1} {
        error "no burst at FCW = 23 followed by one at 24 in the transistor run"
    }
    set model_run [python_model step $path $coarse $fine --before [expr {$first - 1}] --after [expr {[llength $found] - $first + 1}]]
    set model_f [split [string trim $model_run] \n]
    set transistor_f [lmap burst $found {dict get $burst frequency}]
    foreach burst $found model $model_f {
        puts [format "note: burst at %.0f ns, %d cycles, coarse %d fine %d: transistors %.3f MHz, model %.3f MHz" \
            [expr {[dict get $burst start] * 1e9}] [dict get $burst cycles] [dict get $burst coarse] [dict get $burst fine] \
            [expr {[dict get $burst frequency] / 1e6}] [expr {$model / 1e6}]]
    }
    set worst [step_error $transistor_f $model_f]
    puts [format "analysis_minutes = %.2f" [expr {$top::analysis_seconds / 60}]]
    puts [format "step_error_pct = %.3f" $worst]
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
