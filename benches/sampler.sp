sampler bench: early/late flop behind the phase generator, resolve time, clear and capture hold
.param per=40n
.param duty=0.6
.param tf={duty*per}
.param t0=10n
.param arm0=0
.param arm1={t0+tf+100p}
.param arm2={t0+per+tf+100p}
.param arm3={t0+2*per+tf+100p}
.param arm4={t0+3*per+tf+100p}
.param tref={t0}
.param tck=89n
.param shift=0

vdd vdd 0 {vdd}

* regulator, bias and DAC as in the top, coarse 64 and fine 256
xbias vdd 0 vref ib_ldo ib_dac bias
xldo vdd 0 vref ib_ldo vreg ldo
xdac vreg 0 ib_dac preset c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 idac dac
vlo lo 0 0
vhi hi 0 {vdd}
rc0 lo c0 300
rc1 lo c1 300
rc2 lo c2 300
rc3 lo c3 300
rc4 lo c4 300
rc5 lo c5 300
rc6 hi c6 300
rf0 lo f0 300
rf1 lo f1 300
rf2 lo f2 300
rf3 lo f3 300
rf4 lo f4 300
rf5 lo f5 300
rf6 lo f6 300
rf7 lo f7 300
rf8 hi f8 300

* The ring is held stopped with its own stop levels, so that only its bias reaches the
* replica stage and no ring edge costs time. Its start-switch gates load run and runb below.
rstop lo stop 1k
rstopb vreg stopb 1k
xring vreg 0 idac pre preb stop stopb vn vp out p1 p2 p3 outb p5 p6 p7 repa repb repy ring

* REF through 100 ohm with 100 ps edges
vref refs 0 pulse(0 {vdd} {tref-50p} 100p 100p {tf-100p} {per})
rref refs ref 100

* logic outputs through 300 ohm at N = 2, 100 ps after each REF falling edge
* PRESET stays high across both bursts, and ARM rises again on the capture edge.
vpreset presets 0 {vdd}
rpreset presets preset 300
varm arms 0 pwl(0 {arm0} {arm1} {arm0} {arm1+50p} {vdd} {arm2} {vdd} {arm2+50p} 0
+ {arm3} 0 {arm3+50p} {vdd} {arm4} {vdd} {arm4+50p} 0)
rarm arms arm 300
xpgen vreg 0 ref preset arm hold pre preb run runb win clr phasegen

* start-switch gates of the ring on run and runb
xs1n 0 run 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xs1p vreg runb vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xs2n 0 run 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xs2p vreg runb vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xs3p vreg run vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xs3n 0 runb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
cw_run run 0 4f
cw_runb runb 0 4f

* The counter would sit still here, so only its gates on win and clr are kept, with the
* output buffer's on win. Its hold output stays low while the ring is stopped.
rhold lo hold 1k
xw1n w1 win 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xw1p w1 win vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xw3n w3 win 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xw3p w3 win vreg vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xw4n w4 win 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xw5n win vreg w5 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xw5p win 0 w5 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
cw5 w5 0 3f
cw_win win 0 5f
xc1n c1 clr 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
xc1p c1 clr vreg vreg sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nf=1
cw_clr clr 0 5f

* flop clock: one edge through a NAND and an lvt inverter sized as the counter's arm gate
vck cks 0 pulse(0 1.5 {tck+shift*1p} 50p 50p 2n 1u)
xg1n g1 cks gm 0 sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.186 as=0.093 pd=1.86 ps=0.93 nf=1
xg2n gm vreg 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.093 as=0.186 pd=0.93 ps=1.86 nf=1
xg1p g1 cks vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
xg2p g1 vreg vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
xg3n fclk g1 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 nf=1
xg3p fclk g1 vreg vreg sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1

xdut vreg 0 fclk win clr repa repb repy early sampler

* early up to the logic, one standard-cell input on its wire
xls vdd vreg 0 early earlyl lsup
xl1n earlyy earlyl 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1
xl1p earlyy earlyl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
cearlyl earlyl 0 5f

.option method=trap klu
.control
set num_threads=1

* two bursts at N = 2: edge FCW before the close, then no edge at all
tran 5p 196n 0 50p
meas tran vsup find v(vdd) at=1n
let vhalf = vsup/2
set vhalf_v = "$&vhalf"
set vh_v = "$&vsup"
meas tran tref_cap1 when v(ref)=$&vhalf fall=1 td=100n
meas tran tref_start2 when v(ref)=$&vhalf rise=1 td=120n
meas tran tref_cap2 when v(ref)=$&vhalf fall=1 td=180n
let at_cap1 = tref_cap1 - 0.5e-9
let at_cap2 = tref_cap2 - 0.5e-9
meas tran e_cap1 find v(earlyl) at=$&at_cap1
meas tran e_cap2 find v(earlyl) at=$&at_cap2

* the clear that the capture edge starts must reach the logic after that edge
meas tran tclr when v(clr)=0.75 rise=1 td=$&at_cap1
meas tran tlate when v(earlyl)=$&vhalf fall=1 td=$&at_cap1
meas tran tcleared when v(early)=0.15 fall=1 td=$&at_cap1
meas tran tclr_end when v(clr)=0.75 fall=1 td=$&tclr
meas tran e_max2 max v(early) from=$&tclr_end to=$&tref_cap2
let capture_hold_ps = (tlate - tref_cap1)*1e12
let clear_ps = (tcleared - tclr)*1e12
let clear_margin_ns = (tref_start2 - tcleared)*1e9
let clear_end_ps = (tclr_end - tref_start2)*1e12
let sequence = (e_cap1 gt vhalf) * (e_cap2 lt 0.1*vsup) * (e_max2 lt 0.15)
set hold_v = "$&capture_hold_ps"
set clear_v = "$&clear_ps"
set margin_v = "$&clear_margin_ns"
set end_v = "$&clear_end_ps"
set sequence_v = "$&sequence"

* resolve: bisect the clock edge on the window's close
* These runs start inside the clear, 2 ns before the start edge, to halve their length.
alterparam tref=2n
alterparam arm0=$vh_v
alterparam arm1=0.2n
alterparam arm2=26.1n
alterparam arm3=1u
alterparam arm4=1.1u
* The search runs on a shift in ps from 41.8 ns, because a time printed into a variable
* keeps only six digits, which would stop it at 100 fs.
alterparam tck=41.8n
set lo_v = 0
set hi_v = 2200
set early_lo_v = 0
set early_hi_v = 1
set t_lo_v = 0
set t_hi_v = 0
set rise_v = 0
set fall_v = 0
set unsettled_v = 0
set k = 0
while $k lt 18
  destroy all
  let lo = $lo_v
  let hi = $hi_v
  let shift = (lo + hi) / 2
  if $k eq 0
    let shift = lo
  end
  if $k eq 1
    let shift = hi
  end
  alterparam shift=$&shift
  reset
  tran 5p 56n 0 100p
  meas tran tclk when v(fclk)=0.75 rise=1
  let tat = tclk + 10e-9
  meas tran ev find v(early) at=$&tat
  if (ev gt 0.15) and (ev lt 1.35)
    set unsettled_v = 1
  end
  let up = ev gt 0.75
  if $k eq 0
    set early_lo_v = "$&up"
    set t_lo_v = "$&tclk"
  end
  if $k eq 1
    set early_hi_v = "$&up"
    set t_hi_v = "$&tclk"
  end
  if $k gt 1
    if up
      set lo_v = "$&shift"
      set t_lo_v = "$&tclk"
      meas tran tsettle when v(early)=1.35 rise=last td=$&tclk
      let res = (tsettle - tclk)*1e12
      set rise_v = "$&res"
    else
      set hi_v = "$&shift"
      set t_hi_v = "$&tclk"
      meas tran epeak max v(early) from=$&tclk to=$&tat
      let res = 0
      if epeak gt 0.15
        meas tran tsettle when v(early)=0.15 fall=last td=$&tclk
        let res = (tsettle - tclk)*1e12
      end
      set fall_v = "$&res"
    end
  end
  let kk = $k + 1
  set k = "$&kk"
end
meas tran tclose when v(ref)=$vhalf_v rise=1 td=30n

let bracket = $early_lo_v * (1 - $early_hi_v)
let switch_ps = (($t_lo_v + $t_hi_v)/2 - tclose)*1e12
let aperture_fs = ($hi_v - $lo_v)*1e3
let resolve_ps = max($rise_v, $fall_v)
let resolved = bracket * (1 - $unsettled_v) * (resolve_ps lt 10000)
let resolve_rise_ps = $rise_v
let resolve_fall_ps = $fall_v
let capture_hold_ps = $hold_v
let clear_ps = $clear_v
let clear_margin_ns = $margin_v
let clear_end_ps = $end_v
let sequence_ok = $sequence_v

echo "bracket_ok = $&bracket"
echo "switch_ps = $&switch_ps"
echo "aperture_fs = $&aperture_fs"
echo "resolve_ps = $&resolve_ps"
echo "resolve_rise_ps = $&resolve_rise_ps"
echo "resolve_fall_ps = $&resolve_fall_ps"
echo "resolved = $&resolved"
echo "capture_hold_ps = $&capture_hold_ps"
echo "clear_ps = $&clear_ps"
echo "clear_margin_ns = $&clear_margin_ns"
echo "clear_end_ps = $&clear_end_ps"
echo "sequence_ok = $&sequence_ok"
.endc
.end
