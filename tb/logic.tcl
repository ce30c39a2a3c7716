#!/usr/bin/env tclsh
# Logic bench: the RTL in Icarus under cocotb, closed around the model, then the reset test
#
#     tclsh tb/logic.tcl ?RTL_FILE ...?
#
# The files default to rtl/*.sv. KAPWAKE_LOGIC_CASE, a regular expression,
# picks cases by name. The script exits non-zero only when a simulation can't
# be built or run, or stops before its summary.

proc fail {message} {
    puts stderr "logic bench: $message"
    exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
set out [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""
               ? $::env(SIGNOFF_DIR) : [file join $root build logic]}]
set out [file normalize $out]
file mkdir $out
set python $root/build/venv/bin/python

# tools
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}
if {![file executable $python]} {
    fail "$python not found (make venv)"
}
set query {
import cocotb_tools.config as config, find_libpython
print(config.lib_entry("vpi", "icarus"))
print(find_libpython.find_libpython())
print(config.pygpi_entry_point())
}
if {[catch {exec $python -c $query} found]} {
    fail "cocotb is not usable: $found"
}
lassign [split $found \n] vpi libpython entry
if {$libpython eq "None" || ![file exists $vpi]} {
    fail "cocotb's VPI module or libpython is missing"
}

# build
set sources [lmap source $argv {file normalize $source}]
cd $root
if {![llength $sources]} {
    set sources [lsort [glob -nocomplain rtl/*.sv]]
}
if {![llength $sources]} {
    fail "no RTL in rtl/"
}
foreach source $sources {
    if {![file readable $source]} {
        fail "$source is missing"
    }
}
if {[catch {exec iverilog -g2012 -s kapwake_logic -o $out/logic.vvp {*}$sources 2>@1} message]} {
    fail "iverilog: $message"
}

# cases
set ::env(COCOTB_TOPLEVEL) kapwake_logic
set ::env(TOPLEVEL_LANG) verilog
set ::env(COCOTB_TEST_MODULES) test_logic
set ::env(COCOTB_RESULTS_FILE) $out/results.xml
set ::env(COCOTB_ANSI_OUTPUT) 0
set ::env(COCOTB_RANDOM_SEED) 1
set ::env(PYGPI_PYTHON_BIN) $python
set ::env(GPI_USERS) "$libpython;$entry"
set ::env(PYTHONPATH) "$root/tb:$root/model"

set figures {}
set closing ""
set channel [open [list | vvp -n -m $vpi $out/logic.vvp -none 2>@1] r]
while {[gets $channel line] >= 0} {
    puts $line
    if {[regexp {^failures = (\d+)$} $line -> value]} {
        lappend figures $value
    } elseif {[regexp {^\d+ passed, \d+ failed$} $line]} {
        set closing $line
    }
}
if {[catch {close $channel} message]} {
    fail "the simulation stopped: $message"
}

# A simulation that died early prints no summary, and must not read as a pass.
if {[llength $figures] != 1 || $closing eq ""} {
    fail "the cases ended without their summary"
}

# reset test
if {![file exists tb/reset_test.tcl]} {
    fail "tb/reset_test.tcl is missing"
}
if {[catch {exec tclsh tb/reset_test.tcl {*}$sources >@stdout 2>@stderr}]} {
    fail "the reset test did not run to its end"
}
