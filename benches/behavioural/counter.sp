* counter, behavioural: ripple counter, enable, arm and output gate in XSPICE gates

.subckt counter vreg vss out win clr l0 l1 l2 l3 l4 l5 clkg fclk hold q0 q1 q2 q3 q4 q5
ain [out win clr l0 l1 l2 l3 l4 l5] [out_d win_d clr_d l0_d l1_d l2_d l3_d l4_d l5_d] ct_in
aoutb out_d outb_d ct_inv

* enable, arm and gate change on falling ring edges
aen win_d outb_d NULL clr_d en_d enb_d ct_flop
aarm equal_d outb_d NULL clr_d armq_d armqb_d ct_flop
agate gate_next_d outb_d clr_d NULL gate_d gateb_d ct_flop
anext [gate_d ~equal_d] gate_next_d ct_and

* ripple counter on out AND en
acount [out_d en_d] count_clk_d ct_and
aone one_d ct_one
at0 one_d count_clk_d NULL clr_d q0_d q0b_d ct_toggle
at1 one_d q0b_d NULL clr_d q1_d q1b_d ct_toggle
at2 one_d q1b_d NULL clr_d q2_d q2b_d ct_toggle
at3 one_d q2b_d NULL clr_d q3_d q3b_d ct_toggle
at4 one_d q3b_d NULL clr_d q4_d q4b_d ct_toggle
at5 one_d q4b_d NULL clr_d q5_d q5b_d ct_toggle

* count == last
ax0 [q0_d l0_d] e0_d ct_xnor
ax1 [q1_d l1_d] e1_d ct_xnor
ax2 [q2_d l2_d] e2_d ct_xnor
ax3 [q3_d l3_d] e3_d ct_xnor
ax4 [q4_d l4_d] e4_d ct_xnor
ax5 [q5_d l5_d] e5_d ct_xnor
aequal [e0_d e1_d e2_d e3_d e4_d e5_d] equal_d ct_and

* outputs
aout [en_d q0_d q1_d q2_d q3_d q4_d q5_d gate_d armq_d] [hold q0 q1 q2 q3 q4 q5 gate armq] ct_out

* The output and arm gates multiply out itself, because an adc_bridge moves an edge by up
* to a time step. Gate and arm change only while out is low, so no runt gets through.
bclkg clkg vss v = v(out,vss) * v(gate,vss) / 1.5
bfclk fclk vss v = v(out,vss) * v(armq,vss) / 1.5
rgate gate vss 1meg
rarmq armq vss 1meg

* input loads
cout out vss 3f
cwin win vss 2f
cclr clr vss 2f

.model ct_in adc_bridge in_low=0.75 in_high=0.75 rise_delay=5p fall_delay=5p
.model ct_inv d_inverter rise_delay=10p fall_delay=10p
.model ct_and d_and rise_delay=15p fall_delay=15p
.model ct_xnor d_xnor rise_delay=15p fall_delay=15p
.model ct_flop d_dff clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p
.model ct_toggle d_tff clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p
.model ct_one d_pullup
.model ct_out dac_bridge out_low=0 out_high=1.5 out_undef=0.75 t_rise=20p t_fall=20p
.ends counter
