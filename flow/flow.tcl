#!/usr/bin/env tclsh
# Flow bench: the logic through the kit's stock OpenROAD flow, then its
# violations and worst slack from the final layout at the slow and fast corners
#
# Timing is read in OpenROAD sessions of our own, one corner's Liberty each,
# because the flow's own reports mix the corners. Sourced (as by
# tests/flow_test.tcl), the file only defines the readers.

namespace eval flow {
    variable corners {slow fast}
}

# Paths of a report_checks report: a dict for each, with start, end, group,
# type (max or min) and slack.
proc flow::paths {text} {
    set paths {}
    foreach chunk [lrange [split [regsub -all -line {^Startpoint:} $text "\x01Startpoint:"] \x01] 1 end] {
        set number [expr {[llength $paths] + 1}]
        if {![regexp {^Startpoint: (\S+)} $chunk -> start]
            || ![regexp -line {^Endpoint: (\S+)} $chunk -> end]
            || ![regexp -line {^Path Group: (\S+)$} $chunk -> group]
            || ![regexp -line {^Path Type: (max|min)$} $chunk -> type]
            || ![regexp -line {^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$} $chunk -> slack verdict]} {
            error "path $number of the timing report can't be read"
        }
        # the verdict must agree with the sign
        if {($verdict eq "MET") != ($slack >= 0)} {
            error "path $number of the timing report: slack $slack marked $verdict"
        }
        lappend paths [dict create start $start end $end group $group type $type slack $slack]
    }
    return $paths
}

# Worst setup (max) and hold (min) path of one corner's report, checked
# against the report's own report_worst_slack lines.
proc flow::timing {text} {
    set result {}
    set paths [paths $text]
    foreach {kind type} {setup max hold min} {
        if {![regexp -line "^worst slack $type (-?\\d+\\.\\d+)\$" $text -> reported]} {
            error "the timing report has no worst $type slack"
        }
        set worst {}
        foreach path $paths {
            if {[dict get $path type] eq $type
                && ($worst eq "" || [dict get $path slack] < [dict get $worst slack])} {
                set worst $path
            }
        }
        if {$worst eq ""} {
            error "the timing report has no $type path"
        }
        if {[dict get $worst slack] != $reported} {
            error "the worst $type path ([dict get $worst slack]) is not the worst $type slack ($reported)"
        }
        dict set result $kind $worst
    }
    return $result
}

# The worst of one kind (setup or hold) over corners: {corner path}, from a
# dict of corner to flow::timing's result.
proc flow::worst {timings kind} {
    set found {}
    dict for {corner timing} $timings {
        set path [dict get $timing $kind]
        if {$found eq "" || [dict get $path slack] < [dict get [lindex $found 1] slack]} {
            set found [list $corner $path]
        }
    }
    if {$found eq ""} {
        error "no corner was timed"
    }
    return $found
}

# Violations left by the last detailed route: its log's last count, which
# must agree with the entries of its DRC report.
proc flow::drc {log report} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$} $log]
    if {![llength $counts]} {
        error "the detailed route log has no violation count"
    }
    set count [lindex $counts end]
    set listed [regexp -all -line {^\s*violation type:} $report]
    if {$listed != $count} {
        error "the detailed route log counts $count violations and its DRC report lists $listed"
    }
    return $count
}

# Antenna violations (nets) from check_antennas' summary
proc flow::antennas {log} {
    if {![regexp -line {^\[INFO ANT-0002\] Found (\d+) net violations\.$} $log -> nets]
        || ![regexp -line {^\[INFO ANT-0001\] Found (\d+) pin violations\.$} $log -> pins]} {
        error "the antenna check printed no summary"
    }
    return [list $nets $pins]
}

proc flow::slurp {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# OpenROAD on a script written to the output folder, after a line that sets
# each of vars (name value ...); its log beside it
proc flow::openroad {out name vars script} {
    set channel [open $out/$name.tcl w]
    dict for {key value} $vars {
        puts $channel [list set $key $value]
    }
    puts $channel $script
    close $channel
    if {[catch {exec openroad -no_init -exit -threads 4 $out/$name.tcl >& $out/$name.log}]} {
        error "OpenROAD stopped in $name.tcl ($name.log):\n[join [lrange [split [slurp $out/$name.log] \n] end-5 end] \n]"
    }
    return [slurp $out/$name.log]
}

proc flow::main {} {
    variable corners
    set root [file dirname [file dirname [file normalize [info script]]]]
    set out [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""
                   ? $::env(SIGNOFF_DIR) : [file join $root build flow]}]
    set out [file normalize $out]

    # tools and kit
    foreach tool {make yosys openroad klayout} {
        if {[auto_execok $tool] eq ""} {
            error "$tool not found"
        }
    }
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
            error "$name is not set to a folder"
        }
    }
    # each corner's Liberty, as flow/config.mk gives it to the flow
    set make [list make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$out NUM_CORES=4]
    if {[catch {exec {*}$make print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} printed]} {
        error "ORFS can't read flow/config.mk: $printed"
    }
    set lib {}
    foreach corner $corners {
        set name [string toupper $corner]_LIB_FILES
        if {![regexp -line "^$name: (\\S+)\$" $printed -> path] || ![file readable $path]} {
            error "flow/config.mk gives no readable Liberty file for the $corner corner"
        }
        dict set lib $corner $path
    }
    if {![llength [glob -nocomplain $root/rtl/*.sv]]} {
        error "no RTL in rtl/"
    }

    # the flow, from scratch
    file mkdir $out
    foreach old [list logs objects reports results flow.log flow_time.txt \
                     {*}[glob -nocomplain -directory $out timing_* annotation_* check_setup_* layout.* antennas.rpt]] {
        file delete -force [file join $out $old]
    }
    # Yosys's abc writes its temporary files under TMPDIR
    set ::env(TMPDIR) /tmp
    set started [clock milliseconds]
    set timer [expr {[file executable /usr/bin/time] ? {/usr/bin/time -f {%U %S} -o flow_time.txt} : {}}]
    cd $out
    puts "flow: ORFS on rtl/*.sv in $out, log flow.log"
    if {[catch {exec {*}$timer {*}$make finish >& $out/flow.log}]} {
        error "the flow failed (flow.log):\n[join [lrange [split [slurp $out/flow.log] \n] end-20 end] \n]"
    }
    set wall [expr {([clock milliseconds] - $started) / 60000.0}]
    measure $root $out $lib $wall
}

# Figures of a finished flow in out, printed once every one of them is known
proc flow::measure {root out lib wall} {
    variable corners
    set results $out/results/sky130hd/kapwake_logic/base
    set logs $out/logs/sky130hd/kapwake_logic/base
    set reports $out/reports/sky130hd/kapwake_logic/base
    foreach file {6_final.odb 6_final.spef 1_2_yosys.v 6_final.v} {
        if {![file exists $results/$file]} {
            error "the flow left no $file"
        }
    }

    # timing, one corner's Liberty a session
    set timings {}
    foreach corner $corners {
        set liberty [dict get $lib $corner]
        openroad $out timing_$corner [list liberty $liberty results $results sdc $root/flow/kapwake_logic.sdc \
                                          out $out corner $corner] {
            read_liberty $liberty
            read_db $results/6_final.odb
            read_sdc $sdc
            set_timing_derate -early 0.95
            set_timing_derate -late 1.05
            set_propagated_clock [all_clocks]
            read_spef $results/6_final.spef
            # Unannotated drivers count only where the net has a load: unused
            # adder outputs and the clock tree's dummy loads drive nothing.
            report_parasitic_annotation -report_unannotated > $out/annotation_$corner.rpt
            set channel [open $out/annotation_$corner.rpt]
            set names [regexp -all -inline -line {^ (\S+)$} [read $channel]]
            close $channel
            set loaded 0
            foreach {- name} $names {
                set net [get_nets -quiet -of_objects [get_pins $name]]
                if {$net ne "" && $net ne "NULL" && [llength [get_pins -quiet -of_objects $net]]
                    + [llength [get_ports -quiet -of_objects $net]] > 1} {
                    incr loaded
                }
            }
            puts "kapwake unannotated [expr {[llength $names] / 2}] $loaded"
            check_setup -verbose > $out/check_setup_$corner.rpt
            report_worst_slack -max -digits 4 > $out/timing_$corner.rpt
            report_worst_slack -min -digits 4 >> $out/timing_$corner.rpt
            report_checks -path_delay max -digits 4 >> $out/timing_$corner.rpt
            report_checks -path_delay min -digits 4 >> $out/timing_$corner.rpt
        }
        set log [slurp $out/timing_$corner.log]
        if {![regexp -line {^kapwake unannotated (\d+) (\d+)$} $log -> listed loaded]
            || ![regexp -line "^Found $listed unannotated drivers\\.\$" [slurp $out/annotation_$corner.rpt]]} {
            error "the parasitic annotation at $corner can't be read (annotation_$corner.rpt)"
        }
        if {$loaded} {
            error "6_final.spef leaves $loaded loaded nets unannotated at $corner (annotation_$corner.rpt)"
        }
        # ports without delays, unclocked registers, loops
        if {[string trim [slurp $out/check_setup_$corner.rpt]] ne ""} {
            error "check_setup finds the constraints incomplete at $corner (check_setup_$corner.rpt)"
        }
        dict set timings $corner [timing [slurp $out/timing_$corner.rpt]]
    }

    # antennas, cells, die and early's multiplexer level on the final layout
    set log [openroad $out layout [list results $results out $out] {
        read_db $results/6_final.odb
        check_antennas -report_file $out/antennas.rpt
        set block [ord::get_db_block]
        set cells 0
        set physical 0
        foreach inst [$block getInsts] {
            incr cells
            if {[regexp {__(fill|tap|decap)} [[$inst getMaster] getName]]} { incr physical }
        }
        set die [$block getDieArea]
        set um [$block getDefUnits]
        puts "kapwake cells $cells [expr {$cells - $physical}]"
        puts "kapwake die [expr {[$die dx] / double($um)}] [expr {[$die dy] / double($um)}]"
        # the first cell other than a buffer on each of early's paths, and what it drives
        proc through {net} {
            set found {}
            foreach iterm [$net getITerms] {
                if {[$iterm isOutputSignal]} continue
                set inst [$iterm getInst]
                if {[regexp {__(buf|clkbuf|dlygate|dlymetal|clkdlybuf)} [[$inst getMaster] getName]]} {
                    foreach output [$inst getITerms] {
                        if {[$output isOutputSignal] && [$output getNet] ne "NULL"} {
                            lappend found {*}[through [$output getNet]]
                        }
                    }
                } else {
                    lappend found $iterm
                }
            }
            return $found
        }
        foreach iterm [through [[$block findBTerm early] getNet]] {
            set inst [$iterm getInst]
            set next {}
            foreach output [$inst getITerms] {
                if {[$output isOutputSignal] && [$output getNet] ne "NULL"} {
                    foreach load [through [$output getNet]] {
                        lappend next [[[$load getInst] getMaster] getName]/[[$load getMTerm] getName]
                    }
                }
            }
            puts "kapwake early [[$inst getMaster] getName]/[[$iterm getMTerm] getName] [lsort -unique $next]"
        }
    }]
    lassign [antennas $log] antenna_nets antenna_pins
    set routing [drc [slurp $logs/5_2_route.log] [slurp $reports/5_route_drc.rpt]]
    if {![regexp -line {^kapwake cells (\d+) (\d+)$} $log -> cells logic]
        || ![regexp -line {^kapwake die (\S+) (\S+)$} $log -> width height]} {
        error "the layout session printed no cell count or die"
    }
    set early [regexp -all -inline -line {^kapwake early (\S+) (.*)$} $log]
    if {![llength $early]} {
        error "the layout session found nothing that early drives"
    }

    set setup [worst $timings setup]
    set hold [worst $timings hold]
    puts "violations = [expr {$routing + $antenna_nets}]"
    puts "setup_slack_ns = [dict get [lindex $setup 1] slack]"
    puts "hold_slack_ns = [dict get [lindex $hold 1] slack]"
    puts "note: violations: $routing from the last detailed route (5_2_route.log, 5_route_drc.rpt), $antenna_nets antenna nets ($antenna_pins pins) from check_antennas on 6_final.odb"
    foreach {kind pair} [list setup $setup hold $hold] {
        lassign $pair corner path
        set others {}
        foreach other $corners {
            lappend others "$other [dict get [dict get $timings $other] $kind slack]"
        }
        puts "note: $kind slack worst at $corner ([join $others {, }] ns), [dict get $path start] to [dict get $path end], path group [dict get $path group] (timing_$corner.rpt, 6_final.odb with 6_final.spef, 5 % derate)"
    }
    puts "note: slow is [file tail [dict get $lib slow]], fast [file tail [dict get $lib fast]]"
    puts "note: $cells instances, $logic of them cells other than fill, tap and decap; die [format %.2f $width] x [format %.2f $height] um"
    set first {}
    foreach {- cell loads} $early {
        dict incr first "$cell -> $loads"
    }
    dict for {path count} $first {
        puts "note: early, buffers aside: $count x $path (6_final.odb)"
    }
    set times [expr {[file readable $out/flow_time.txt] ? [slurp $out/flow_time.txt] : ""}]
    if {[regexp {^(\d+\.\d+) (\d+\.\d+)\s*$} $times -> user system]} {
        puts "note: the flow took [format %.1f $wall] minutes and [format %.1f [expr {($user + $system) / 60}]] CPU-minutes"
    } else {
        puts "note: the flow took [format %.1f $wall] minutes; its CPU time was not measured"
    }
    puts "note: synthesised netlist [file join $results 1_2_yosys.v], final netlist 6_final.v beside it"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr "flow bench: $message"
        exit 1
    }
}
