# Tests of the power bench's measurements on signals and netlists with known answers

source [file join [file dirname [info script]] .. benches burst.tcl]
source [file join [file dirname [info script]] .. benches supply.tcl]
source [file join [file dirname [info script]] harness.tcl]

set cases [file join [file dirname [info script]] cases]

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# A square current of high amperes for duty of each period, 40 ps edges,
# from 0 to periods x period, starting low: its corners and uneven points
# between them
proc square {high duty period periods} {
    set points {}
    for {set k 0} {$k < $periods} {incr k} {
        set base [expr {$k * $period}]
        set on [expr {$base + 0.3 * $period}]
        set off [expr {$on + $duty * $period}]
        lappend points [list $base 0.0] [list [expr {$base + 0.11 * $period}] 0.0] \
            [list [expr {$on - 20e-12}] 0.0] [list [expr {$on + 20e-12}] $high] \
            [list [expr {$on + 0.37 * ($off - $on)}] $high] \
            [list [expr {$off - 20e-12}] $high] [list [expr {$off + 20e-12}] 0.0]
    }
    lappend points [list [expr {$periods * $period}] 0.0]
    return [list [lmap point $points {lindex $point 0}] [lmap point $points {lindex $point 1}]]
}

# whole-period averages
set period 160e-9
lassign [square 1e-3 0.25 $period 4] times values
set from 0.05e-9
check "square of 25 % duty averages 0.25 mA" [near [supply::average $times $values $from [expr {$from + 2 * $period}] $period] 0.25e-3 1e-3]
check "a window opening inside a pulse gives the same" [near [supply::average $times $values [expr {0.4 * $period}] [expr {2.4 * $period}] $period] 0.25e-3 1e-3]
check "one period gives the same" [near [supply::average $times $values $from [expr {$from + $period}] $period] 0.25e-3 1e-3]
lassign [square 2e-3 0.5 $period 4] times2 values2
check "square of 50 % duty at 2 mA averages 1 mA" [near [supply::average $times2 $values2 $from [expr {$from + 2 * $period}] $period] 1e-3 1e-3]
check "a factor of 2 is caught" {![near [supply::average $times $values $from [expr {$from + 2 * $period}] $period] 0.5e-3 0.1]}
fails "a window of 1.5 periods is refused" {supply::average $times $values $from [expr {$from + 1.5 * $period}] $period} "*not a whole number*"
fails "a window of half a period is refused" {supply::average $times $values $from [expr {$from + 0.5 * $period}] $period} "*not a whole number*"
fails "a window past the table is refused" {supply::average $times $values $from [expr {$from + 5 * $period}] $period} "*outside the table*"
fails "a garbled value fails" {supply::average {0 1 2} {0 x 1} 0 2 1} "*no number*"
fails "unequal lengths fail" {supply::average {0 1 2} {0 1} 0 2 1} "*values on*"

# tables: missing and garbled
set table [file join [file dirname [info script]] .. build power_test_table.txt]
file mkdir [file dirname $table]
fails "a missing table fails" {burst::read_table $table.none} "no table*"
set handle [open $table w]
puts $handle "time supply\n0 1e-3\n1e-9 garbled\n2e-9 1e-3"
close $handle
fails "a garbled table fails" {burst::read_table $table} "*no number*"
set handle [open $table w]
puts $handle "time supply\n0 1e-3\n1e-9\n2e-9 1e-3"
close $handle
fails "a short row fails" {burst::read_table $table} "*fields*"
file delete $table

# block power: every block pays vdd for its pins' current, the LDO's vreg
# pin carries its output out of the block
set currents [dict create xldo {vdd 200e-6 vreg -150e-6} xring {vreg 100e-6} xout {vdd 10e-6 vreg 20e-6} \
    xcount {vreg 20e-6} xsamp {vreg 10e-6}]
set powers [supply::block_power $currents 1.8]
check "LDO quiescent is vdd x (vdd current less output)" [near [dict get $powers xldo] 90e-6 1e-9]
check "a vreg load pays vdd for its current" [near [dict get $powers xring] 180e-6 1e-9]
check "a block on both rails pays for both" [near [dict get $powers xout] 54e-6 1e-9]
fails "a garbled current fails" {supply::block_power {xring {vreg abc}} 1.8} "*no number*"

set cells {xldo ldo xring ring xout outbuf xcount counter xsamp sampler}
set groups {ldo ldo ring ring outbuf outbuf counter {counter sampler}}
set shares [supply::shares $powers $cells $groups]
check "counter and flop share one figure" [near [dict get $shares counter] 54e-6 1e-9]
fails "an instance with no cell fails" {supply::shares [dict create xbias 1e-6] $cells $groups} "no cell*"
fails "a cell in no share fails" {supply::shares [dict create xbias 1e-6] {xbias bias} $groups} "*0 shares"
fails "a cell in two shares fails" {supply::shares [dict create xring 1e-6] {xring ring} {a ring b ring}} "*2 shares"

# the sum against the supply, both ways
set sum [expr {90e-6 + 180e-6 + 54e-6 + 54e-6}]
check "shares add up to the supply" {[supply::check_sum $shares $sum 0.002] < 1e-9}
fails "a missing block is caught" {supply::check_sum $shares [expr {$sum * 1.1}] 0.002} "*add up*"
fails "an extra share is caught" {supply::check_sum $shares [expr {$sum * 0.9}] 0.002} "*add up*"
fails "no supply power fails" {supply::check_sum $shares 0 0.002} "*positive*"

# the output capacitor's charge: 600 pF losing 1 mV over 320 ns at 1 mW
check "charge error of a falling vreg" [near [supply::charge_error 600e-12 1.8 1.501 1.500 320e-9 1e-3] 3.375e-3 1e-6]
check "charge error of a rising vreg" [near [supply::charge_error 600e-12 1.8 1.500 1.501 320e-9 1e-3] 3.375e-3 1e-6]
fails "no window fails" {supply::charge_error 600e-12 1.8 1.5 1.5 0 1e-3} "*window*"

# locked over a window
set times {0 1e-9 2e-9 3e-9 4e-9 5e-9}
check "locked high over the window" {[supply::high_over $times {0 1.8 1.8 1.8 1.8 0} 0.9 1.5e-9 3.5e-9] == 1}
check "a dip inside the window is caught" {[supply::high_over $times {0 1.8 1.8 0.2 1.8 1.8} 0.9 1.5e-9 4.5e-9] == 0}
check "low at the window's start is caught" {[supply::high_over $times {0 0 1.8 1.8 1.8 1.8} 0.9 1.0e-9 4.5e-9] == 0}
fails "a window past the table fails" {supply::high_over $times {0 1.8 1.8 1.8 1.8 1.8} 0.9 1e-9 6e-9} "*does not cover*"

# probed top
set top {* a top
.subckt kapwake vdd vss a
+ b
xone vdd vss a n1 alpha
xtwo vreg vss n1 b beta
xreg vdd vss vreg reg
.ends kapwake}
lassign [supply::probed_top $top] text probes
check "every supply pin gets a probe" {[llength $probes] == 4}
check "a probe lies between rail and pin" {[string first "vprobe_xone_vdd vdd xone_vdd 0" $text] >= 0}
check "the instance takes the probed pin" {[string first "xtwo xtwo_vreg vss n1 b beta" $text] >= 0}
check "the regulator's output is probed" {[lsearch -exact $probes {xreg reg vreg vprobe_xreg_vreg}] >= 0}
check "the subckt line keeps its continuation" {[string first ".subckt kapwake vdd vss a b" $text] == 0}
fails "an instance with no supply fails" {supply::probed_top ".subckt kapwake vdd vss a\nxone a vss n1 alpha\n.ends"} "*no supply pin"
fails "an instance with parameters fails" {supply::probed_top ".subckt kapwake vdd vss a\nxone vdd vss a alpha w=1\n.ends"} "*no plain instance*"
fails "a top with no .ends fails" {supply::probed_top ".subckt kapwake vdd vss a\nxone vdd vss a alpha"} "*no subcircuit*"
fails "a missing top fails" {supply::probed_top ".subckt other vdd\n.ends"} "*no subcircuit*"

# Verilog to SPICE against the expected netlist
set verilog [slurp [file join $cases power_logic.v]]
set kit [slurp [file join $cases power_cells.spice]]
set expected [string trim [slurp [file join $cases power_logic.sp]]]
set converted [supply::verilog_spice $verilog $kit small]
check "the netlist converts as expected" {[string trim [dict get $converted text]] eq $expected}
check "instances over the hierarchy" {[dict get $converted instances] == 4}
check "MOSFETs through nested cells" {[dict get $converted mosfets] == 14}
check "top ports in order" {[dict get $converted pins] eq {a {b[1]} {b[0]} y z}}

# a kit whose nand2 takes B before A must give another netlist
set swapped [string map {".subckt cell_nand2 A B VGND" ".subckt cell_nand2 B A VGND"} $kit]
set other [string trim [dict get [supply::verilog_spice $verilog $swapped small] text]]
check "a wrong pin order differs from the expected netlist" {$other ne $expected}
check "pins follow the kit's order" {[string first "xu1_gate_x b_1_ a vss" $other] >= 0}

fails "a garbled line fails" {supply::verilog_spice [string map {"cell_inv u2 (" "cell_inv u2 .A"} $verilog] $kit small} "*can't be read*"
fails "an unknown cell fails" {supply::verilog_spice [string map {"cell_inv u2" "cell_xor2 u2"} $verilog] $kit small} "*neither a kit cell nor a module"
fails "an unknown pin fails" {supply::verilog_spice [string map {".Y(y)" ".Y(y), .Q(q)"} $verilog] $kit small} "*lacks"
fails "an unconnected pin fails" {supply::verilog_spice [string map {".A(\\n.1 )," ""} [string map {".A(\\n.1 ),\n" ""} $verilog]] $kit small} "*unconnected"
fails "a bit of no bus fails" {supply::verilog_spice [string map {".B(b\[1\])" ".B(c\[1\])"} $verilog] $kit small} "*no declared bus"
fails "a port of the wrong width fails" {supply::verilog_spice [string map {"{ b\[0\], _0_ }" "b\[0\]"} $verilog] $kit small} "*gets 1"
fails "a missing top fails" {supply::verilog_spice $verilog $kit large} "*no module large"
fails "a missing endmodule fails" {supply::verilog_spice [string range $verilog 0 [string last endmodule $verilog]-1] $kit small} "*no endmodule"
fails "nets that clean to one node fail" {supply::verilog_spice [string map {".Y(y)" ".Y(\\y )" "wire y;" "wire y;\n  wire \\y ;"} $verilog] $kit small} "*both become*"

# lean device subcircuits: a device with three bins, cells of two sizes
set models {* models
.subckt  dev_n  d g s b  mult=1
.param  l = 1 w = 1
Mdev_n  d g s b nmodel l = {l} w = {w}
.model nmodel.1 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-6 wmin = 1E-6
+ wmax = 1E-5 vth0 = 0.5
.model nmodel.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4E-7
+ wmax = 1E-6 vth0 = 0.4
.model nmodel.3 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 1E-6
+ wmax = 1E-5 vth0 = 0.3
.ends
.subckt  dev_p  d g s b  mult=1
Mdev_p  d g s b pmodel l = {l} w = {w}
.model pmodel.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4E-7
+ wmax = 1E-5
.ends
}
set cells {* cells
.subckt cell_a A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=650000u l=150000u
.ends
.subckt cell_b A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2 l=1.5
.ends
}
set models [string map {dev_n sky130_fd_pr__nfet_01v8 dev_p sky130_fd_pr__pfet_01v8_hvt} $models]
set lean [supply::lean_cells $cells $models {cell_a} lean_]
check "lean keeps the bin that 0.42 by 0.15 um selects" {[string first "nmodel.2" $lean] >= 0}
check "lean drops the bins that it can't select" {[string first "nmodel.1" $lean] < 0 && [string first "nmodel.3" $lean] < 0}
check "lean renames the device subcircuit" {[regexp -line {^\.subckt\s+lean_sky130_fd_pr__nfet_01v8\s} $lean]}
check "lean points the cell at it" {[string first "X0 Y A VGND VNB lean_sky130_fd_pr__nfet_01v8 w=420000u l=150000u" $lean] >= 0}
check "lean keeps the cell's other device" {[string first "lean_sky130_fd_pr__pfet_01v8_hvt w=650000u" $lean] >= 0}
set both [supply::lean_cells $cells $models {cell_a cell_b} lean_]
check "a second size keeps its own bin" {[string first "nmodel.1" $both] >= 0 && [string first "nmodel.2" $both] >= 0 && [string first "nmodel.3" $both] < 0}
check "lean numbers scale with their suffix" {abs([supply::number 420000u] - 0.42) < 1e-12 && [supply::number 1.05] == 1.05}
fails "a size that no bin holds fails" {supply::lean_cells [string map {l=1.5 l=5} $cells] $models {cell_b} lean_} "*no model bin*"
fails "a missing cell fails" {supply::lean_cells $cells $models {cell_c} lean_} "*no cell cell_c"
fails "a bin without lmax fails" {supply::lean_cells $cells [string map {"lmax = 1E-6 wmin = 4E-7" "wmin = 4E-7"} $models] {cell_a} lean_} "*gives no lmax"
fails "a device without w fails" {supply::lean_cells [string map {"w=420000u l=150000u" "l=150000u"} $cells] $models {cell_a} lean_} "*gives no w and l"
fails "a garbled size fails" {supply::lean_cells [string map {w=420000u w=4x2} $cells] $models {cell_a} lean_} "*is no number"

# the kit's flop, inverter and nand2 on lean subcircuits draw exactly the
# charge that they draw on the kit's own (ngspice, tt models)
set pdk $::env(PDK_ROOT)/sky130A
set kit_text [slurp $pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
set fet [slurp $pdk/libs.tech/combined/continuous/models_fet.spice]
set folder [file join [file dirname [info script]] .. build power_test]
file mkdir $folder
set handle [open $folder/lean.sp w]
puts $handle [supply::lean_cells $kit_text $fet {sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1} lean_]
close $handle
set charges {}
foreach cells [list $pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice $folder/lean.sp] {
    set handle [open $folder/charge.sp w]
    puts $handle "lean cell charge
.lib \"$pdk/libs.tech/combined/sky130.lib.spice\" tt
.include \"$cells\"
vdd vdd 0 1.8
vck ck 0 pulse(0 1.8 1n 100p 100p 10n 20n)
vd d 0 pulse(0 1.8 3n 100p 100p 20n 40n)
vr r 0 1.8
x1 ck d r 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1
x2 q 0 0 vdd vdd qb sky130_fd_sc_hd__inv_1
x3 qb ck 0 0 vdd vdd y sky130_fd_sc_hd__nand2_1
.control
set num_threads=1
tran 10p 80n
meas tran charge integ i(vdd) from=0 to=80n
print charge
.endc
.end"
    close $handle
    catch {exec ngspice -b $folder/charge.sp 2>@1} output
    lappend charges [expr {[regexp -line {^charge = (\S+)$} $output -> value] ? $value : ""}]
}
check "the kit's cells draw charge in the run" {[string is double -strict [lindex $charges 0]] && [lindex $charges 0] < -1e-14}
check "lean cells draw the same charge" {[lindex $charges 0] eq [lindex $charges 1]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
