phasegen testbench: start and stop skew, clear timing, phase overlap, N = 2
.param duty=0.5
.param per=40n
.param t0=5n
.param tf0={t0+duty*per}

* supplies, the block on its own vreg source to read its power
vdd vdd 0 {vdd}
vreg vreg 0 1.5
vregd vregd 0 1.5
vmid mid 0 0.75

* REF from the pad, 100 ps edges through 100 ohm
vref refs 0 pulse(0 {vdd} {t0-50p} 100p 100p {duty*per-100p} {per})
rref refs ref 100

* logic outputs on the REF falling edge, N = 2 then sleep
* preset from fall 0 to fall 4, arm high over falls 0-1 and 2-3. They arrive 100 ps after
* the edge, faster than the logic, so the clear delay is mostly the block's own.
vpre pres 0 pwl(0 0 {tf0+100p} 0 {tf0+200p} {vdd} {tf0+4*per+100p} {vdd} {tf0+4*per+200p} 0)
rpre pres preset 1k
varm arms 0 pwl(0 0 {tf0+100p} 0 {tf0+200p} {vdd} {tf0+per+100p} {vdd} {tf0+per+200p} 0
+ {tf0+2*per+100p} 0 {tf0+2*per+200p} {vdd} {tf0+3*per+100p} {vdd} {tf0+3*per+200p} 0)
rarm arms arm 1k

* counter hold: low in the first burst, over the stop edge in the second
vhold holds 0 pwl(0 0 {t0+3*per+1.2n} 0 {t0+3*per+1.3n} 1.5 {t0+4*per+1.5n} 1.5 {t0+4*per+1.6n} 0)
rhold holds hold 2k

xdut vregd 0 ref preset arm hold pre preb run runb win clr phasegen

* ring start switches: two transmission gates and two hold devices
xs1n mid run mid 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xs1p mid runb mid vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xs2n mid run mid 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xs2p mid runb mid vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xs3p h1 run vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xs3n h2 runb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
ch1 h1 0 2f
ch2 h2 0 2f
cw3 run 0 5f
cw4 runb 0 5f

* preset switches on the two bias diodes
xp1n mid pre mid 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xp1p mid preb mid vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xp2n mid pre mid 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xp2p mid preb mid vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
cw6 pre 0 3f
cw7 preb 0 3f

* win into the counter enable flop, the sampler replica path and the output buffer
xw1n w1 win 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xw1p w1 win vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xw2n w2 win 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xw2p w2 win vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xw3n w3 win 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xw3p w3 win vreg vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xw4n w4 win 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xw5n win vreg w5 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xw5p win 0 w5 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
cw5 w5 0 3f
cw1 win 0 5f

* clr into the counter and sampler clear inputs
xc1n c1 clr 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
xc1p c1 clr vreg vreg sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nf=1
xc2n c2 clr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xc2p c2 clr vreg vreg sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nf=1
xc3n c3 clr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
cw2 clr 0 5f

.option method=trap
.control
set num_threads=1
let worst_skew = 0
let win_skew_ps = 0
let run_skew_ps = 0
let win_to_run_ps = 0
let worst_clr = 1
let worst_end = -1
let worst_nov = 1
let worst_pnov = 1
let n2 = 1
let power_n4_uw = 0
foreach d 0.4 0.6
  alterparam duty=$d
  reset
  tran 10p 200n
  let tr1 = 5e-9 + 40e-9
  let tr2 = 5e-9 + 80e-9
  let tr3 = 5e-9 + 120e-9
  let tr4 = 5e-9 + 160e-9
  let tf0 = 5e-9 + $d*40e-9
  let tf2 = tf0 + 80e-9

  * window and run edges, hold low
  meas tran t_ref1 when v(ref)=0.9 rise=1 td=44n
  meas tran t_ref2 when v(ref)=0.9 rise=1 td=84n
  meas tran t_win1 when v(win)=0.75 rise=1 td=44n
  meas tran t_win2 when v(win)=0.75 fall=1 td=84n
  meas tran t_run1 when v(run)=0.75 rise=1 td=44n
  meas tran t_run2 when v(run)=0.75 fall=1 td=84n
  meas tran t_rnb1 when v(runb)=0.75 fall=1 td=44n
  meas tran t_rnb2 when v(runb)=0.75 rise=1 td=84n
  let d_win_r = t_win1 - t_ref1
  let d_win_f = t_win2 - t_ref2
  let d_run_r = t_run1 - t_ref1
  let d_run_f = t_run2 - t_ref2
  let skew_win = abs(d_win_r - d_win_f)
  let skew_run = abs(d_run_r - d_run_f)
  echo "duty $d: win rise/fall delay" $&d_win_r $&d_win_f "run rise/fall" $&d_run_r $&d_run_f
  if skew_win*1e12 > win_skew_ps
    let win_skew_ps = skew_win*1e12
  end
  if skew_run*1e12 > run_skew_ps
    let run_skew_ps = skew_run*1e12
  end
  let win_to_run_ps = (d_run_r - d_win_r)*1e12
  if skew_win > worst_skew
    let worst_skew = skew_win
  end
  if skew_run > worst_skew
    let worst_skew = skew_run
  end

  * run and runb phase order, both bursts
  meas tran t_run3 when v(run)=0.75 rise=1 td=124n
  meas tran t_rnb3 when v(runb)=0.75 fall=1 td=124n
  meas tran t_run4 when v(run)=0.75 fall=1 td=164n
  meas tran t_rnb4 when v(runb)=0.75 rise=1 td=164n
  let nov = vector(4)
  let nov[0] = t_run1 - t_rnb1
  let nov[1] = t_rnb2 - t_run2
  let nov[2] = t_run3 - t_rnb3
  let nov[3] = t_rnb4 - t_run4
  echo "duty $d: run/runb gaps" $&nov
  foreach k 0 1 2 3
    if nov[$k] < worst_nov
      let worst_nov = nov[$k]
    end
  end

  * one preset and run cycle every four REF periods
  let e_from = tf0 - 1e-9
  let e_to = tf0 + 79e-9
  meas tran charge integ i(vregd) from=$&e_from to=$&e_to
  let power_n4_uw = -charge*1.5/160e-9*1e6

  * hold keeps run up past the stop edge
  let run_hold = t_run4 - tr4
  echo "duty $d: run falls after hold, from the REF edge" $&run_hold

  * preset phases
  meas tran t_pr1 when v(pre)=0.75 rise=1
  meas tran t_pb1 when v(preb)=0.75 fall=1
  meas tran t_pr2 when v(pre)=0.75 fall=1
  meas tran t_pb2 when v(preb)=0.75 rise=1 td=10n
  if t_pr1 - t_pb1 < worst_pnov
    let worst_pnov = t_pr1 - t_pb1
  end
  if t_pb2 - t_pr2 < worst_pnov
    let worst_pnov = t_pb2 - t_pr2
  end

  * clear: rises late after the capture edge, ends ahead of the start
  meas tran t_f0 when v(ref)=0.9 fall=1
  meas tran t_f2 when v(ref)=0.9 fall=1 td=90n
  meas tran t_c0 when v(clr)=0.75 rise=1
  meas tran t_c2 when v(clr)=0.75 rise=1 td=90n
  meas tran t_e1 when v(clr)=0.75 fall=1 td=44n
  meas tran t_e3 when v(clr)=0.75 fall=1 td=124n
  let cd0 = t_c0 - t_f0
  let cd2 = t_c2 - t_f2
  let ce1 = t_e1 - t_run1
  let ce3 = t_e3 - t_run3
  echo "duty $d: clr delay" $&cd0 $&cd2 "clr end vs start" $&ce1 $&ce3
  if cd0 < worst_clr
    let worst_clr = cd0
  end
  if cd2 < worst_clr
    let worst_clr = cd2
  end
  if ce1 > worst_end
    let worst_end = ce1
  end
  if ce3 > worst_end
    let worst_end = ce3
  end

  * N = 2: second window and clear, preset held across the capture edge
  let at_cap = tf2 + 200e-12
  let at_clr = tr3 - 2e-9
  let at_win = tr3 + 20e-9
  let pre_from = tf0 + 3e-9
  meas tran t_win3 when v(win)=0.75 rise=1 td=124n
  meas tran t_win4 when v(win)=0.75 fall=1 td=164n
  meas tran pre_min min v(pre) from=$&pre_from to=$&tr4
  meas tran clr_cap find v(clr) at=$&at_cap
  meas tran clr_mid find v(clr) at=$&at_clr
  meas tran clr_run find v(clr) at=$&at_win
  meas tran win_mid find v(win) at=$&at_win
  let late = vector(3)
  let late[0] = t_win3 - tr3
  let late[1] = t_win4 - tr4
  let late[2] = tr4 + 1.6e-9 - t_run4
  foreach k 0 1 2
    if late[$k] > 1e-9
      let n2 = 0
    end
  end
  if pre_min < 1.4
    let n2 = 0
  end
  if clr_cap > 0.1
    let n2 = 0
  end
  if clr_mid < 1.4
    let n2 = 0
  end
  if clr_run > 0.1
    let n2 = 0
  end
  if win_mid < 1.4
    let n2 = 0
  end
end
let start_stop_skew_ps = worst_skew*1e12
let clr_delay_ps = worst_clr*1e12
let clr_end_vs_start_ps = worst_end*1e12
let nonoverlap_ps = worst_nov*1e12
let preset_nonoverlap_ps = worst_pnov*1e12
echo "start_stop_skew_ps = $&start_stop_skew_ps"
echo "win_skew_ps = $&win_skew_ps"
echo "run_skew_ps = $&run_skew_ps"
echo "win_to_run_ps = $&win_to_run_ps"
echo "clr_delay_ps = $&clr_delay_ps"
echo "clr_end_vs_start_ps = $&clr_end_vs_start_ps"
echo "nonoverlap_ps = $&nonoverlap_ps"
echo "preset_nonoverlap_ps = $&preset_nonoverlap_ps"
echo "n2_check = $&n2"
echo "power_n4_uw = $&power_n4_uw"
.endc
.end
