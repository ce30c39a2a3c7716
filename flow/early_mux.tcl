# Yosys, at ORFS's canonicalize step (SYNTH_CANONICALIZE_TCL): the multiplexer
# that early drives in kapwake_select becomes kit mux2 cells before ABC runs.
# Kept as a module alone, the select still went to ABC whole, and ABC's speed
# script merged early's multiplexer with the count's into two gate levels
# (mux2i or nand3b, then o221ai). As cells, the multiplexer stays one level.
set early_mux {A:keep_hierarchy w:early %i %co1:+[S] t:$mux %i}
select -assert-count 1 {*}$early_mux
techmap -map [file join [file dirname [info script]] early_mux.v] {*}$early_mux
