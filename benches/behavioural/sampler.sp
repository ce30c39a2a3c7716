* sampler, behavioural: early/late flop on fclk with the replica delay on D

* The 75 ps replica matches the behavioural path from win through run and the ring's
* start to edge 0, so the loop locks edge FCW one REF period after edge 0.
.subckt sampler vreg vss fclk win clr repa repb repy early
ain [fclk win clr] [fclk_d win_d clr_d] sp_in
areplica win_d window_d sp_replica
aflop window_d fclk_d NULL clr_d early_d lateb_d sp_flop
aout [early_d] [early] sp_out

* input loads
cfclk fclk vss 2f
cwin win vss 2f
cclr clr vss 2f
* replica ports held as with the window low
rrepa repa vss 1k
rrepb repb vreg 1k
crepy repy vss 2f

.model sp_in adc_bridge in_low=0.75 in_high=0.75 rise_delay=5p fall_delay=5p
.model sp_replica d_buffer rise_delay=75p fall_delay=75p
.model sp_flop d_dff clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p
.model sp_out dac_bridge out_low=0 out_high=1.5 out_undef=0.75 t_rise=20p t_fall=20p
.ends sampler
