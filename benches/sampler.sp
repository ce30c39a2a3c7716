* sampler bench: lock-point offset against the ring start path, and resolve time

.option method=trap
.param vreg=1.5

vvdd vdd 0 {vdd}
vvreg vreg 0 {vreg}

* sharp edge, a pulse through two vreg inverters
.subckt edge in out vreg
xn1 mid in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xp1 mid in vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xp2 out mid vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
.ends edge

* ring on a fixed bias with its preset switches closed, started at 2 ns
iring vreg iin 13u
vpre pre 0 {vreg}
vpreb preb 0 0
vrun run 0 pulse(0 {vreg} 2n 50p 50p 1u 2u)
vrunb runb 0 pulse({vreg} 0 2n 50p 50p 1u 2u)
xring vreg 0 iin pre preb run runb vn vp out outb p0 p1 p2 p3 p4 p5 p6 p7 ring

* window 2 to 12 ns and clear, through 1 kohm
vwin winsrc 0 pulse(0 {vreg} 2n 50p 50p 10n 1u)
rwin winsrc win 1k
vclr clrsrc 0 pulse({vreg} 0 2.3n 50p 50p 1u 2u)
rclr clrsrc clr 1k

* counter at last = 2, so that its fclk carries ring edge 3 into a second sampler
vhi hi 0 {vdd}
vlo lo 0 0
xcnt vreg 0 out win clr lo hi lo lo lo lo clkg fclkr hold q0 q1 q2 q3 q4 q5 counter
xload vreg 0 fclkr win clr vn vp earlyr sampler

* sampler under test, its clock edge swept against the window's falling edge
vfck fcksrc 0 pulse(0 {vreg} 13n 50p 50p 2n 1u)
xedge fcksrc fclk vreg edge
xdut vreg 0 fclk win clr vn vp early sampler
cel early 0 3f

.control
set num_threads=1

* start path: win rising to edge 0 at out, plus the arm gate on edge 3
tran 5p 14n 0 10p
meas tran twr when v(win)=0.75 rise=1
meas tran te0 when v(out)=0.75 rise=1
meas tran te3 when v(out)=0.75 rise=4
meas tran tfr when v(fclkr)=0.75 rise=1
let start_ps = (te0 - twr + tfr - te3) * 1e12
let period = (te3 - te0) / 3
let ring_mhz = 1e-6 / period
let arm_gate_ps = (tfr - te3) * 1e12

set start_v = "$&start_ps"
set ring_v = "$&ring_mhz"
set arm_v = "$&arm_gate_ps"

* stop the ring, then bisect on the clock source's delay
* Each tran opens a new plot, so the search state is carried in variables.
alter @vrun[pulse] = [ 0 0 2n 50p 50p 1u 2u ]
alter @vrunb[pulse] = [ 1.5 1.5 2n 50p 50p 1u 2u ]
alter @vwin[pulse] = [ 0 1.5 2n 50p 50p 2n 1u ]
set lo_v = 3.5e-9
set hi_v = 5.5e-9
set early_lo_v = 0
set early_hi_v = 1
set t_lo_v = 0
set t_hi_v = 0
set resolve_v = 0
set unsettled_v = 0
set twf_v = 0
set k = 0
while $k lt 20
  destroy all
  let lo = $lo_v
  let hi = $hi_v
  let tdv = (lo + hi) / 2
  if $k eq 0
    let tdv = lo
  end
  if $k eq 1
    let tdv = hi
  end
  alter @vfck[pulse] = [ 0 1.5 $&tdv 50p 50p 2n 1u ]
  tran 5p 16n 0 20p
  meas tran twf when v(win)=0.75 fall=1
  meas tran tclk when v(fclk)=0.75 rise=1
  set twf_v = "$&twf"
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
      set lo_v = "$&tdv"
      set t_lo_v = "$&tclk"
      meas tran terise when v(early)=0.75 rise=1 td=$&tclk
      let res = (terise - tclk) * 1e12
      set resolve_v = "$&res"
    else
      set hi_v = "$&tdv"
      set t_hi_v = "$&tclk"
    end
  end
  let kk = $k + 1
  set k = "$&kk"
end

* switch point: clock against the window's fall, less the ring start path
let bracket_ok = $early_lo_v * (1 - $early_hi_v)
let switch_ps = (($t_lo_v + $t_hi_v) / 2 - $twf_v) * 1e12
let offset_ps = switch_ps - $start_v
let resolve_ps = $resolve_v
let resolved = (1 - $unsettled_v) * (resolve_ps lt 10000)
let ring_mhz = $ring_v
let start_ps = $start_v
let arm_gate_ps = $arm_v

echo "ring_mhz = $&ring_mhz"
echo "start_path_ps = $&start_ps"
echo "arm_gate_ps = $&arm_gate_ps"
echo "switch_ps = $&switch_ps"
echo "lock_offset_ps = $&offset_ps"
echo "resolve_ps = $&resolve_ps"
echo "resolved = $&resolved"
echo "bracket_ok = $&bracket_ok"
.endc

.end
