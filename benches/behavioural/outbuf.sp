* outbuf, behavioural: both channels shifted to vdd and driven through 100 ohm

.subckt outbuf vdd vreg vss clkg win clk_out run
bclk clk_int vss v = v(vdd,vss) * 0.5*(1 + tanh(30*(v(clkg,vss) - 0.75)))
rclk clk_int clk_out 100
brun run_int vss v = v(vdd,vss) * 0.5*(1 + tanh(30*(v(win,vss) - 0.75)))
rrun run_int run 100
cclkg clkg vss 2f
cwin win vss 2f
.ends outbuf
