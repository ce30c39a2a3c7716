* area test netlist: known device areas

.subckt leaf a b vss wn=1
xn a b vss vss sky130_fd_pr__nfet_01v8 w={2*wn} l=0.42 nf=1 $ 2 wn x 1 um
.ends leaf

.subckt block a b vss
xr a b vss sky130_fd_pr__res_high_po_1p41 l=100 ; 141 um2
xc a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=5 m=3 ; 150 um2
xleaf1 a b vss leaf wn=3 ; 6 um2
xleaf2 a b vss leaf m=2 ; 2 x 2 um2
cwire a vss 2f
.ends block
