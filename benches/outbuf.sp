outbuf testbench: edge rate, channel delays and duty-cycle distortion at 600 MHz and 1.2 GHz
.param per=1.6667n
.param tw=5n
.param te0={tw+300p}
.param tstop={te0+24*per-150p}

* supplies
vdd vdd 0 {vdd}
vreg vreg 0 1.5

* counter output gate and window flop driver on vreg, fed with 40 ps edges
vclk clks 0 pulse(1.5 0 {te0-20p} 40p 40p {per/2-40p} {per} 24)
xg1n clkg clks 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xg1p clkg clks vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
vwin wins 0 pwl(0 1.5 {tw-20p} 1.5 {tw+20p} 0 {tstop-20p} 0 {tstop+20p} 1.5)
xg2n win wins 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xg2p win wins vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

xdut vdd vreg 0 clkg win clk_out run outbuf

* pad-driver input, 7 um x 7 um MIM, and the run receiver
xcl clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
crun run 0 4f

.option method=trap
.control
set num_threads=1
let duty_error_pct = 0
let duty_error_1200_pct = 0
let delay_clk_ps = 0
let delay_clk_rise_ps = 0
let delay_clk_fall_ps = 0
let edge_rise_ps = 0
let edge_fall_ps = 0
let delay_run_ps = 0
let run_lead_ps = 0
let run_lag_ps = 0
let power_n4_uw = 0
foreach p 1.6667e-9 0.8333e-9
  alterparam per=$p
  reset
  let per = $p
  let tend = 7e-9 + 26*per
  tran 2p $&tend
  meas tran vsup find v(vdd) at=1n
  let v50 = vsup/2
  let v20 = 0.2*vsup
  let v80 = 0.8*vsup
  let t12 = 5.3e-9 + 12*per - 100e-12

  * pulse 12 at the input and the output
  meas tran in_r when v(clkg)=0.75 rise=1 td=t12
  meas tran in_f when v(clkg)=0.75 fall=1 td=in_r
  meas tran out_r when v(clk_out)=$&v50 rise=1 td=in_r
  meas tran out_f when v(clk_out)=$&v50 fall=1 td=out_r
  let derr = ((out_f - out_r) - (in_f - in_r))/per*100
  if per > 1.2e-9
    let duty_error_pct = derr
    let delay_clk_ps = ((out_r - in_r) + (out_f - in_f))/2*1e12
    let delay_clk_rise_ps = (out_r - in_r)*1e12
    let delay_clk_fall_ps = (out_f - in_f)*1e12
    meas tran r20 when v(clk_out)=$&v20 rise=1 td=in_r
    meas tran r80 when v(clk_out)=$&v80 rise=1 td=in_r
    meas tran f80 when v(clk_out)=$&v80 fall=1 td=out_r
    meas tran f20 when v(clk_out)=$&v20 fall=1 td=out_r
    let edge_rise_ps = (r80 - r20)*1e12
    let edge_fall_ps = (f20 - f80)*1e12
  else
    let duty_error_1200_pct = derr
  end

  * run frames every output cycle
  meas tran run_r when v(run)=$&v50 rise=1
  meas tran run_f when v(run)=$&v50 fall=1
  meas tran win_r when v(win)=0.75 rise=1
  meas tran win_f when v(win)=0.75 fall=1
  meas tran first_r when v(clk_out)=$&v50 rise=1
  meas tran last_f when v(clk_out)=$&v50 fall=24
  if per > 1.2e-9
    let delay_run_ps = ((run_r - win_r) + (run_f - win_f))/2*1e12
    let run_lead_ps = (first_r - run_r)*1e12
    let run_lag_ps = (run_f - last_f)*1e12

    * one 600 MHz burst every four REF periods
    meas tran charge integ i(vdd) from=4n to=$&tend
    let power_n4_uw = -charge*vsup/160e-9*1e6
  end
end
let edge_2080_ps = edge_rise_ps
if edge_fall_ps > edge_2080_ps
  let edge_2080_ps = edge_fall_ps
end
echo "edge_2080_ps = $&edge_2080_ps"
echo "edge_rise_ps = $&edge_rise_ps"
echo "edge_fall_ps = $&edge_fall_ps"
echo "delay_clk_ps = $&delay_clk_ps"
echo "delay_clk_rise_ps = $&delay_clk_rise_ps"
echo "delay_clk_fall_ps = $&delay_clk_fall_ps"
echo "delay_run_ps = $&delay_run_ps"
echo "duty_error_pct = $&duty_error_pct"
echo "duty_error_1200_pct = $&duty_error_1200_pct"
echo "run_lead_ps = $&run_lead_ps"
echo "run_lag_ps = $&run_lag_ps"
echo "power_n4_uw = $&power_n4_uw"
.endc
.end
