# Supply measurements of the power bench

namespace eval supply {
    variable rails {vdd vreg}
    variable period_tolerance 1e-3
}

# Value of a piecewise-linear signal at t, from sorted times
proc supply::sample {times values t} {
    set count [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time [format %.6g $t] s lies outside the table"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Mean of a piecewise-linear signal from `from` to `to`, which must span a
# whole number (one or more) of periods and lie inside the table.
proc supply::average {times values from to period} {
    variable period_tolerance
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "a signal of [llength $values] values on [llength $times] times"
    }
    foreach value [concat $times $values] {
        if {![string is double -strict $value]} {
            error "'$value' is no number"
        }
    }
    if {$period <= 0 || $to <= $from} {
        error "window [format %.6g $from] to [format %.6g $to] s with period [format %.6g $period] s"
    }
    set periods [expr {($to - $from) / $period}]
    if {round($periods) < 1 || abs($periods - round($periods)) > $period_tolerance} {
        error [format "a window of %.4f periods is not a whole number of periods" $periods]
    }
    set previous_t $from
    set previous_v [sample $times $values $from]
    set sum 0.0
    foreach t $times v $values {
        if {$t <= $from} {
            continue
        }
        if {$t >= $to} {
            break
        }
        set sum [expr {$sum + ($t - $previous_t) * ($v + $previous_v) / 2}]
        set previous_t $t
        set previous_v $v
    }
    set last [sample $times $values $to]
    set sum [expr {$sum + ($to - $previous_t) * ($last + $previous_v) / 2}]
    return [expr {$sum / ($to - $from)}]
}

# The analog top with a 0 V source in series with every supply pin. Returns
# the subcircuit's text and one {instance cell rail source} a probe. The
# instance lines are read from the top itself, so the probes follow it.
proc supply::probed_top {text {name kapwake}} {
    variable rails
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set done 0
    set body {}
    set probes {}
    set instances {}
    foreach line $lines {
        set words [regexp -inline -all {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            lappend body [join $words " "]
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set done 1
            break
        }
        if {$first eq "" || [string match {\**} $first]} {
            continue
        }
        if {![string match x* $first] || [llength $words] < 3 || [string first = $line] >= 0} {
            error "the top's line '$line' is no plain instance line"
        }
        set instance [lindex $words 0]
        set cell [lindex $words end]
        set nodes [lrange $words 1 end-1]
        lappend instances $instance
        set probed {}
        foreach node $nodes {
            if {$node in $rails} {
                set pin ${instance}_$node
                if {$pin ni $probed} {
                    set source vprobe_$pin
                    lappend body "$source $node $pin 0"
                    lappend probes [list $instance $cell $node $source]
                    lappend probed $pin
                }
                lappend replaced $pin
            } else {
                lappend replaced $node
            }
        }
        if {![llength $probed]} {
            error "instance $instance of the top has no supply pin"
        }
        lappend body "$instance [join $replaced " "] $cell"
        unset replaced
    }
    if {!$done} {
        error "no subcircuit $name with its .ends in the top"
    }
    if {[llength [lsort -unique $instances]] != [llength $instances]} {
        error "the top names an instance twice"
    }
    lappend body ".ends $name"
    return [list [join $body \n] $probes]
}

# Power of each block (W) from the mean current into each of its supply
# pins: currents is a dict of instance to a dict of rail to amperes. Every
# block is charged vdd times the sum of its pins' currents. A load on vreg
# pays vdd for its vreg current, since the LDO's pass device takes it from
# vdd; the LDO's own vreg pin carries its output current out of the block,
# which leaves its quiescent draw.
proc supply::block_power {currents vdd} {
    set result [dict create]
    dict for {instance pins} $currents {
        set sum 0.0
        dict for {rail current} $pins {
            if {![string is double -strict $current]} {
                error "current '$current' of $instance on $rail is no number"
            }
            set sum [expr {$sum + $current}]
        }
        dict set result $instance [expr {$vdd * $sum}]
    }
    return $result
}

# Shares (W) grouped by name: groups is a dict of share name to the cells
# it charges; every instance must fall in exactly one group.
proc supply::shares {powers cells groups} {
    set result [dict create]
    dict for {share members} $groups {
        dict set result $share 0.0
    }
    dict for {instance watts} $powers {
        if {![dict exists $cells $instance]} {
            error "no cell for instance $instance"
        }
        set cell [dict get $cells $instance]
        set found {}
        dict for {share members} $groups {
            if {$cell in $members} {
                lappend found $share
            }
        }
        if {[llength $found] != 1} {
            error "cell $cell falls in [llength $found] shares"
        }
        dict set result $found [expr {[dict get $result $found] + $watts}]
    }
    return $result
}

# The shares must add up to the power from the supply source within
# tolerance (a fraction of it)
proc supply::check_sum {shares total tolerance} {
    set sum 0.0
    dict for {name watts} $shares {
        set sum [expr {$sum + $watts}]
    }
    if {$total <= 0} {
        error [format "the supply gives %.4g W, not a positive power" $total]
    }
    set error [expr {abs($sum - $total) / $total}]
    if {$error > $tolerance} {
        error [format "the shares add up to %.4f mW against %.4f mW from the supply (%.2f %%)" \
            [expr {$sum * 1e3}] [expr {$total * 1e3}] [expr {$error * 100}]]
    }
    return $error
}

# Share of the total (W) that the output capacitor's change of charge
# (capacitance F, vreg at the window's start and end) makes up over the window
proc supply::charge_error {capacitance vdd start end window total} {
    if {$window <= 0 || $total <= 0} {
        error "charge error over a window of $window s at $total W"
    }
    return [expr {abs($capacitance * ($start - $end) * $vdd / $window) / $total}]
}

# 1 when every sample of a logic signal from `from` to `to` is above level
proc supply::high_over {times values level from to} {
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "the table does not cover [format %.6g $from] to [format %.6g $to] s"
    }
    if {[sample $times $values $from] <= $level || [sample $times $values $to] <= $level} {
        return 0
    }
    foreach t $times v $values {
        if {$t > $from && $t < $to && $v <= $level} {
            return 0
        }
    }
    return 1
}

# Cells of a kit SPICE library: a dict of cell name to its pins in order
# and the models or cells of its parts.
proc supply::kit_cells {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set cells [dict create]
    set current ""
    foreach line $lines {
        set words [regexp -inline -all {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            dict set cells $current [dict create pins [lrange $words 2 end] parts {}]
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string match x* $first]} {
            set model [lindex [lsearch -all -inline -not -regexp [lrange $words 1 end] =] end]
            dict with cells $current {
                lappend parts $model
            }
        }
    }
    return $cells
}

# MOSFETs of a kit cell, through the cells that it instantiates
proc supply::mosfets {cells name depth} {
    if {$depth > 8} {
        error "kit cell $name nests too deep"
    }
    set count 0
    foreach part [dict get $cells $name parts] {
        if {[regexp {^sky130_fd_pr__[np]fet} $part]} {
            incr count
        } elseif {[string match sky130_fd_pr__* $part]} {
            continue
        } elseif {[dict exists $cells $part]} {
            incr count [mosfets $cells $part [expr {$depth + 1}]]
        } else {
            error "kit cell $name uses '$part', which is neither a MOSFET nor a kit cell"
        }
    }
    return $count
}

# SPICE node name of a Verilog net (a scalar, an escaped name, or a bit)
proc supply::node {name} {
    set clean [regsub -all {[^A-Za-z0-9_]} [string trimleft $name \\] _]
    return [string tolower $clean]
}

# Verilog statements with comments and attributes removed; escaped names
# keep the space that ends them
proc supply::statements {text} {
    regsub -all {\(\*.*?\*\)} $text " " text
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text " " text
    set result {}
    set statement ""
    set escaped 0
    foreach char [split $text ""] {
        if {$escaped} {
            append statement $char
            if {[string is space $char]} {
                set escaped 0
            }
            continue
        }
        if {$char eq "\\"} {
            set escaped 1
            append statement $char
        } elseif {$char eq ";"} {
            lappend result [string trim $statement]
            set statement ""
        } else {
            append statement $char
        }
    }
    set rest [string trim $statement]
    foreach word [regexp -inline -all {\S+} $rest] {
        if {$word ne "endmodule"} {
            error "the netlist ends in '$rest' with no ';'"
        }
        lappend result endmodule
    }
    # endmodule carries no ';', so it heads the statement after it
    set split {}
    foreach item $result {
        while {[regexp {^endmodule\s*(.*)$} $item -> after]} {
            lappend split endmodule
            set item [string trim $after]
        }
        if {$item ne ""} {
            lappend split $item
        }
    }
    return $split
}

# One Verilog expression of a connection as a list of net bits, most
# significant first: a scalar, an escaped name, a bit, a whole bus, a
# constant or a concatenation of these. Buses is a dict of declared bus
# to its bit list.
proc supply::bits {expression buses} {
    set expression [string trim $expression]
    if {$expression eq ""} {
        return {}
    }
    if {[regexp {^\{(.*)\}$} $expression -> inner]} {
        set result {}
        foreach part [split_list $inner] {
            lappend result {*}[bits $part $buses]
        }
        return $result
    }
    if {[regexp {^1'b([01])$} $expression -> value]} {
        return [list [expr {$value ? "1'b1" : "1'b0"}]]
    }
    if {[regexp {^(\d+)'b([01]+)$} $expression -> width value] && [string length $value] == $width} {
        return [lmap bit [split $value ""] {expr {$bit ? "1'b1" : "1'b0"}}]
    }
    if {[regexp {^\\\S+$} $expression]} {
        return [list $expression]
    }
    if {[regexp {^([A-Za-z_][A-Za-z0-9_$]*)\s*\[\s*(\d+)\s*\]$} $expression -> name index]} {
        if {![dict exists $buses $name] || "$name\[$index\]" ni [dict get $buses $name]} {
            error "bit $expression of no declared bus"
        }
        return [list "$name\[$index\]"]
    }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $expression]} {
        if {[dict exists $buses $expression]} {
            return [dict get $buses $expression]
        }
        return [list $expression]
    }
    error "connection '$expression' can't be read"
}

# Comma-separated items at the top level of a connection list
proc supply::split_list {text} {
    set items {}
    set depth 0
    set item ""
    set escaped 0
    foreach char [split $text ""] {
        if {$escaped} {
            append item $char
            if {[string is space $char]} {
                set escaped 0
            }
            continue
        }
        switch -- $char {
            "\\" { set escaped 1; append item $char }
            "(" - "\{" { incr depth; append item $char }
            ")" - "\}" { incr depth -1; append item $char }
            "," {
                if {$depth == 0} {
                    lappend items [string trim $item]
                    set item ""
                } else {
                    append item $char
                }
            }
            default { append item $char }
        }
    }
    if {[string trim $item] ne ""} {
        lappend items [string trim $item]
    }
    return $items
}

# Bits of a declaration range [msb:lsb], in the order written
proc supply::range_bits {name range} {
    if {$range eq ""} {
        return [list $name]
    }
    if {![regexp {^\[\s*(\d+)\s*:\s*(\d+)\s*\]$} $range -> msb lsb]} {
        error "range $range of $name can't be read"
    }
    set result {}
    set step [expr {$msb >= $lsb ? -1 : 1}]
    for {set k $msb} {$k != $lsb + $step} {incr k $step} {
        lappend result "$name\[$k\]"
    }
    return $result
}

# Flat or hierarchical structural Verilog of kit cells (as Yosys writes it)
# to SPICE: one .subckt a module, pins in its port order with buses most
# significant bit first, then vdd and vss. Kit cells take their pins in the
# order of the kit's .subckt line, VPWR and VPB on vdd and VGND and VNB on
# vss. Constants go to the rails. Returns a dict: text, top, pins (Verilog
# bit names of the top's ports), cells (instances of kit cells by name),
# instances and mosfets (over the whole hierarchy below top).
proc supply::verilog_spice {verilog kit top} {
    set modules [dict create]
    set module ""
    foreach statement [statements $verilog] {
        regsub -all {\s+} $statement " " flat
        if {$flat eq "endmodule"} {
            if {$module eq ""} {
                error "endmodule outside a module"
            }
            dict set modules $module $body
            set module ""
            continue
        }
        if {[regexp {^module (\\\S+|[A-Za-z_][A-Za-z0-9_$]*) ?\((.*)\)$} $flat -> name ports]} {
            if {$module ne ""} {
                error "module $name inside module $module"
            }
            set module $name
            set body [dict create ports [lmap port [split_list $ports] {string trim $port}] \
                directions {} buses {} instances {}]
            continue
        }
        if {$module eq ""} {
            error "statement outside a module: '[string range $flat 0 80]'"
        }
        if {[regexp {^(input|output|inout|wire) ?(\[\s*\d+\s*:\s*\d+\s*\])? ?(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)$} \
                $flat -> kind range name]} {
            set bitlist [range_bits $name $range]
            if {$range ne ""} {
                dict set body buses $name $bitlist
            }
            if {$kind ne "wire"} {
                dict set body directions $name $kind
            }
            continue
        }
        if {[regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*) (\\\S+|[A-Za-z_][A-Za-z0-9_$]*) ?\((.*)\)$} \
                $flat -> cell instance connections]} {
            set pins [dict create]
            foreach item [split_list $connections] {
                if {![regexp {^\.([A-Za-z_][A-Za-z0-9_]*) ?\((.*)\)$} $item -> pin expression]} {
                    error "instance $instance: connection '$item' is not by name"
                }
                if {[dict exists $pins $pin]} {
                    error "instance $instance connects $pin twice"
                }
                dict set pins $pin [string trim $expression]
            }
            dict with body {
                lappend instances [list $cell $instance $pins]
            }
            continue
        }
        error "line '[string range $flat 0 80]' can't be read"
    }
    if {$module ne ""} {
        error "module $module has no endmodule"
    }
    if {![dict exists $modules $top]} {
        error "the netlist has no module $top"
    }

    set cells [kit_cells $kit]
    set spice {}
    foreach name [dict keys $modules] {
        set body [dict get $modules $name]
        set buses [dict get $body buses]
        set port_bits {}
        foreach port [dict get $body ports] {
            if {![dict exists $body directions $port]} {
                error "port $port of module $name has no direction"
            }
            lappend port_bits {*}[bits $port $buses]
        }
        dict set modules $name port_bits $port_bits
    }

    # node names must stay distinct after cleaning
    set children [dict create]
    set lines {}
    set counts [dict create]
    foreach name [dict keys $modules] {
        set body [dict get $modules $name]
        set buses [dict get $body buses]
        set map [dict create 1'b0 vss 1'b1 vdd]
        set used [dict create vss 1'b0 vdd 1'b1]
        set node_of [list apply {{map used net} {
            upvar 1 $map m $used u
            if {[dict exists $m $net]} {
                return [dict get $m $net]
            }
            set clean [supply::node $net]
            if {[dict exists $u $clean]} {
                error "nets [dict get $u $clean] and $net both become node $clean"
            }
            dict set m $net $clean
            dict set u $clean $net
            return $clean
        }} map used]
        set pins [lmap bit [dict get $body port_bits] {{*}$node_of $bit}]
        lappend lines ".subckt [node $name] [join $pins " "] vdd vss"
        set instance_names [dict create]
        foreach item [dict get $body instances] {
            lassign $item cell instance connections
            set xname x[node $instance]
            if {[dict exists $instance_names $xname]} {
                error "instances $instance and [dict get $instance_names $xname] both become $xname"
            }
            dict set instance_names $xname $instance
            if {[dict exists $cells $cell]} {
                set order {}
                foreach pin [dict get $cells $cell pins] {
                    switch -- $pin {
                        VPWR - VPB { lappend order vdd }
                        VGND - VNB { lappend order vss }
                        default {
                            if {![dict exists $connections $pin]} {
                                error "instance $instance of $cell leaves pin $pin unconnected"
                            }
                            set netbits [bits [dict get $connections $pin] $buses]
                            if {[llength $netbits] != 1} {
                                error "instance $instance of $cell: pin $pin takes [llength $netbits] bits"
                            }
                            lappend order [{*}$node_of [lindex $netbits 0]]
                        }
                    }
                }
                foreach pin [dict keys $connections] {
                    if {$pin ni [dict get $cells $cell pins] || $pin in {VPWR VPB VGND VNB}} {
                        error "instance $instance connects $pin, which kit cell $cell lacks"
                    }
                }
                lappend lines "$xname [join $order " "] $cell"
                dict incr counts $cell
            } elseif {[dict exists $modules $cell]} {
                set order {}
                set sub [dict get $modules $cell]
                foreach port [dict get $sub ports] {
                    set width [llength [bits $port [dict get $sub buses]]]
                    if {![dict exists $connections $port]} {
                        error "instance $instance of $cell leaves port $port unconnected"
                    }
                    set netbits [bits [dict get $connections $port] $buses]
                    if {[llength $netbits] != $width} {
                        error "instance $instance of $cell: port $port of $width bits gets [llength $netbits]"
                    }
                    foreach bit $netbits {
                        lappend order [{*}$node_of $bit]
                    }
                }
                foreach port [dict keys $connections] {
                    if {$port ni [dict get $sub ports]} {
                        error "instance $instance connects $port, which module $cell lacks"
                    }
                }
                lappend lines "$xname [join $order " "] vdd vss [node $cell]"
                dict lappend children $name $cell
            } else {
                error "instance $instance is of $cell, which is neither a kit cell nor a module"
            }
        }
        lappend lines ".ends [node $name]" ""
        dict set modules $name cell_counts $counts
        set counts [dict create]
    }

    # totals over the hierarchy below top
    set totals [dict create]
    set stack [list $top]
    set depth 0
    while {[llength $stack]} {
        if {[incr depth] > 1000} {
            error "the module hierarchy does not end"
        }
        set name [lindex $stack 0]
        set stack [lrange $stack 1 end]
        dict for {cell count} [dict get $modules $name cell_counts] {
            dict incr totals $cell $count
        }
        if {[dict exists $children $name]} {
            lappend stack {*}[dict get $children $name]
        }
    }
    set instances 0
    set mosfets 0
    dict for {cell count} $totals {
        incr instances $count
        incr mosfets [expr {$count * [mosfets $cells $cell 0]}]
    }
    return [dict create text [join $lines \n] top [node $top] pins [dict get $modules $top port_bits] \
        cells $totals instances $instances mosfets $mosfets]
}

# A SPICE number as the kit writes it (420000u, 1.05, 1e-6)
proc supply::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa unit]} {
        error "'$text' is no number"
    }
    set value [expr {double($mantissa)}]
    if {$unit ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $unit]]}]
    }
    return $value
}

# Lines with continuations joined
proc supply::joined {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Kit cells for a long run of many of them. Each kit MOSFET is a subcircuit
# that holds every model bin of its device (48 for nfet_01v8), and ngspice
# copies them for every instance, about 0.67 MB a MOSFET. The cells named in
# names are written out again with each such MOSFET pointing at a copy of
# its subcircuit, renamed prefix + device, that keeps only the bins which
# the cells' own lengths and widths fall in. ngspice then picks the same bin
# from fewer. Devices that the model text does not hold as such a subcircuit
# stay as they are. scale is the models' option scale (1e-6 in the kit).
# Returns the text of the renamed subcircuits and cells.
proc supply::lean_cells {kit_text models_text names prefix {scale 1e-6}} {
    # the cells' own lines
    set bodies [dict create]
    set current ""
    foreach line [joined $kit_text] {
        set words [regexp -inline -all {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            dict set bodies $current [list $line]
        } elseif {$current ne ""} {
            dict lappend bodies $current $line
            if {$first eq ".ends"} {
                set current ""
            }
        }
    }

    # every MOSFET's device, length and width
    set geometries [dict create]
    foreach name $names {
        if {![dict exists $bodies $name]} {
            error "the kit has no cell $name"
        }
        foreach line [dict get $bodies $name] {
            set words [regexp -inline -all {\S+} $line]
            if {![string match -nocase x* [lindex $words 0]]} continue
            set device [lindex [lsearch -all -inline -not [lrange $words 1 end] *=*] end]
            if {![regexp {^sky130_fd_pr__[np]fet} $device]} continue
            set values [dict create]
            foreach word $words {
                if {[regexp {^([wl])=(\S+)$} [string tolower $word] -> key value]} {
                    dict set values $key [expr {[number $value] * $scale}]
                }
            }
            if {![dict exists $values w] || ![dict exists $values l]} {
                error "cell $name: '$line' gives no w and l"
            }
            dict lappend geometries $device [list [dict get $values l] [dict get $values w]]
        }
    }

    # each device's subcircuit with the bins that its geometries select
    set lean {}
    set renamed [dict create]
    dict for {device sizes} $geometries {
        if {![regexp -nocase -line -indices "^\\.subckt\\s+$device\\s" $models_text found]} {
            continue
        }
        set first [lindex $found 0]
        set last [string first "\n.ends" $models_text $first]
        if {$last < 0} {
            error "the subcircuit of $device has no end"
        }
        set body [string range $models_text $first [expr {$last + 5}]]
        set parts [regexp -all -inline -indices -line {^\.model\s} $body]
        if {![llength $parts]} {
            error "the subcircuit of $device holds no model"
        }
        set head [string range $body 0 [expr {[lindex $parts 0 0] - 1}]]
        set ends [string range $body [string last .ends $body] end]
        set kept {}
        set starts [lmap part $parts {lindex $part 0}]
        lappend starts [string last .ends $body]
        for {set k 0} {$k < [llength $parts]} {incr k} {
            set model [string range $body [lindex $starts $k] [expr {[lindex $starts [expr {$k + 1}]] - 1}]]
            set bounds {}
            foreach key {lmin lmax wmin wmax} {
                if {![regexp -nocase "\\m$key\\s*=\\s*(\\S+)" $model -> value]} {
                    error "a model bin of $device gives no $key"
                }
                lappend bounds [number $value]
            }
            lassign $bounds lmin lmax wmin wmax
            foreach size $sizes {
                lassign $size l w
                if {$l >= $lmin * (1 - 1e-9) && $l <= $lmax * (1 + 1e-9)
                    && $w >= $wmin * (1 - 1e-9) && $w <= $wmax * (1 + 1e-9)} {
                    append kept $model
                    break
                }
            }
        }
        if {$kept eq ""} {
            error "no model bin of $device holds the cells' sizes"
        }
        regsub -nocase "^(\\.subckt\\s+)$device" $head "\\1$prefix$device" head
        lappend lean "$head$kept$ends"
        dict set renamed $device $prefix$device
    }

    # the cells, pointing at the renamed subcircuits
    foreach name $names {
        foreach line [dict get $bodies $name] {
            set words [regexp -inline -all {\S+} $line]
            if {[string match -nocase x* [lindex $words 0]]} {
                set index [lsearch -exact $words [lindex [lsearch -all -inline -not [lrange $words 1 end] *=*] end]]
                set device [lindex $words $index]
                if {[dict exists $renamed $device]} {
                    set line [join [lreplace $words $index $index [dict get $renamed $device]] " "]
                }
            }
            lappend lean $line
        }
    }
    return [join $lean \n]
}
