# Closed loop on transistors at one corner, logic through d_cosim

source [file join [file dirname [info script]] burst.tcl]
source [file join [file dirname [info script]] top.tcl]

set fcw [top::setting KAPWAKE_FCW 24]
set n [top::setting KAPWAKE_N 4]
set bursts [top::setting KAPWAKE_BURSTS 11]
set fine_error [top::setting KAPWAKE_FINE_ERROR 8]
set folder $::env(SIGNOFF_DIR)
set header $::env(SIGNOFF_HEADER)
set vdd $::env(SIGNOFF_VDD)
set root [pwd]
set ref_period $top::ref_period
set target [expr {$fcw / $ref_period}]
set netlist [top::swap_blocks $::env(SIGNOFF_NETLIST) $folder $root [top::setting KAPWAKE_BEHAVIOURAL ""]]

# preset codes from the LDO, bias, DAC and ring alone, then the phase error
lassign [top::preset_codes $folder $header $netlist $vdd $target] coarse fine vn vp
set fine [expr {max(0, min(511, $fine + $fine_error))}]

# Warm start through the registers: the loop takes over from the preset
# codes at the restart gain on the first capture. The first start edge
# comes 1.5 REF periods after the last write. The run stops 10 ns after the
# last burst's capture, so that a rise of locked there is seen, and before
# the next start edge even at N = 2.
lassign [top::warm_start $fcw $n $coarse $fine] writes last_write
set stop [expr {$last_write + (($bursts - 1) * $n + 3) * $ref_period + 10e-9}]
file delete [file join $folder logic.vvp]
file link -symbolic [file join $folder logic.vvp] [file join $root build rtl kapwake_logic.vvp]
set table [file join $folder loop.txt]
set text [top::loop_deck $root $header $netlist $vdd \
    [dict create writes $writes stop $stop vn $vn vp $vp table $table]]
top::ngspice $folder loop $text

set rows [burst::read_table $table]
set found [burst::bursts $rows $fcw $ref_period $vdd $top::vreg]
set figures [burst::figures $found $fcw $ref_period]
set locked_burst [burst::locked_burst $rows $found]
set locked_after [burst::locked_after_captures $rows $found $ref_period]

puts "preset_coarse = $coarse"
puts "preset_fine = $fine"
puts "bursts = [llength $found]"
puts [format "analysis_minutes = %.2f" [expr {$top::analysis_seconds / 60}]]
foreach burst $found locked $locked_after {
    set offset [dict get $burst offset]
    set offset [expr {$offset eq "" ? "none" : [format "%.1f ps" [expr {$offset * 1e12}]]}]
    puts [format "note: burst at %.1f ns: coarse %d fine %d, %d cycles, %.3f MHz, lock point %s, locked %d after its capture" \
        [expr {[dict get $burst start] * 1e9}] [dict get $burst coarse] [dict get $burst fine] \
        [dict get $burst whole] [expr {[dict get $burst frequency] / 1e6}] $offset $locked]
}
dict for {name number} $figures {
    puts "$name = $number"
}

# A loop whose locked output never rose reads one burst past the run.
if {$locked_burst eq ""} {
    puts "note: the logic's locked output never rose in [llength $found] bursts"
    set locked_burst [expr {[llength $found] + 1}]
}
puts "locked_burst = $locked_burst"
