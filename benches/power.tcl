# Average power from the 1.8 V rail in lock: analog bursts on transistors, logic as kit cells

source [file join [file dirname [info script]] burst.tcl]
source [file join [file dirname [info script]] top.tcl]
source [file join [file dirname [info script]] supply.tcl]
source [file join [file dirname [info script]] model.tcl]

namespace eval power {
    variable ref_period $top::ref_period
    variable bursts 6
    variable trim_step 32
    variable frequency_limit 0.5
    variable sum_limit 0.002
    variable charge_limit 0.01
    # VREG's output capacitance in the LDO (116 pF of MIM over 480 pF of gate)
    variable vreg_capacitance 600e-12
    variable cell_library sky130_fd_sc_hd
    variable groups {ldo ldo bias bias dac dac ring ring counter {counter sampler}
                     phasegen phasegen outbuf outbuf lsup lsup}
    variable budget {ldo 110 bias 55 dac 315 ring 115 counter 25 phasegen 20 outbuf 75 lsup 0 logic 150}
}

proc power::kit_file {} {
    variable cell_library
    set path [file join $::env(PDK_ROOT) sky130A libs.ref $cell_library spice $cell_library.spice]
    if {![file readable $path]} {
        error "no kit cell library at $path"
    }
    return $path
}

proc power::slurp {path} {
    if {![file readable $path]} {
        error "no $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc power::spit {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# A load of one kit inverter on its own rail (gates), so that its current
# stays out of the rail under test
proc power::gate_load {kit node} {
    set pins [dict get $kit sky130_fd_sc_hd__inv_1 pins]
    if {$pins ne {A VGND VNB VPB VPWR Y}} {
        error "the kit's inv_1 has pins $pins"
    }
    set name [supply::node $node]
    return "xgate_$name $node 0 0 gates gates gate_$name sky130_fd_sc_hd__inv_1"
}

# Open-loop bursts of the whole analog top with a current probe in every
# supply pin, driven as the logic drives it (the model bench's bursts):
# PRESET, ARM and the code bits change 0.3 ns after REF falling edges
# through 300 ohm, REF comes through 100 ohm with 100 ps edges. plan is a
# list of {t coarse fine}, t the REF rising edge that opens the preset
# cycle. The count and early outputs each drive one kit inverter.
proc power::analog_deck {plan fcw hold stop probes table kit} {
    global header netlist vdd folder
    variable ref_period
    set preset {}
    set arm {}
    set changes {}
    foreach burst $plan {
        lassign $burst t coarse fine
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

    set text "kapwake power bursts
.include \"$header\"
.include \"$netlist\"
.include \"[file join $folder kapwake_probed.sp]\"
.include \"[kit_file]\"
vdd vdd 0 {vdd}
vgates gates 0 $vdd
[logic_drive $preset $arm $changes [expr {$fcw - 1}] $ref_period $vdd]"
    append text "xtop vdd 0 ref preset arm c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8
+ l0 l1 l2 l3 l4 l5 cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 early clk_out run kapwake
xpad clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrunload run 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ic v(xtop.vn)=[lindex $hold 0] v(xtop.vp)=[lindex $hold 1]
"
    foreach name {cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 early} {
        append text "[gate_load $kit $name]\n"
    }

    set half [expr {$vdd / 2}]
    set coarse_sum [join [lmap k {0 1 2 3 4 5 6} {format "(v(c%d) gt %g)*%d" $k $half [expr {1 << $k}]}] +]
    set fine_sum [join [lmap k {0 1 2 3 4 5 6 7 8} {format "(v(f%d) gt %g)*%d" $k $half [expr {1 << $k}]}] +]
    set saves [list ref clk_out run xtop.out xtop.vreg vdd#branch {*}[lmap k {0 1 2 3 4 5 6} {format c%d $k}] \
        {*}[lmap k {0 1 2 3 4 5 6 7 8} {format f%d $k}]]
    set lets {}
    set columns {ref clock run ring coarse fine vreg supply}
    foreach probe $probes {
        set source [lindex $probe 3]
        lappend saves v.xtop.$source#branch
        lappend lets "let $source = i(v.xtop.$source)"
        lappend columns $source
    }
    # Same truncation tolerance as the model bench's bursts, which found the
    # ring 1 % slow at tt with the default. The default sparse solver stays,
    # because with KLU the series probes cost four times the time points
    # (rejected steps) over the first 30 ns.
    append text ".control
set num_threads=1
option trtol=1
save [join $saves " "]
tran 1n [format %.6g $stop]
let ref = v(ref)
let clock = v(clk_out)
let run = v(run)
let ring = v(xtop.out)
let coarse = $coarse_sum
let fine = $fine_sum
let vreg = v(xtop.vreg)
let supply = -i(vdd)
[join $lets \n]
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata $table [join $columns " "]
rusage everything
.endc
.end"
    return $text
}

# Bursts {t coarse fine} every n REF periods from the third REF edge
proc power::plan {count n coarse fine} {
    variable ref_period
    set plan {}
    for {set k 0} {$k < $count} {incr k} {
        lappend plan [list [expr {(3 + $k * $n) * $ref_period}] $coarse $fine]
    }
    return $plan
}

# Bursts of one run, from its table, with their frequency
proc power::run_bursts {table fcw} {
    global vdd
    variable ref_period
    return [burst::bursts $table $fcw $ref_period $vdd $top::vreg]
}

# One measured REF rising edge within a quarter period of t
proc power::ref_edge {table t} {
    global vdd
    variable ref_period
    set edges [burst::crossings [burst::column $table time] [burst::column $table ref] [expr {$vdd / 2}] rise]
    set found [burst::between $edges [expr {$t - $ref_period / 4}] [expr {$t + $ref_period / 4}]]
    if {[llength $found] != 1} {
        error "[llength $found] REF rising edges near [format %.6g $t] s, not one"
    }
    return [lindex $found 0]
}

# Lock codes at fcw: preset codes from the ring alone, then one correction
# of the fine code from three bursts of the whole top, the third a step of
# trim_step fine codes on, which gives the fine gain on the whole top.
proc power::lock_codes {fcw n kit probes} {
    global header netlist vdd folder
    variable ref_period
    variable trim_step
    set target [expr {$fcw / $ref_period}]
    lassign [top::preset_codes $folder $header $netlist $vdd $target] coarse fine vn vp
    set moved [stepped $fine $trim_step]
    set plan [list {*}[plan 2 $n $coarse $fine] [lindex [plan 3 $n $coarse $moved] end]]
    set stop [expr {[lindex $plan end 0] + 2.5 * $ref_period + 5e-9}]
    set table [file join $folder trim.txt]
    top::ngspice $folder trim [analog_deck $plan $fcw [list $vn $vp] $stop $probes $table $kit]
    set found [run_bursts [burst::read_table $table] $fcw]
    if {[llength $found] != 3} {
        error "the trim run gave [llength $found] bursts, not 3"
    }
    set settled [dict get [lindex $found 1] frequency]
    set stepped [dict get [lindex $found 2] frequency]
    set gain [expr {($stepped - $settled) / ($moved - $fine)}]
    set code [fine_for $fine $settled $gain $target]
    puts [format "note: preset codes coarse %d fine %d: %.3f MHz in the second burst, %.3f MHz at fine %d" \
        $coarse $fine [expr {$settled / 1e6}] [expr {$stepped / 1e6}] $moved]
    puts [format "note: fine gain %.4f MHz a code on the whole top; lock codes coarse %d fine %d" \
        [expr {$gain / 1e6}] $coarse $code]
    return [list $coarse $code $vn $vp]
}

# Analog share: bursts at the lock codes, averaged over the last two whole
# burst periods. Returns the block powers, the total and the burst frequency.
proc power::analog {fcw n} {
    global header netlist vdd folder root
    variable ref_period
    variable bursts
    variable frequency_limit
    variable sum_limit
    variable charge_limit
    variable vreg_capacitance
    variable groups

    set kit [supply::kit_cells [slurp [kit_file]]]
    lassign [supply::probed_top [slurp [file join $root spice kapwake.sp]]] probed probes
    spit [file join $folder kapwake_probed.sp] "* spice/kapwake.sp with a 0 V probe in every supply pin, written by benches/power.tcl\n$probed"
    set cells [dict create]
    foreach probe $probes {
        dict set cells [lindex $probe 0] [lindex $probe 1]
    }

    lassign [lock_codes $fcw $n $kit $probes] coarse fine vn vp

    # The run ends just after the REF edge that opens the next burst's
    # preset cycle, so that the last period is whole.
    set plan [plan [expr {$bursts + 1}] $n $coarse $fine]
    set stop [expr {[lindex $plan end 0] + 2e-9}]
    set table_path [file join $folder power.txt]
    top::ngspice $folder power [analog_deck $plan $fcw [list $vn $vp] $stop $probes $table_path $kit]
    set table [burst::read_table $table_path]

    set found [run_bursts $table $fcw]
    if {[llength $found] != $bursts} {
        error "the power run gave [llength $found] bursts, not $bursts"
    }
    set judged [lrange $found end-1 end]
    foreach burst $judged {
        if {[dict get $burst whole] != $fcw} {
            error [format "a judged burst at %.1f ns has %d whole cycles, not %d" \
                [expr {[dict get $burst start] * 1e9}] [dict get $burst whole] $fcw]
        }
    }
    set frequency [burst::mean [lmap burst $judged {dict get $burst frequency}]]
    set target [expr {$fcw / $ref_period}]
    set error [expr {($frequency / $target - 1) * 100}]

    set from [ref_edge $table [lindex $plan end-2 0]]
    set to [ref_edge $table [lindex $plan end 0]]
    set period [expr {$n * $ref_period}]
    set times [burst::column $table time]
    set total [expr {$vdd * [supply::average $times [burst::column $table supply] $from $to $period]}]
    set currents [dict create]
    foreach probe $probes {
        lassign $probe instance cell rail source
        dict set currents $instance $rail [supply::average $times [burst::column $table $source] $from $to $period]
    }
    set powers [supply::block_power $currents $vdd]
    set shares [supply::shares $powers $cells $groups]

    # each share's energy in the run cycles of the window (start edge to stop edge)
    set run_currents [dict create]
    foreach probe $probes {
        lassign $probe instance cell rail source
        set sum 0.0
        foreach item [lrange $plan end-2 end-1] {
            set start [ref_edge $table [expr {[lindex $item 0] + $ref_period}]]
            set sum [expr {$sum + [supply::average $times [burst::column $table $source] $start \
                [expr {$start + $ref_period}] $ref_period]}]
        }
        dict set run_currents $instance $rail [expr {$sum / 2}]
    }
    set run_shares [supply::shares [supply::block_power $run_currents $vdd] $cells $groups]
    set run_fractions [dict map {name watts} $run_shares {
        expr {[dict get $shares $name] > 0 ? $watts / ($n * [dict get $shares $name]) : 0.0}
    }]
    set sum_error [supply::check_sum $shares $total $sum_limit]
    set vreg_start [supply::sample $times [burst::column $table vreg] $from]
    set vreg_end [supply::sample $times [burst::column $table vreg] $to]
    set charge [supply::charge_error $vreg_capacitance $vdd $vreg_start $vreg_end [expr {$to - $from}] $total]

    puts "note: the analog top as transistors, the ring as its extracted layout where signoff supplies it"
    puts [format "note: window %.3f to %.3f ns, two burst periods of %.0f ns" \
        [expr {$from * 1e9}] [expr {$to * 1e9}] [expr {$period * 1e9}]]
    foreach burst $found {
        puts [format "note: burst at %.1f ns: coarse %d fine %d, %d whole cycles, %.3f MHz" \
            [expr {[dict get $burst start] * 1e9}] [dict get $burst coarse] [dict get $burst fine] \
            [dict get $burst whole] [expr {[dict get $burst frequency] / 1e6}]]
    }
    dict for {instance watts} $powers {
        puts [format "note: %s (%s) %.2f uW" $instance [dict get $cells $instance] [expr {$watts * 1e6}]]
    }
    puts [format "note: analog shares add up to the supply's %.2f uW within %.3f %%" \
        [expr {$total * 1e6}] [expr {$sum_error * 100}]]
    puts [format "note: vreg %.4f V at the window's start and %.4f V at its end, %.3f %% of the total from %.0f pF" \
        $vreg_start $vreg_end [expr {$charge * 100}] [expr {$vreg_capacitance * 1e12}]]
    puts "note: the DAC's output flows through idac into the ring's bias diodes, so share_dac_uw carries the ring's mirror current"
    puts "coarse = $coarse"
    puts "fine = $fine"

    if {$charge > $charge_limit} {
        error [format "VREG's output capacitor gave up %.2f %% of the total over the window, more than %.0f %%" \
            [expr {$charge * 100}] [expr {$charge_limit * 100}]]
    }
    if {abs($error) > $frequency_limit} {
        error [format "the judged bursts ran at %.3f MHz, %+.3f %% from %.1f MHz" \
            [expr {$frequency / 1e6}] $error [expr {$target / 1e6}]]
    }
    return [list $shares $total $frequency $coarse $fine $run_fractions]
}

# Register writes and burst times of the logic run. The loop is started
# warm at FCW and N = 2 from the lock codes in manual mode with a restart
# gain of 1/8 code; writes of a register's reset value are left out. N is
# written after the sixth burst's ARM edge, and from the capture after that
# write the bursts come every n. Returns the writes, the ARM edges (falling
# REF edges) and the window, two periods from the REF rising edge that
# opens the seventh burst's preset cycle.
proc power::logic_schedule {fcw n coarse fine} {
    variable ref_period
    set reset [dict create fcw 24 n 4 mcoarse 0 mfine_lo 0 mfine_hi 1]
    lassign [top::warm_start $fcw 2 $coarse $fine] warm
    set writes {}
    set time 140e-9
    foreach item [list [list 0 gain 0x09] {*}$warm] {
        lassign $item - name value
        if {[dict exists $reset $name] && [dict get $reset $name] == $value} {
            continue
        }
        lappend writes [list $time $name $value]
        set time [expr {$time + $ref_period}]
    }
    set enable [expr {$time - 2 * $ref_period}]
    set arms {}
    for {set k 0} {$k < 6} {incr k} {
        lappend arms [expr {$enable + (2 + 2 * $k) * $ref_period}]
    }
    lappend writes [list [expr {[lindex $arms end] + $ref_period}] n $n]
    for {set k 1} {$k <= 3} {incr k} {
        lappend arms [expr {[lindex $arms 5] + $k * $n * $ref_period}]
    }
    set from [expr {[lindex $arms 6] - $ref_period / 2}]
    set to [expr {$from + 2 * $n * $ref_period}]
    return [list $writes $arms $from $to]
}

# Count and early/late bit at the logic's pins: both cleared 1 ns after
# ARM rises, the count at fcw 1 ns after the window closes, early set then
# on odd bursts. Returns {time count early} changes.
proc power::logic_inputs {arms fcw} {
    variable ref_period
    set changes [list [list 0 0 0]]
    set index 0
    foreach arm $arms {
        incr index
        set close [expr {$arm + 1.5 * $ref_period}]
        lappend changes [list [expr {$arm + 1e-9}] 0 0]
        lappend changes [list [expr {$close + 1e-9}] $fcw [expr {$index % 2}]]
    }
    return $changes
}

# PWL of one bit of {time count early} changes with 100 ps edges
proc power::bit_pwl {changes field bit level} {
    set points {}
    set now ""
    foreach change $changes {
        set time [lindex $change 0]
        set value [expr {([lindex $change $field] >> $bit) & 1 ? $level : 0}]
        if {$now eq ""} {
            lappend points 0 $value
        } elseif {$value != $now} {
            lappend points [format %.6g $time] $now [format %.6g [expr {$time + 100e-12}]] $value
        }
        set now $value
    }
    return [join $points " "]
}

# Logic share: the synthesised netlist as kit-cell transistors, alone, with
# a locked burst's inputs
proc power::logic {fcw n coarse fine} {
    global header vdd folder root
    variable ref_period

    set synth [file join $folder synth]
    file mkdir $synth
    foreach tool {yosys make} {
        if {[auto_execok $tool] eq ""} {
            error "no $tool on the path"
        }
    }
    if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
        error "FLOW_HOME names no folder"
    }
    # Yosys's abc writes its temporary files under TMPDIR
    set ::env(TMPDIR) /tmp
    set make [list make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$synth synth]
    if {[catch {exec {*}$make >& [file join $folder synth.log]}]} {
        error "ORFS synthesis failed (see [file join $folder synth.log])"
    }
    set synthesised [file join $synth results sky130hd kapwake_logic base 1_2_yosys.v]

    # One flat module: ngspice left the supply pins of the kept select module
    # (316 pins, the supplies last) unconnected, so its cells drew nothing and
    # the loop never locked; Yosys takes the hierarchy apart first.
    variable cell_library
    set liberty [file join $::env(PDK_ROOT) sky130A libs.ref $cell_library lib ${cell_library}__tt_025C_1v80.lib]
    set verilog [file join $folder logic_flat.v]
    set script "read_liberty -lib $liberty; read_verilog $synthesised; hierarchy -top kapwake_logic;\
        setattr -mod -unset keep_hierarchy; flatten; opt_clean -purge; write_verilog -noattr $verilog"
    if {[catch {exec yosys -q -p $script >& [file join $folder flatten.log]}]} {
        error "Yosys could not flatten the synthesised netlist (see [file join $folder flatten.log])"
    }
    set kit_text [slurp [kit_file]]
    set converted [supply::verilog_spice [slurp $verilog] $kit_text kapwake_logic]
    if {[llength [regexp -all -inline -line {^\.subckt\s} [dict get $converted text]]] != 1} {
        error "the flattened logic still holds more than one module"
    }
    set kit [supply::kit_cells $kit_text]
    spit [file join $folder logic_cells.sp] "* 1_2_yosys.v of ORFS synthesis, flattened, as kit cells, written by benches/power.tcl\n[dict get $converted text]"

    # Every kit MOSFET would carry all 48 model bins of its device, 13 GB
    # for the logic, so the cells point at copies of the device subcircuits
    # with the bins that their sizes use (supply::lean_cells).
    if {![regexp -line {^\.include\s+"?(\S+/models_fet\.spice)"?\s*$} [slurp $header] -> models]} {
        error "the header includes no models_fet.spice"
    }
    set names [list sky130_fd_sc_hd__inv_1 {*}[dict keys [dict get $converted cells]]]
    spit [file join $folder logic_kit.sp] "* kit cells of the logic with lean device subcircuits, written by benches/power.tcl\n[supply::lean_cells $kit_text [slurp $models] [lsort -unique $names] lean_]"
    puts [format "note: logic from ORFS synthesis (1_2_yosys.v, flattened): %d kit cells, %d MOSFETs" \
        [dict get $converted instances] [dict get $converted mosfets]]

    lassign [logic_schedule $fcw $n $coarse $fine] writes arms from to
    set inputs [logic_inputs $arms $fcw]
    set stop [expr {$to + 1e-9}]

    set nodes [dict create clk ref rst_n rst_n reg_write write0 early early]
    for {set k 0} {$k < 4} {incr k} { dict set nodes "reg_addr\[$k\]" addr$k }
    for {set k 0} {$k < 8} {incr k} { dict set nodes "reg_wdata\[$k\]" wdata$k }
    for {set k 0} {$k < 6} {incr k} { dict set nodes "count\[$k\]" cnt$k }
    set pins {}
    set loads {}
    foreach bit [dict get $converted pins] {
        if {[dict exists $nodes $bit]} {
            lappend pins [dict get $nodes $bit]
        } else {
            set node [supply::node $bit]
            lappend pins $node
            lappend loads [gate_load $kit $node]
        }
    }
    set counts {}
    for {set k 0} {$k < 6} {incr k} {
        lappend counts "vcnt$k cnt${k}d 0 pwl([bit_pwl $inputs 1 $k $vdd])" "rcnt$k cnt${k}d cnt$k 1k"
    }
    # Gear integration: with the trapezoidal rule the idle logic's supply
    # current rang by about 0.9 mA from one step to the next (a scratch run
    # at tt), which the window's ends would sample. The largest step is a
    # tenth of a REF period.
    set text "kapwake logic power
.include \"$header\"
.include \"[file join $folder logic_kit.sp]\"
.include \"[file join $folder logic_cells.sp]\"
vlogic vdd 0 {vdd}
vgates gates 0 $vdd
vref refd 0 pulse(0 $vdd 0 100p 100p [expr {$ref_period / 2 - 100e-12}] $ref_period)
rref refd ref 100
vrst rstd 0 pwl(0 0 [expr {2 * $ref_period + 25e-9}] 0 [expr {2 * $ref_period + 25.1e-9}] $vdd)
rrst rstd rst_n 1k
[top::register_bus $writes $vdd]
[join $counts \n]
vearly earlyd 0 pwl([bit_pwl $inputs 2 0 $vdd])
rearly earlyd early 1k
xlogic [join $pins " "] vdd 0 [dict get $converted top]
[join $loads \n]
.control
set num_threads=1
option klu
option method=gear
save ref locked preset vlogic#branch
tran 1n [format %.6g $stop] 0 4n
let ref = v(ref)
let locked = v(locked)
let preset = v(preset)
let supply = -i(vlogic)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata [file join $folder logic.txt] ref locked preset supply
rusage everything
.endc
.end"
    top::ngspice $folder logic $text
    set table [burst::read_table [file join $folder logic.txt]]
    set times [burst::column $table time]
    set start [ref_edge $table $from]
    set end [ref_edge $table $to]
    if {![supply::high_over $times [burst::column $table locked] [expr {$vdd / 2}] $start $end]} {
        error "the logic's locked output is not high over the window"
    }
    set rise [lindex [burst::crossings $times [burst::column $table locked] [expr {$vdd / 2}] rise] 0]
    set watts [expr {$vdd * [supply::average $times [burst::column $table supply] $start $end [expr {$n * $ref_period}]]}]
    puts "note: the routed netlist's clock-tree and hold buffers are not in the synthesised one"
    puts [format "note: logic locked from %.1f ns, window %.1f to %.1f ns at N = %d" \
        [expr {$rise * 1e9}] [expr {$start * 1e9}] [expr {$end * 1e9}] $n]
    return $watts
}

proc power::bench {} {
    global vdd
    variable ref_period
    variable budget
    # The specification states the average power at typical only, and its
    # row holds tt alone, so sign-off runs the bench there; make power runs
    # it at the corner asked for (KAPWAKE_POWER_CORNER).
    set corner $::env(SIGNOFF_CORNER)
    if {$corner ne [top::setting KAPWAKE_POWER_CORNER tt]} {
        puts "note: the power row is judged at tt alone; nothing run at $corner"
        return
    }
    set fcw [top::setting KAPWAKE_FCW 24]
    set n [top::setting KAPWAKE_N 4]
    if {![string is integer -strict $fcw] || $fcw < 15 || $fcw > 24} {
        error "KAPWAKE_FCW=$fcw is outside 15 to 24"
    }
    if {![string is integer -strict $n] || $n < 2 || $n > 16} {
        error "KAPWAKE_N=$n is outside 2 to 16"
    }

    set before $top::analysis_seconds
    lassign [analog $fcw $n] shares analog_total frequency coarse fine run_fractions
    set analog_minutes [expr {($top::analysis_seconds - $before) / 60}]
    puts [format "note: analog runs %.2f minutes of ngspice analysis, %.2f uW in all" $analog_minutes [expr {$analog_total * 1e6}]]
    dict for {name watts} $shares {
        puts [format "note: analog share %s %.2f uW" $name [expr {$watts * 1e6}]]
    }
    set logic_watts [logic $fcw $n $coarse $fine]
    set logic_minutes [expr {($top::analysis_seconds - $before) / 60 - $analog_minutes}]
    dict set shares logic $logic_watts
    set total [expr {$analog_total + $logic_watts}]

    puts [format "note: ngspice analysis %.2f minutes, %.2f of them the analog runs and %.2f the logic" \
        [expr {$analog_minutes + $logic_minutes}] $analog_minutes $logic_minutes]
    puts [format "analysis_minutes = %.2f" [expr {$analog_minutes + $logic_minutes}]]
    foreach {name line} $budget {
        set share [expr {[dict get $shares $name] * 1e6}]
        if {$name eq "lsup"} {
            puts [format "note: %s %.1f uW, which the budget leaves to the blocks on either side" $name $share]
        } elseif {$share > $line && $name ne "logic"} {
            puts [format "note: %s %.1f uW, %.1f uW over its budget of %d uW, %.0f %% of it drawn in the run cycle" \
                $name $share [expr {$share - $line}] $line [expr {100 * [dict get $run_fractions $name]}]]
        } elseif {$share > $line} {
            puts [format "note: %s %.1f uW, %.1f uW over its budget of %d uW" $name $share [expr {$share - $line}] $line]
        } else {
            puts [format "note: %s %.1f uW, within its budget of %d uW" $name $share $line]
        }
    }
    puts [format "note: total %.1f uW against the budget's 980 uW and the goal of 750 uW" [expr {$total * 1e6}]]
    puts "n = $n"
    puts "fcw = $fcw"
    puts [format "burst_mhz = %.3f" [expr {$frequency / 1e6}]]
    foreach name {ldo bias dac ring counter phasegen outbuf lsup logic} {
        puts [format "share_%s_uw = %.2f" $name [expr {[dict get $shares $name] * 1e6}]]
    }
    puts [format "average_mw = %.4f" [expr {$total * 1e3}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {
            puts stderr "$name is not set; run this bench through signoff"
            exit 2
        }
    }
    set root [pwd]
    set folder $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set vdd $::env(SIGNOFF_VDD)
    if {[catch {power::bench} message]} {
        puts stderr "power bench: $message"
        exit 1
    }
}
