.subckt _paramod_pair_width_2 in_1_ in_0_ out vdd vss
xu0 in_1_ in_0_ vss vss vdd vdd out cell_nand2
.ends _paramod_pair_width_2

.subckt small a b_1_ b_0_ y z vdd vss
xu1_gate_x a b_1_ vss vss vdd vdd n_1 cell_nand2
xu2 n_1 vss vss vdd vdd y cell_inv
xu3 vdd vss vss vdd vdd _0_ cell_buf
xsub_pair b_0_ _0_ z vdd vss _paramod_pair_width_2
.ends small
