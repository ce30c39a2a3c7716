* phasegen, behavioural: window flop, run drive, preset drive and the clear in XSPICE gates

.subckt phasegen vreg vss ref preset arm hold pre preb run runb win clr
ain [ref preset arm hold] [ref_d preset_d arm_d hold_d] pg_in

* window on the REF rising edge, D = arm
awin arm_d ref_d NULL NULL win_d winb_d pg_flop
arun [win_d hold_d] run_d pg_or
arunb run_d runb_d pg_inv
apre preset_d pre_d pg_buf
apreb preset_d preb_d pg_inv

* The clear is delayed 300 ps so that a capture on the same REF edge reads the count first.
aclr [arm_d ~ref_d ~win_d] clr_d pg_clear

aout [pre_d preb_d run_d runb_d win_d clr_d] [pre preb run runb win clr] pg_out

* input loads
cref ref vss 5f
cpreset preset vss 2f
carm arm vss 2f
chold hold vss 2f

.model pg_in adc_bridge in_low=0.75 in_high=0.75 rise_delay=5p fall_delay=5p
.model pg_flop d_dff clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p
.model pg_or d_or rise_delay=20p fall_delay=20p
.model pg_inv d_inverter rise_delay=10p fall_delay=10p
.model pg_buf d_buffer rise_delay=10p fall_delay=10p
.model pg_clear d_and rise_delay=300p fall_delay=300p
.model pg_out dac_bridge out_low=0 out_high=1.5 out_undef=0.75 t_rise=20p t_fall=20p
.ends phasegen
