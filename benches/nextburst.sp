nextburst: share of a fine-code step that reaches the next burst at N = 2
.option method=trap
.param coarse = 40

* Two copies of the bias path and ring run side by side on one time grid. Copy a takes the
* code steps and copy b holds fine 256, and we judge a against b burst by burst. After the
* operating point the regulator rings by more than a one-code step from burst to burst, and
* the difference removes that.

* supply and REF at 60 % duty through 100 ohm
* Falling edges at 24 ns + 40k, so the capture leaves 16 ns before the next start edge.
vdd vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} 0 100p 100p 23.9n 40n)
rref refs ref 100
rref_b refs ref_b 100

* logic outputs at N = 2, 0.5 ns after the REF falling edge, through 300 ohm
* PRESET stays high, and ARM rises on every capture edge for the burst after it.
vpreset presets 0 {vdd}
rpreset presets preset 300
rpreset_b presets preset_b 300
varm arms 0 pulse(0 {vdd} 24.5n 100p 100p 39.9n 80n)
rarm arms arm 300
rarm_b arms arm_b 300

* coarse code, the same in both copies
vc0 c0s 0 {vdd*(floor(coarse/1) - 2*floor(coarse/2))}
vc1 c1s 0 {vdd*(floor(coarse/2) - 2*floor(coarse/4))}
vc2 c2s 0 {vdd*(floor(coarse/4) - 2*floor(coarse/8))}
vc3 c3s 0 {vdd*(floor(coarse/8) - 2*floor(coarse/16))}
vc4 c4s 0 {vdd*(floor(coarse/16) - 2*floor(coarse/32))}
vc5 c5s 0 {vdd*(floor(coarse/32) - 2*floor(coarse/64))}
vc6 c6s 0 {vdd*(floor(coarse/64) - 2*floor(coarse/128))}
rc0 c0s c0 300
rc1 c1s c1 300
rc2 c2s c2 300
rc3 c3s c3 300
rc4 c4s c4 300
rc5 c5s c5 300
rc6 c6s c6 300
rc0_b c0s c0_b 300
rc1_b c1s c1_b 300
rc2_b c2s c2_b 300
rc3_b c3s c3_b 300
rc4_b c4s c4_b 300
rc5_b c5s c5_b 300
rc6_b c6s c6_b 300

* fine code of copy a by burst: 256, then 257 for two bursts, 256, 320 for two bursts, 256;
* each change 0.5 ns after a capture edge
* The first step waits for one burst to run. Taken straight after the operating point, a
* one-code step read 78 % in the next burst at ss_hot, against 98 % here.
vf0 f0s 0 pwl(0 0 104.5n 0 104.6n {vdd} 264.5n {vdd} 264.6n 0)
vf6 f6s 0 pwl(0 0 344.5n 0 344.6n {vdd} 504.5n {vdd} 504.6n 0)
vlow lows 0 0
vhigh highs 0 {vdd}
rf0 f0s f0 300
rf1 lows f1 300
rf2 lows f2 300
rf3 lows f3 300
rf4 lows f4 300
rf5 lows f5 300
rf6 f6s f6 300
rf7 lows f7 300
rf8 highs f8 300
rf0_b lows f0_b 300
rf1_b lows f1_b 300
rf2_b lows f2_b 300
rf3_b lows f3_b 300
rf4_b lows f4_b 300
rf5_b lows f5_b 300
rf6_b lows f6_b 300
rf7_b lows f7_b 300
rf8_b highs f8_b 300

* copy a
xbias vdd 0 vr ibldo ib bias
xldo vdd 0 vr ibldo vreg ldo
xdac vreg 0 ib preset c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 idac dac
xring vreg 0 idac pre preb run runb vn vp out p1 p2 p3 outb p5 p6 p7 repa repb repy ring
xpgen vreg 0 ref preset arm 0 pre preb run runb win clr phasegen
xsamp vreg 0 0 win clr repa repb repy early sampler
xloadn loady out 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15
xloadp loady out vreg vreg sky130_fd_pr__pfet_01v8 w=4.2 l=0.15
cloadw out 0 3f

* copy b
xbias_b vdd 0 vr_b ibldo_b ib_b bias
xldo_b vdd 0 vr_b ibldo_b vreg_b ldo
xdac_b vreg_b 0 ib_b preset_b c0_b c1_b c2_b c3_b c4_b c5_b c6_b f0_b f1_b f2_b f3_b f4_b f5_b f6_b f7_b f8_b idac_b dac
xring_b vreg_b 0 idac_b pre_b preb_b run_b runb_b vn_b vp_b out_b p1_b p2_b p3_b outb_b p5_b p6_b p7_b repa_b repb_b repy_b ring
xpgen_b vreg_b 0 ref_b preset_b arm_b 0 pre_b preb_b run_b runb_b win_b clr_b phasegen
xsamp_b vreg_b 0 0 win_b clr_b repa_b repb_b repy_b early_b sampler
xloadn_b loady_b out_b 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15
xloadp_b loady_b out_b vreg_b vreg_b sky130_fd_pr__pfet_01v8 w=4.2 l=0.15
cloadw_b out_b 0 3f

.control
set num_threads=1
option klu
save v(out) v(out_b)

* The step is held at 50 ps throughout, so both copies share one uniform grid, and reltol
* stays at its default to keep it so. At reltol=1e-4 the edges of one copy shortened the
* step for the other, and a one-code step read 0.64 MHz at tt against 0.44 and 0.45 MHz on
* uniform 50 ps and 25 ps grids.
tran 50p 562n 0 50p

* burst frequency from rising edges 2 to 12 after each start edge, in both copies
* The ten periods come from a trig/targ measure, because a when measure keeps 7 digits and
* so only 0.1 ps at these times, a few tenths of a percent of a one-code step.
let fa = vector(7)
let fb = vector(7)
let index = 0
while index < 7
  let start = 40n + 80n*index
  let stop = start + 40.5n
  let ta = 0
  let tb = 0
  let ua = 0
  let ub = 0
  let pa = 0
  let pb = 0
  meas tran ta when v(out)=0.75 rise=2 td=$&start
  meas tran tb when v(out)=0.75 rise=12 td=$&start
  meas tran ua when v(out_b)=0.75 rise=2 td=$&start
  meas tran ub when v(out_b)=0.75 rise=12 td=$&start
  meas tran pa trig v(out) val=0.75 rise=2 td=$&start targ v(out) val=0.75 rise=12 td=$&start
  meas tran pb trig v(out_b) val=0.75 rise=2 td=$&start targ v(out_b) val=0.75 rise=12 td=$&start
  if ta < start or tb <= ta or tb > stop or ua < start or ub <= ua or ub > stop
    echo "nextburst: no clean edges 2 and 12 in burst $&index"
    quit 1
  end
  if abs(pa - (tb - ta)) > 1p or abs(pb - (ub - ua)) > 1p
    echo "nextburst: periods and edges disagree in burst $&index"
    quit 1
  end
  let fa[index] = 10/pa
  let fb[index] = 10/pb
  let index = index + 1
end
let step = fa - fb

* shares of each step in the first burst after it, against the settled change
if abs(step[2]) < 1e3 or abs(step[5]) < 64e3
  echo "nextburst: the code steps did not move the ring"
  quit 1
end
let up1 = 100*step[1]/step[2]
let down1 = 100*(1 - step[3]/step[2])
let up64 = 100*(step[4] - step[3])/(step[5] - step[3])
let down64 = 100*(1 - step[6]/step[5])
let least = up1
if down1 < least
  let least = down1
end
if up64 < least
  let least = up64
end
if down64 < least
  let least = down64
end

* drift of copy b over the last burst, in one-code steps
let drift = 100*abs((fb[6] - fb[5])/step[2])

* report
let index = 0
while index < 7
  let mhz = fa[index]/1e6
  let khz = step[index]/1e3
  echo "burst $&index: $&mhz MHz, $&khz kHz from copy b"
  let index = index + 1
end
let onemhz = step[2]/1e6
echo "one_code_mhz = $&onemhz"
echo "drift_pct = $&drift"
echo "share_up1_pct = $&up1"
echo "share_down1_pct = $&down1"
echo "share_up64_pct = $&up64"
echo "share_down64_pct = $&down64"
echo "share_min_pct = $&least"
rusage everything
.endc
.end
