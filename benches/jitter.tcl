# Random jitter of the last burst edge: ring sensitivity and device noise
#
# jitter::measure coarse fine ?fcw?
#   Runs the jitter decks in $SIGNOFF_DIR on $SIGNOFF_HEADER and
#   $SIGNOFF_NETLIST (cells ldo, bias, dac, ring, phasegen, outbuf) at the
#   DAC codes coarse and fine, which must put the ring near fcw x 25 MHz
#   (fcw defaults to 24). Writes $SIGNOFF_DIR/jitter.json and returns its
#   path. model/jitter.py turns that file into the estimate:
#       python model/jitter.py $SIGNOFF_DIR/jitter.json
#   prints jitter_ps (model.jitter_ps) and one jitter_<source>_ps line for
#   each source. Any ngspice error, failed measure or unreadable output is
#   a Tcl error. jitter::analysis_seconds adds up ngspice's analysis time.

source [file join [file dirname [info script]] burst.tcl]
if {![namespace exists ::top]} {
    source [file join [file dirname [info script]] top.tcl]
}
package require json::write

namespace eval jitter {
    variable analysis_seconds 0.0
    variable vreg 1.5
    variable ref_period 40e-9

    # charge kicks on ya2
    variable kicks 24
    variable kick_charge 0.2e-15
    variable kick_width 20e-12
    variable kick_spacing 2
    variable settle 0.75
    variable tran_options "reltol=1e-3"
    variable max_step 10e-12

    # A steady current into ya2 changes the period by its mean ISF, so a
    # pair of runs with +-1 uA checks the kicks. Off by more than this
    # share, the bench stops.
    variable check_current 1e-6
    variable check_tolerance 0.25

    # held points along a cycle for the ring's device noise
    variable phases 12

    # the ring's stage outputs
    variable stage_nodes {ya1 ya2 ya3 ya4 yb1 yb2 yb3 yb4}

    # Ring devices that bias the stages rather than switch them: the diodes,
    # their mirror and the preset switches, all on these nets. Their noise
    # reaches the ring through vn and vp and is counted with the bias. The
    # devices are found by net because an extracted ring numbers its devices.
    variable bias_nets {iin pd nd1 nd2 nd3 nm1 nm2 nm3}
    variable bias_devices ""
}

# Running ngspice

proc jitter::ngspice {name text} {
    variable analysis_seconds
    set before $top::analysis_seconds
    set output [top::ngspice $::env(SIGNOFF_DIR) $name $text]
    set analysis_seconds [expr {$analysis_seconds + $top::analysis_seconds - $before}]
    return $output
}

proc jitter::value {output name} {
    return [top::value $output $name]
}

proc jitter::bits {prefix value width level} {
    set lines {}
    for {set k 0} {$k < $width} {incr k} {
        lappend lines "v$prefix$k ${prefix}s$k 0 [expr {($value >> $k) & 1 ? $level : 0}]"
        lappend lines "r$prefix$k ${prefix}s$k $prefix$k 1k"
    }
    return [join $lines \n]
}

# The ring on its own DAC, bias and LDO, preset on as in a burst, loaded on
# out by the counter's input. run and runb come from 1 kohm sources; with
# start = "" they stay in the run state, for the held decks.
proc jitter::ring_circuit {title coarse fine start} {
    variable vreg
    set vdd $::env(SIGNOFF_VDD)
    if {$start eq ""} {
        set run "vrun rund 0 $vreg\nvrunb runbd 0 0"
    } else {
        set run "vrun rund 0 pwl(0 0 $start 0 [expr {$start + 100e-12}] $vreg)
vrunb runbd 0 pwl(0 $vreg $start $vreg [expr {$start + 100e-12}] 0)"
    }
    return "$title
.include \"$::env(SIGNOFF_HEADER)\"
.include \"$::env(SIGNOFF_NETLIST)\"
vdd vdd 0 {vdd}
xbias vdd 0 vref ib_ldo ib_dac bias
xldo vdd 0 vref ib_ldo vreg ldo
xdac vreg 0 ib_dac presets c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 idac dac
xring vreg 0 idac pre preb run runb vn vp out p1 p2 p3 outb p5 p6 p7 0 vreg repy ring
xloadn loady out 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15
xloadp loady out vreg vreg sky130_fd_pr__pfet_01v8 w=4.2 l=0.15
cloadw out 0 3f
vpreset presetd 0 $vdd
rpreset presetd presets 1k
vpre pred 0 $vreg
rpre pred pre 1k
vpreb prebd 0 0
rpreb prebd preb 1k
$run
rrun rund run 1k
rrunb runbd runb 1k
[bits c $coarse 7 $vdd]
[bits f $fine 9 $vdd]
"
}

# Ring transients

# Edge times of every stage output, both directions, from a wrdata table.
# Returns a dict: node -> {rise list fall list}.
proc jitter::stage_edges {table level} {
    variable stage_nodes
    set times [burst::column $table time]
    set edges [dict create]
    foreach node $stage_nodes {
        set values [burst::column $table $node]
        dict set edges $node rise [burst::crossings $times $values $level rise]
        dict set edges $node fall [burst::crossings $times $values $level fall]
    }
    return $edges
}

# The value of a column at time t, linear between samples.
proc jitter::sample {times values t} {
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    if {$t < $t0 || $t > [lindex $times end]} {
        error "time $t lies outside the table"
    }
    foreach t1 $times v1 $values {
        if {$t1 >= $t} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
}

# Shift of later edges caused by each kick, from the edges of a kicked run
# against those of a kick-free run.
#   reference, kicked  lists of edge lists, one list a node and direction,
#                      matched by index
#   kick_times         centre of each kick, ascending
#   settle             time after a kick before its edges are read
# The shift after kick k is the mean delay of the edges between kick k plus
# settle and kick k + 1, less that after kick k - 1, so a kick's own shift
# is taken apart from the ones before it. Positive means later edges.
proc jitter::kick_shifts {reference kicked kick_times settle} {
    if {[llength $reference] != [llength $kicked] || [llength $reference] == 0} {
        error "kicked and reference runs have different edge lists"
    }
    if {[llength $kick_times] == 0} {
        error "no kicks"
    }
    foreach a [lrange $kick_times 0 end-1] b [lrange $kick_times 1 end] {
        if {$b <= $a + $settle} {
            error "kicks at $a and $b are closer than the settling time"
        }
    }
    set bounds [concat [list -Inf] $kick_times]
    set ends [concat $kick_times [list Inf]]
    set sums [lrepeat [llength $bounds] 0.0]
    set counts [lrepeat [llength $bounds] 0]
    foreach plain $reference shifted $kicked {
        if {[llength $plain] != [llength $shifted]} {
            error "kicked run has [llength $shifted] edges where the reference has [llength $plain]"
        }
        foreach t $plain u $shifted {
            if {![string is double -strict $t] || ![string is double -strict $u]} {
                error "edge time '$t' or '$u' is no number"
            }
            for {set k 0} {$k < [llength $bounds]} {incr k} {
                set from [lindex $bounds $k]
                if {$k > 0} {
                    set from [expr {$from + $settle}]
                }
                if {$t >= $from && $t < [lindex $ends $k]} {
                    lset sums $k [expr {[lindex $sums $k] + $u - $t}]
                    lset counts $k [expr {[lindex $counts $k] + 1}]
                    break
                }
            }
        }
    }
    set delays {}
    foreach sum $sums count $counts bound $bounds {
        if {$count == 0} {
            error "no edges to read after the kick at $bound"
        }
        lappend delays [expr {$sum / $count}]
    }
    set shifts {}
    foreach before [lrange $delays 0 end-1] after [lrange $delays 1 end] {
        lappend shifts [expr {$after - $before}]
    }
    return $shifts
}

# One free-running ring transient; writes name.txt with the stage outputs
# and returns its table. kick is the PWL list of a current into ya2.
proc jitter::ring_run {name coarse fine stop kick {tran_options ""} {max_step ""}} {
    variable stage_nodes
    if {$tran_options eq ""} {
        set tran_options $jitter::tran_options
    }
    if {$max_step eq ""} {
        set max_step $jitter::max_step
    }
    set text [ring_circuit "kapwake ring sensitivity, $name" $coarse $fine 2e-9]
    append text "ikick 0 xring.ya2 pwl($kick)\n"
    set aliases [join [lmap node $stage_nodes {format "let %s = v(xring.%s)" $node $node}] \n]
    # A 10 ps ceiling keeps the edges of the two kicked runs within about
    # 10 fs of each other where no kick acts, against shifts of up to 2 ps.
    append text ".control
set num_threads=1
option klu $tran_options
tran 1p $stop 0 $max_step
meas tran vreg_mean avg v(vreg) from=5n to=$stop
print vreg_mean
$aliases
set wr_singlescale
set wr_vecnames
option numdgt=14
wrdata [file join $::env(SIGNOFF_DIR) $name.txt] $stage_nodes
rusage everything
.endc
.end"
    set output [ngspice $name $text]
    set table [burst::read_table [file join $::env(SIGNOFF_DIR) $name.txt]]
    dict set table vreg_mean [value $output vreg_mean]
    return $table
}

# Impulse sensitivity of ya2. A kick-free run gives the period, the kick
# times and the stage outputs at the held phases. Two runs then carry the
# same train of kicks, one positive and one negative, each (k + 1/2)/kicks
# of a period after a rise of ya2 and a few periods apart. Half the
# difference of their edge delays is the shift of each kick, and numerical
# drift common to both runs cancels. Returns a dict with the period, the
# kick charge, each kick's phase and shift, the delay from the start to the
# first out edge, the held points and the steady-current check.
proc jitter::ring_isf {coarse fine fcw} {
    variable ref_period
    variable kicks
    variable kick_charge
    variable kick_width
    variable kick_spacing
    variable settle
    variable phases
    variable stage_nodes
    set start 2e-9
    set lead 8

    # The period drifts by about 1 % over the first 70 cycles as vreg and
    # the hold capacitors settle, so the kicks follow the kick-free run's
    # own rises of ya2.
    set planned [expr {$ref_period / $fcw}]
    set last [expr {$lead + $kick_spacing * $kicks + 3}]
    set reference [ring_run isf_reference $coarse $fine [expr {$start + $last * $planned * 1.1}] "0 0" \
        $jitter::tran_options 20e-12]
    set level [expr {[dict get $reference vreg_mean] / 2}]
    set plain [stage_edges $reference $level]
    set rises [dict get $plain ya2 rise]
    if {[llength $rises] <= $lead + $kick_spacing * $kicks + 2} {
        error "the ring made [llength $rises] cycles, too few for the kicks"
    }
    set first_rise [lindex $rises $lead]
    set period [expr {[lindex $rises [expr {$lead + 1}]] - $first_rise}]

    # stage outputs through one cycle, for the held noise decks
    set times [burst::column $reference time]
    set held {}
    set held_phases {}
    for {set j 0} {$j < $phases} {incr j} {
        set t [expr {$first_rise + double($j) / $phases * $period}]
        set point [dict create]
        foreach node $stage_nodes {
            dict set point $node [sample $times [burst::column $reference $node] $t]
        }
        lappend held $point
        lappend held_phases [expr {double($j) / $phases}]
    }
    # out is yb1 through an inverting buffer, so edge 0 follows the first fall of yb1
    set start_delay [expr {[lindex [dict get $plain yb1 fall] 0] - $start}]

    # the kick trains
    set kick_times {}
    for {set k 0} {$k < $kicks} {incr k} {
        set index [expr {$lead + $kick_spacing * $k}]
        set rise [lindex $rises $index]
        set cycle [expr {[lindex $rises [expr {$index + 1}]] - $rise}]
        lappend kick_times [expr {$rise + ($k + 0.5) / $kicks * $cycle}]
    }
    set stop [expr {[lindex $kick_times end] + 3 * $period}]
    set current [expr {$kick_charge / $kick_width}]
    set runs [dict create]
    foreach sign {1 -1} name {isf_positive isf_negative} {
        set table [ring_run $name $coarse $fine $stop [kick_pwl $kick_times [expr {$sign * $current}] $kick_width]]
        dict set runs $sign edges [stage_edges $table $level]
    }

    # The last edge of a run may fall on either side of the stop, so both
    # runs keep as many edges as the negative run has a period before it.
    set positive {}
    set negative {}
    set end [expr {$stop - $period}]
    foreach node $stage_nodes {
        foreach direction {rise fall} {
            set kept [burst::between [dict get $runs -1 edges $node $direction] 0 $end]
            lappend negative $kept
            lappend positive [lrange [dict get $runs 1 edges $node $direction] 0 [llength $kept]-1]
        }
    }
    set differences [kick_shifts $negative $positive $kick_times [expr {$settle * $period}]]
    set shifts [lmap d $differences {expr {$d / 2}}]

    # the phase of each kick against the mean rise of ya2 before it in both runs
    set kick_phases {}
    set rises_positive [dict get $runs 1 edges ya2 rise]
    set rises_negative [dict get $runs -1 edges ya2 rise]
    foreach t $kick_times {
        set before {}
        foreach up $rises_positive down $rises_negative {
            if {$up ne "" && $down ne "" && ($up + $down) / 2 <= $t} {
                set before [list [expr {($up + $down) / 2}]]
            }
        }
        if {$before eq ""} {
            error "no rise of ya2 before the kick at $t"
        }
        lappend kick_phases [expr {($t - $before) / $period}]
    }

    set check [isf_check $coarse $fine $fcw $shifts $kick_charge]
    return [dict create period $period level $level charge $kick_charge \
        kick_phases $kick_phases shifts $shifts start_delay $start_delay \
        held $held held_phases $held_phases check $check]
}

# The period's change per ampere of steady current into ya2, measured and as
# the mean of the kicks' shifts per charge predicts. Returns both.
proc jitter::isf_check {coarse fine fcw shifts charge} {
    variable ref_period
    variable check_current
    variable check_tolerance
    set planned [expr {$ref_period / $fcw}]
    set text [ring_circuit "kapwake ISF check" $coarse $fine 2e-9]
    append text "icheck 0 xring.ya2 dc 0
.control
set num_threads=1
option klu
"
    foreach amount [list $check_current -$check_current] index {1 2} {
        append text "alter icheck dc=$amount
tran 20p [expr {2e-9 + 20 * $planned}]
meas tran span$index trig v(out) val=[expr {$jitter::vreg / 2}] rise=6 targ v(out) val=[expr {$jitter::vreg / 2}] rise=18
print span$index
"
    }
    append text "rusage everything\n.endc\n.end"
    set output [ngspice isf_check $text]
    set base [expr {([value $output span1] + [value $output span2]) / 2}]
    set measured [expr {([value $output span1] - [value $output span2]) / $base / (2 * $check_current)}]
    set sum 0.0
    foreach shift $shifts {
        set sum [expr {$sum + $shift}]
    }
    set predicted [expr {$sum / [llength $shifts] / $charge}]
    if {abs($measured - $predicted) > $check_tolerance * abs($measured)} {
        error [format "the kicks give a mean ISF of %.4g s/C where a steady current gives %.4g s/C" \
            $predicted $measured]
    }
    return [list $measured $predicted]
}

# PWL points of a train of trapezoidal current kicks, each of charge
# current x width, centred on the given times.
proc jitter::kick_pwl {kick_times current width} {
    set ramp [expr {$width / 2}]
    set points {0 0}
    foreach t $kick_times {
        lappend points [expr {$t - 1.5 * $ramp}] 0 [expr {$t - 0.5 * $ramp}] $current \
            [expr {$t + 0.5 * $ramp}] $current [expr {$t + 1.5 * $ramp}] 0
    }
    return [join [lmap p $points {format %.9g $p}] " "]
}

# Bias sensitivity

# Solve a x = b for a square system by Gaussian elimination with pivoting.
proc jitter::solve {a b} {
    set n [llength $b]
    for {set i 0} {$i < $n} {incr i} {
        lset a $i [concat [lindex $a $i] [lindex $b $i]]
    }
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $a $row $col]) > abs([lindex $a $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $a $pivot $col]) < 1e-30} {
            error "the sensitivity runs do not tell the bias voltages apart"
        }
        set swap [lindex $a $col]
        lset a $col [lindex $a $pivot]
        lset a $pivot $swap
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $col} {
                continue
            }
            set factor [expr {[lindex $a $row $col] / [lindex $a $col $col]}]
            for {set k $col} {$k <= $n} {incr k} {
                lset a $row $k [expr {[lindex $a $row $k] - $factor * [lindex $a $col $k]}]
            }
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} {
        lappend x [expr {[lindex $a $i $n] / [lindex $a $i $i]}]
    }
    return $x
}

# Fractional frequency change per volt of vn, of vreg - vp (the source
# devices' gate drive) and of vreg, each with the other two held. Three
# small currents, one at a time, into vn, out of vp and into the LDO's
# feedback node move all three a little; the frequency and mean bias of
# each run against the unperturbed one give three equations. Returns
# {kn kp kv} in 1/V.
proc jitter::bias_sensitivity {coarse fine fcw} {
    variable ref_period
    set planned [expr {$ref_period / $fcw}]
    set from [expr {2e-9 + 6 * $planned}]
    set to [expr {2e-9 + 18 * $planned}]
    set stop [expr {2e-9 + 20 * $planned}]
    set text [ring_circuit "kapwake bias sensitivity" $coarse $fine 2e-9]
    append text "ipn 0 vn dc 0
ipp vp 0 dc 0
ifb 0 xldo.fb dc 0
.control
set num_threads=1
option klu
"
    set perturbations {{} {ipn 0.3u} {ipp 0.5u} {ifb 0.2u}}
    foreach perturbation $perturbations index {0 1 2 3} {
        if {$perturbation ne ""} {
            lassign $perturbation source amount
            append text "alter $source dc=$amount\n"
        }
        append text "tran 20p $stop
meas tran span$index trig v(out) val=[expr {$jitter::vreg / 2}] rise=6 targ v(out) val=[expr {$jitter::vreg / 2}] rise=18
meas tran vn$index avg v(vn) from=$from to=$to
meas tran vp$index avg v(vp) from=$from to=$to
meas tran vreg$index avg v(vreg) from=$from to=$to
print span$index vn$index vp$index vreg$index
"
        if {$perturbation ne ""} {
            append text "alter $source dc=0\n"
        }
    }
    append text "rusage everything\n.endc\n.end"
    set output [ngspice bias_sensitivity $text]

    set base_span [value $output span0]
    set base_vn [value $output vn0]
    set base_drive [expr {[value $output vreg0] - [value $output vp0]}]
    set base_vreg [value $output vreg0]
    set rows {}
    set changes {}
    foreach index {1 2 3} {
        set vreg [value $output vreg$index]
        lappend rows [list [expr {[value $output vn$index] - $base_vn}] \
            [expr {$vreg - [value $output vp$index] - $base_drive}] [expr {$vreg - $base_vreg}]]
        lappend changes [expr {$base_span / [value $output span$index] - 1}]
    }
    return [solve $rows $changes]
}

# Device noise

# Read an ngspice ascii raw file. Returns a dict: vector name -> values.
proc jitter::read_raw {path} {
    if {![file readable $path]} {
        error "no raw file at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values_at [string first "\nValues:\n" $text]
    if {$values_at < 0} {
        error "raw file $path has no values"
    }
    set header [split [string range $text 0 $values_at] \n]
    set count ""
    set points ""
    set names {}
    set inside 0
    foreach line $header {
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {
            continue
        }
        if {[string match "Variables:*" $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp {^\s+(\d+)\s+(\S+)} $line -> index name]} {
            if {$index != [llength $names]} {
                error "raw file $path lists variable $index out of order"
            }
            lappend names $name
        }
    }
    if {$count eq "" || $points eq "" || [llength $names] != $count || $count == 0} {
        error "raw file $path has a garbled header"
    }
    set numbers [regexp -inline -all {\S+} [string range $text [expr {$values_at + 9}] end]]
    if {[llength $numbers] != $points * ($count + 1)} {
        error "raw file $path holds [llength $numbers] numbers, not [expr {$points * ($count + 1)}]"
    }
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set position 0
    for {set p 0} {$p < $points} {incr p} {
        if {[lindex $numbers $position] != $p} {
            error "raw file $path: point $p is out of order"
        }
        incr position
        foreach name $names {
            set number [lindex $numbers $position]
            if {![string is double -strict $number]} {
                error "raw file $path: '$number' is no number"
            }
            dict lappend data $name $number
            incr position
        }
    }
    return $data
}

# The block and device of a noise vector, or "" for a vector that is no
# device's total (a part such as .1overf, or a spectrum).
#   onoise.m.xring.xsn2.msky130_fd_pr__nfet_01v8  -> {xring xsn2}
#   onoise_r.xdac.xrcout.x0.rbody                 -> {xdac xrcout}
#   onoise_rrun                                   -> {top rrun}
proc jitter::noise_device {name} {
    if {[regexp {^onoise\.m\.((?:[^.]+\.)*?)([^.]+)\.msky130_fd_pr__[a-z0-9_]+$} $name -> path device]} {
        set block [lindex [split [string trimright $path .] .] 0]
        return [list [expr {$block eq "" ? "top" : $block}] $device]
    }
    if {[regexp {^onoise_r\.((?:[^.]+\.)*?)([^.]+)\.x0\.(rbody|rhead)$} $name -> path device]} {
        set block [lindex [split [string trimright $path .] .] 0]
        return [list [expr {$block eq "" ? "top" : $block}] $device]
    }
    if {[regexp {^onoise_(r[^._]+)$} $name -> device]} {
        return [list top $device]
    }
    return ""
}

# Sum the squared densities of a raw file's device totals and of their
# flicker parts by group. group_of is a command that takes {block device}
# and returns a group name, or "" to leave the device out.
# Returns a dict: frequency -> list, and group -> {total list flicker list}
# in units squared per hertz.
proc jitter::noise_groups {data group_of} {
    if {![dict exists $data frequency]} {
        error "noise data has no frequency"
    }
    set frequencies [dict get $data frequency]
    set zero [lrepeat [llength $frequencies] 0.0]
    set groups [dict create]
    set found 0
    dict for {name values} $data {
        set device [noise_device $name]
        if {$device eq ""} {
            continue
        }
        set group [{*}$group_of $device]
        if {$group eq ""} {
            continue
        }
        incr found
        if {![dict exists $groups $group]} {
            dict set groups $group [dict create total $zero flicker $zero]
        }
        set flicker_name [expr {[string match onoise.m.* $name] ? "$name.1overf" : "${name}_1overf"}]
        set flicker [expr {[dict exists $data $flicker_name] ? [dict get $data $flicker_name] : $zero}]
        set total [dict get $groups $group total]
        set slow [dict get $groups $group flicker]
        set total [lmap sum $total v $values {expr {$sum + $v * $v}}]
        set slow [lmap sum $slow v $flicker {expr {$sum + $v * $v}}]
        dict set groups $group total $total
        dict set groups $group flicker $slow
    }
    if {$found == 0} {
        error "noise data names no device"
    }
    return [dict create frequency $frequencies groups $groups]
}

# Devices of a subcircuit that touch any of the given nets, lower case,
# from the device lines of a netlist's text.
proc jitter::devices_on {text subckt nets} {
    set inside 0
    set found {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -inline -all {\S+} [lindex [split $line {;$}] 0]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $subckt}]
            continue
        }
        if {!$inside || ![string match x* $first]} {
            continue
        }
        foreach word [lrange $words 1 end] {
            if {[string match sky130_fd_pr__* $word] || [string match *=* $word]} {
                break
            }
            if {$word in $nets} {
                lappend found $first
                break
            }
        }
    }
    if {[llength $found] == 0} {
        error "the netlist has no device of $subckt on [join $nets {, }]"
    }
    return $found
}

proc jitter::ring_group {device} {
    variable bias_devices
    variable bias_nets
    if {$bias_devices eq ""} {
        set handle [open $::env(SIGNOFF_NETLIST) r]
        set text [read $handle]
        close $handle
        set bias_devices [devices_on $text ring $bias_nets]
    }
    lassign $device block name
    if {$block eq "xring" && [string tolower $name] ni $bias_devices} {
        return ring
    }
    return ""
}

proc jitter::source_group {device} {
    lassign $device block name
    switch -- $block {
        xldo {return ldo}
        xring {return [expr {[ring_group $device] eq "ring" ? "ring" : "bias"}]}
        default {return bias}
    }
}

# The count devices with the largest density at the point nearest to
# frequency, as a list of {block.device density} in units squared per hertz.
proc jitter::largest {data frequency count} {
    set nearest 0
    set index 0
    foreach f [dict get $data frequency] {
        if {abs(log($f / $frequency)) < abs(log([lindex [dict get $data frequency] $nearest] / $frequency))} {
            set nearest $index
        }
        incr index
    }
    set found {}
    dict for {name values} $data {
        set device [noise_device $name]
        if {$device ne ""} {
            lappend found [list [join $device .] [expr {[lindex $values $nearest] ** 2}]]
        }
    }
    return [lrange [lsort -real -decreasing -index 1 $found] 0 $count-1]
}

# Mean of f(x) over the points of a spectrum with from <= frequency <= to.
proc jitter::band_mean {frequencies values from to script} {
    set sum 0.0
    set count 0
    foreach f $frequencies v $values {
        if {$f >= $from && $f <= $to} {
            set sum [expr {$sum + [apply [list {f v} [list expr $script]] $f $v]}]
            incr count
        }
    }
    if {$count == 0} {
        error "no spectrum points from $from to $to Hz"
    }
    return [expr {$sum / $count}]
}

# .noise with the ring held at points along its cycle. ya2 is held through
# a meter whose current a 1 ohm transresistance turns into the output, so
# the output density is the short-circuit noise current into ya2 from the
# devices around it. A first run reads the bias noise on a probe that sums
# vn, vreg - vp and vreg with the ring's fractional sensitivities, so the
# probe's density is that of the fractional frequency error.
# Returns a dict:
#   ring_white    one density a held point, A^2/Hz, thermal parts
#   ring_flicker  one coefficient a held point, A^2 (the density is this / f)
#   frequency     of the bias probe's spectrum
#   bias, ldo, ring_bias  fractional frequency density by group, 1/Hz
#   largest       the bias probe's largest devices at 1 MHz
proc jitter::noise_runs {coarse fine held sensitivities} {
    variable stage_nodes
    lassign $sensitivities kn kp kv
    set folder $::env(SIGNOFF_DIR)
    set text [ring_circuit "kapwake device noise at held points" $coarse $fine ""]
    set first [lindex $held 0]
    foreach node $stage_nodes {
        if {$node eq "ya2"} {
            append text "vhold_$node xring.$node meter dc [dict get $first $node]\n"
        } else {
            append text "vhold_$node xring.$node 0 dc [dict get $first $node]\n"
        }
    }
    # KLU breaks .noise, so this deck keeps ngspice's default sparse solver.
    append text "vmeter meter 0 0
hmeter iprobe 0 vmeter 1
bprobe yprobe 0 v = [format %.6g $kn] * v(vn) + [format %.6g $kp] * (v(vreg) - v(vp)) + [format %.6g $kv] * v(vreg)
vin innode 0 dc 0 ac 1
rin innode 0 1k
.control
set num_threads=1
set filetype=ascii
noise v(yprobe) vin dec 4 1e5 1e10 1
setplot noise1
write [file join $folder noise_bias.raw] all
"
    set plot 3
    set index 0
    foreach point $held {
        foreach node $stage_nodes {
            append text "alter vhold_$node dc=[format %.6f [dict get $point $node]]\n"
        }
        append text "noise v(iprobe) vin dec 4 1e5 1e10 1
setplot noise$plot
write [file join $folder noise_ring$index.raw] all
"
        incr plot 2
        incr index
    }
    append text "rusage everything\n.endc\n.end"
    ngspice noise $text

    set result [dict create ring_white {} ring_flicker {}]
    for {set index 0} {$index < [llength $held]} {incr index} {
        set sums [noise_groups [read_raw [file join $folder noise_ring$index.raw]] jitter::ring_group]
        set frequencies [dict get $sums frequency]
        set total [dict get $sums groups ring total]
        set flicker [dict get $sums groups ring flicker]
        set white [lmap t $total s $flicker {expr {$t - $s}}]
        dict lappend result ring_white [band_mean $frequencies $white 1e6 1e9 {$v}]
        dict lappend result ring_flicker [band_mean $frequencies $flicker 1e5 1e7 {$v * $f}]
    }

    set data [read_raw [file join $folder noise_bias.raw]]
    dict set result largest [largest $data 1e6 8]
    set sums [noise_groups $data jitter::source_group]
    dict set result frequency [dict get $sums frequency]
    foreach group {bias ldo ring} key {bias ldo ring_bias} {
        if {![dict exists $sums groups $group]} {
            error "the bias probe saw no $group device"
        }
        dict set result $key [dict get $sums groups $group total]
    }
    return $result
}

# The estimate's inputs

proc jitter::json_numbers {values} {
    if {[llength $values] == 0} {
        error "an empty list"
    }
    foreach v $values {
        if {![string is double -strict $v] || [string match -nocase *n* $v]} {
            error "'$v' is no finite number"
        }
    }
    return "\[[join [lmap v $values {format %.9g $v}] ", "]\]"
}

proc jitter::measure {coarse fine {fcw 24}} {
    variable ref_period
    variable stage_nodes
    foreach {name value} [list coarse $coarse fine $fine fcw $fcw] lowest {0 0 15} highest {127 511 24} {
        if {![string is integer -strict $value] || $value < $lowest || $value > $highest} {
            error "$name is $value, not a whole number from $lowest to $highest"
        }
    }

    set isf [ring_isf $coarse $fine $fcw]
    set sensitivities [bias_sensitivity $coarse $fine $fcw]
    set noise [noise_runs $coarse $fine [dict get $isf held] $sensitivities]
    lassign $sensitivities kn kp kv
    set start [start_path]
    set buffer [output_buffer [dict get $isf period]]

    # The loop follows frequency errors slower than its tracking bandwidth,
    # at most REF/(10 N); N = 16 gives the lowest.
    set tracked [expr {1.0 / $ref_period / (10 * 16)}]

    set ring [json::write object \
        nodes [llength $stage_nodes] \
        kick_charge_c [format %.9g [dict get $isf charge]] \
        kick_phases [json_numbers [dict get $isf kick_phases]] \
        shifts_s [json_numbers [dict get $isf shifts]] \
        held_phases [json_numbers [dict get $isf held_phases]] \
        white_a2_per_hz [json_numbers [dict get $noise ring_white]] \
        flicker_a2 [json_numbers [dict get $noise ring_flicker]] \
        steady_current_s_per_c [format %.9g [lindex [dict get $isf check] 0]] \
        kicks_s_per_c [format %.9g [lindex [dict get $isf check] 1]]]
    set bias [json::write object \
        frequency_hz [json_numbers [dict get $noise frequency]] \
        dac_bias_per_hz [json_numbers [dict get $noise bias]] \
        ldo_per_hz [json_numbers [dict get $noise ldo]] \
        ring_per_hz [json_numbers [dict get $noise ring_bias]] \
        vn_per_v [format %.9g $kn] \
        gate_drive_per_v [format %.9g $kp] \
        vreg_per_v [format %.9g $kv] \
        largest_at_1mhz [json::write object {*}[concat {*}[lmap pair [dict get $noise largest] {
            list [lindex $pair 0] [format %.4g [lindex $pair 1]]}]]]]
    set chains {}
    foreach kicks [list $start $buffer] {
        set lists [dict create nodes {} step_s {} shift_s {} white_a2_per_hz {} flicker_a2 {}]
        foreach kick $kicks {
            dict lappend lists nodes [json::write string [dict get $kick node]]
            foreach key {step_s shift_s white_a2_per_hz flicker_a2} field {step shift white flicker} {
                dict lappend lists $key [dict get $kick $field]
            }
        }
        lappend chains [json::write object \
            nodes [json::write array {*}[dict get $lists nodes]] \
            step_s [json_numbers [dict get $lists step_s]] \
            shift_s [json_numbers [dict get $lists shift_s]] \
            white_a2_per_hz [json_numbers [dict get $lists white_a2_per_hz]] \
            flicker_a2 [json_numbers [dict get $lists flicker_a2]]]
    }
    set text [json::write object \
        note [json::write string "random jitter estimate from the impulse sensitivity function and .noise at held points; ngspice has no periodic noise analysis"] \
        corner [json::write string $::env(SIGNOFF_CORNER)] \
        coarse $coarse \
        fine $fine \
        fcw $fcw \
        period_s [format %.9g [dict get $isf period]] \
        start_delay_s [format %.9g [dict get $isf start_delay]] \
        tracked_below_hz [format %.9g $tracked] \
        ring $ring \
        bias $bias \
        start_edge [lindex $chains 0] \
        output_buffer [lindex $chains 1]]
    set path [file join $::env(SIGNOFF_DIR) jitter.json]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# Driven chains: the start path and the output buffer

# Nodes inside a subcircuit of the netlist, its ports and supplies left out.
proc jitter::inner_nodes {subckt} {
    set handle [open $::env(SIGNOFF_NETLIST) r]
    set text [read $handle]
    close $handle
    set lines [split [string map {"\n+" " "} $text] \n]
    set inside 0
    set ports {}
    set nodes {}
    foreach line $lines {
        set words [regexp -inline -all {\S+} [lindex [split $line {;$}] 0]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $subckt} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside || $first eq "" || [string match {\**} $first]} {
            continue
        }
        if {$first eq ".ends"} {
            break
        }
        switch -glob -- $first {
            x* {
                foreach word [lrange $words 1 end] {
                    if {[string match sky130_fd_pr__* $word] || [string match *=* $word]} {
                        break
                    }
                    lappend nodes $word
                }
            }
            c* - r* {
                lappend nodes {*}[lrange $words 1 2]
            }
        }
    }
    if {!$inside} {
        error "the netlist has no subcircuit $subckt"
    }
    set inner {}
    foreach node [lsort -unique $nodes] {
        if {$node ni $ports && $node ni {0 vss vreg vdd}} {
            lappend inner $node
        }
    }
    return $inner
}

# Time of the last crossing of a node's mid level before time t, within
# span, and the node's 20 to 80 % transition time around it.
proc jitter::transition {times values t span} {
    set window {}
    set low Inf
    set high -Inf
    foreach time $times value $values {
        if {$time >= $t - $span && $time <= $t} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    if {$high - $low < 0.1} {
        error "the node does not switch before $t"
    }
    set crossings {}
    foreach fraction {0.2 0.5 0.8} {
        set level [expr {$low + $fraction * ($high - $low)}]
        set edges [burst::between [concat [burst::crossings $times $values $level rise] \
            [burst::crossings $times $values $level fall]] [expr {$t - $span}] $t]
        if {[llength $edges] == 0} {
            error "the node does not cross [format %.2f $level] V before $t"
        }
        lappend crossings [tcl::mathfunc::max {*}$edges]
    }
    lassign $crossings early middle late
    return [list $middle [expr {abs($late - $early) / 0.6}]]
}

# Edge sensitivity and noise of a driven chain. Each output event (a rising
# edge of output) carries at most one kick, on one chain node at one point
# of its transition. Half the difference of the event's time in a positive
# and a negative run is the kick's shift. Every node of the block is then
# held at its value at the kick's time, with a meter on the kicked node, for
# its noise. circuit is a deck body without .control that drives the chain
# with real edges; hold lists the top-level nodes of the block to hold.
# offsets are the kicks' places in transition times (20 to 80 % over 0.6)
# around each node's mid-level crossing, evenly spaced.
# Returns a list of dicts: node, offset, step (the time a kick stands for),
# shift (s), white (A^2/Hz), flicker (A^2).
proc jitter::chain {name circuit block subckt hold kicked output spacing lead offsets} {
    variable vreg
    variable kick_charge
    variable kick_width
    set folder $::env(SIGNOFF_DIR)
    set held_nodes [concat $hold [lmap node [inner_nodes $subckt] {format %s.%s $block $node}]]
    set events [expr {$lead + 2 + [llength $kicked] * [llength $offsets]}]
    set stop [expr {($events + 0.5) * $spacing}]
    set step_share [expr {[lindex $offsets 1] - [lindex $offsets 0]}]
    set aliases {}
    set names {}
    foreach node $held_nodes {
        set alias "n[llength $names]"
        lappend names $alias
        append aliases "let $alias = v($node)\n"
    }
    set out_level [expr {$output eq "clk_out" ? $::env(SIGNOFF_VDD) / 2 : $vreg / 2}]

    # A short kick-free run gives the plan and the held points. The stimulus
    # repeats exactly, so every later event is the template moved by whole
    # spacings.
    set max_step [expr {$spacing / 160}]
    set control ".control
set num_threads=1
option klu
tran 1p [expr {($lead + 1.5) * $spacing}] 0 $max_step
$aliases
set wr_singlescale
set wr_vecnames
option numdgt=14
wrdata [file join $folder ${name}_reference.txt] $names
rusage everything
.endc
.end"
    ngspice ${name}_reference "$circuit\n$control"
    set table [burst::read_table [file join $folder ${name}_reference.txt]]
    set times [burst::column $table time]
    set outputs [burst::crossings $times [burst::column $table [lindex $names [lsearch -exact $held_nodes $output]]] $out_level rise]
    if {[llength $outputs] < $lead + 1} {
        error "$name: [llength $outputs] output edges, fewer than [expr {$lead + 1}]"
    }
    set template [lindex $outputs $lead]

    # kick plan: node, offset, time in the template event
    set plan {}
    set event [expr {$lead + 1}]
    foreach node $kicked {
        set column [lindex $names [lsearch -exact $held_nodes $node]]
        lassign [transition $times [burst::column $table $column] $template [expr {$spacing / 2}]] middle width
        foreach offset $offsets {
            set at [expr {$middle + $offset * $width}]
            lappend plan [dict create node $node offset $offset step [expr {$step_share * $width}] at $at \
                time [expr {$at + ($event - $lead) * $spacing}] event $event]
            incr event
        }
    }

    # kick trains, one source a node
    set current [expr {$kick_charge / $kick_width}]
    set runs {}
    foreach sign {1 -1} suffix {positive negative} {
        set text $circuit
        set index 0
        foreach node $kicked {
            set times_of {}
            foreach kick $plan {
                if {[dict get $kick node] eq $node} {
                    lappend times_of [dict get $kick time]
                }
            }
            append text "ikick$index 0 $node pwl([kick_pwl $times_of [expr {$sign * $current}] $kick_width])\n"
            incr index
        }
        append text ".control
set num_threads=1
option klu
tran 1p $stop 0 $max_step
let edge = v($output)
set wr_singlescale
set wr_vecnames
option numdgt=14
wrdata [file join $folder ${name}_$suffix.txt] edge
rusage everything
.endc
.end"
        ngspice ${name}_$suffix $text
        set run [burst::read_table [file join $folder ${name}_$suffix.txt]]
        lappend runs [burst::crossings [burst::column $run time] [burst::column $run edge] $out_level rise]
    }
    lassign $runs positive negative
    set measured {}
    foreach kick $plan {
        set event [dict get $kick event]
        set up [lindex $positive $event]
        set down [lindex $negative $event]
        if {$up eq "" || $down eq ""} {
            error "$name: no output edge $event in a kicked run"
        }
        dict set kick shift [expr {($up - $down) / 2}]
        lappend measured $kick
    }

    # held points, a meter on every held node and a probe on each kicked one
    set text "$circuit\n"
    foreach node $held_nodes column $names {
        append text "vhold_$column $node meter_$column dc 0\nvmeter_$column meter_$column 0 0\n"
    }
    foreach node $kicked {
        set column [lindex $names [lsearch -exact $held_nodes $node]]
        append text "hprobe_$column probe_$column 0 vmeter_$column 1\n"
    }
    append text "vin innode 0 dc 0 ac 1\nrin innode 0 1k\n.control\nset num_threads=1\nset filetype=ascii\n"
    set plot 1
    set index 0
    foreach kick $measured {
        set at [dict get $kick at]
        foreach node $held_nodes column $names {
            append text "alter vhold_$column dc=[format %.6f [sample $times [burst::column $table $column] $at]]\n"
        }
        set column [lindex $names [lsearch -exact $held_nodes [dict get $kick node]]]
        append text "noise v(probe_$column) vin dec 4 1e5 1e10 1
setplot noise$plot
write [file join $folder ${name}_noise$index.raw] all
"
        incr plot 2
        incr index
    }
    append text "rusage everything\n.endc\n.end"
    ngspice ${name}_noise $text

    set result {}
    set index 0
    foreach kick $measured {
        set sums [noise_groups [read_raw [file join $folder ${name}_noise$index.raw]] \
            [list apply {{block device} {expr {[lindex $device 0] eq $block ? "chain" : ""}}} $block]]
        set frequencies [dict get $sums frequency]
        set total [dict get $sums groups chain total]
        set flicker [dict get $sums groups chain flicker]
        set white [lmap t $total f $flicker {expr {$t - $f}}]
        dict set kick white [band_mean $frequencies $white 1e6 1e9 {$v}]
        dict set kick flicker [band_mean $frequencies $flicker 1e5 1e7 {$v * $f}]
        lappend result $kick
        incr index
    }
    return $result
}

proc jitter::supplies {title} {
    return "$title
.include \"$::env(SIGNOFF_HEADER)\"
.include \"$::env(SIGNOFF_NETLIST)\"
vdd vdd 0 {vdd}
xbias vdd 0 vref ib_ldo ib_dac bias
xldo vdd 0 vref ib_ldo vreg ldo
"
}

# REF through 100 ohm with 100 ps edges starts a burst every two REF
# periods, as at N = 2. run and runb drive the gates of the ring's start
# switches and hold devices; win drives about the counter's enable.
proc jitter::start_path {} {
    variable vreg
    variable ref_period
    set vdd $::env(SIGNOFF_VDD)
    set half [expr {$ref_period / 2}]
    set circuit "[supplies {kapwake start path jitter}]xpgen vreg 0 ref preset arm hold pre preb run runb win clr phasegen
vref refd 0 pulse(0 $vdd 0 100p 100p [expr {$half - 100e-12}] $ref_period)
rref refd ref 100
varm armd 0 pulse(0 $vdd $half 100p 100p [expr {$ref_period - 100e-12}] [expr {2 * $ref_period}])
rarm armd arm 300
vpreset presetd 0 $vdd
rpreset presetd preset 300
vhold holdd 0 0
rhold holdd hold 1k
xlrn 0 run 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15
xlrp vreg run vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xlbp vreg runb vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15
xlbn 0 runb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xlwn 0 win 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xlwp vreg win vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15
xlpn 0 pre 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
xlpp vreg preb vreg vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
"
    return [chain start $circuit xpgen phasegen {ref arm preset hold pre preb run runb win clr} \
        {xpgen.refn xpgen.ck xpgen.ckb xpgen.s1 xpgen.s2 xpgen.x xpgen.xn run} run [expr {2 * $ref_period}] 1 \
        {-1.0 -0.5 0.0 0.5 1.0}]
}

# The gated ring clock at the burst frequency from 300 ohm with 50 ps edges
# on vreg, run held high, and the 100 fF pad-driver input on clk_out.
proc jitter::output_buffer {period} {
    variable vreg
    set circuit "[supplies {kapwake output buffer jitter}]xout vdd vreg 0 clkg win clk_out run outbuf
vclk clkd 0 pulse(0 $vreg [expr {$period / 4}] 50p 50p [expr {$period / 2 - 50e-12}] $period)
rclk clkd clkg 300
vwin wind 0 $vreg
rwin wind win 1k
xpad clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrunload run 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
"
    return [chain buffer $circuit xout outbuf {clkg win clk_out run} \
        {xout.kb xout.ka xout.kh xout.kc xout.kd clk_out} clk_out $period 3 \
        {-1.5 -1.0 -0.5 0.0 0.5 1.0 1.5}]
}
