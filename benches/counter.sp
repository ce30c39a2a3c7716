* counter bench: count, output gate and arm from 437.5 MHz to 1.5 GHz

.option method=trap
.param vreg=1.5

vvdd vdd 0 {vdd}
vvreg vreg 0 {vreg}

* ring-like edge, a pulse through two vreg inverters
.subckt edge in out vreg
xn1 mid in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xp1 mid in vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xp2 out mid vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
cring out 0 5f
.ends edge

* Out starts 0.5 ns after the window opens at 5 ns, as a ring behind its start switch would.
* The clear ends 300 ps after the start, as the phase generator's does.
vck cksrc 0 pulse(0 {vreg} 5.44n 50p 50p 1.093n 2.2857n)
xedge cksrc out vreg edge
vwin winsrc 0 pulse(0 {vreg} 5n 50p 50p 40n 1u)
rwin winsrc win 1k
vclr clrsrc 0 pulse({vreg} 0 5.3n 50p 50p 1u 2u)
rclr clrsrc clr 1k
cwin win 0 5f
cclr clr 0 5f

* last at logic levels, set before each run
vl0 l0 0 0
vl1 l1 0 0
vl2 l2 0 0
vl3 l3 0 0
vl4 l4 0 0
vl5 l5 0 0

xdut vreg 0 out win clr l0 l1 l2 l3 l4 l5 clkg fclk hold q0 q1 q2 q3 q4 q5 counter

* loads of the output buffer, the sampler, the phase generator and the level shifters
cclkg clkg 0 5f
cfclk fclk 0 3f
chold hold 0 5f
cq0 q0 0 2f
cq1 q1 0 2f
cq2 q2 0 2f
cq3 q3 0 2f
cq4 q4 0 2f
cq5 q5 0 2f

.control
set num_threads=1
option klu
let vh = @vvdd[dc]
set vh_v = "$&vh"
set runt_v = 0
set margin_v = 1e6
set fclk_v = 1
set runt_1500_v = 0

* 437.5 MHz, last 16
destroy all
alter @vck[pulse] = [ 0 1.5 5.44n 50p 50p 1.0928n 2.2857n ]
alter @vwin[pulse] = [ 0 1.5 5n 50p 50p 40.0n 1u ]
alter vl0 dc = 0
alter vl1 dc = 0
alter vl2 dc = 0
alter vl3 dc = 0
alter vl4 dc = $vh_v
alter vl5 dc = 0
* A 25 ps step ceiling halves the run time against 10 ps and moves the margins by about 5 ps.
tran 5p 50n 0 25p
let count = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran qv find v(q$bit) at=49n
  let count = count + weight * (qv gt 0.75)
  let weight = 2 * weight
end
let x = v(clkg) gt 0.75
let last = length(x) - 1
let prev = last - 1
let cycles = mean(x[1,$&last] gt x[0,$&prev]) * length(x[1,$&last])
let x = v(fclk) gt 0.75
let edges = mean(x[1,$&last] gt x[0,$&prev]) * length(x[1,$&last])
let x = v(clkg) gt 0.75
let falls = mean(x[1,$&last] lt x[0,$&prev]) * length(x[1,$&last])
let k = 1
while k le falls
  meas tran tr when v(clkg)=0.75 rise=$&k
  meas tran tf when v(clkg)=0.75 fall=$&k
  if (tf - tr) lt 0.6857e-9
    set runt_v = 1
  end
  let k = k + 1
end
meas tran teq when v(xdut.eq)=0.75 rise=1
meas tran tsample when v(out)=0.75 rise=1 td=$&teq
let margin = (tsample - teq) * 1e12
if margin lt $margin_v
  set margin_v = "$&margin"
end
set margin_17_v = "$&margin"
if edges ne 1
  set fclk_v = "$&edges"
end
let ok = (count eq 17) * (cycles eq 17) * (edges eq 1)
set count_17_v = "$&count"
set cycles_17_v = "$&cycles"
set ok_17_v = "$&ok"

* 600 MHz, last 23
destroy all
alter @vck[pulse] = [ 0 1.5 5.44n 50p 50p 0.7833n 1.6667n ]
alter @vwin[pulse] = [ 0 1.5 5n 50p 50p 40.0n 1u ]
alter vl0 dc = $vh_v
alter vl1 dc = $vh_v
alter vl2 dc = $vh_v
alter vl3 dc = 0
alter vl4 dc = $vh_v
alter vl5 dc = 0
tran 5p 50n 0 25p
let count = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran qv find v(q$bit) at=49n
  let count = count + weight * (qv gt 0.75)
  let weight = 2 * weight
end
let x = v(clkg) gt 0.75
let last = length(x) - 1
let prev = last - 1
let cycles = mean(x[1,$&last] gt x[0,$&prev]) * length(x[1,$&last])
let x = v(fclk) gt 0.75
let edges = mean(x[1,$&last] gt x[0,$&prev]) * length(x[1,$&last])
let x = v(clkg) gt 0.75
let falls = mean(x[1,$&last] lt x[0,$&prev]) * length(x[1,$&last])
let k = 1
while k le falls
  meas tran tr when v(clkg)=0.75 rise=$&k
  meas tran tf when v(clkg)=0.75 fall=$&k
  if (tf - tr) lt 0.5000e-9
    set runt_v = 1
  end
  let k = k + 1
end
meas tran teq when v(xdut.eq)=0.75 rise=1
meas tran tsample when v(out)=0.75 rise=1 td=$&teq
let margin = (tsample - teq) * 1e12
if margin lt $margin_v
  set margin_v = "$&margin"
end
if edges ne 1
  set fclk_v = "$&edges"
end
let ok = (count eq 24) * (cycles eq 24) * (edges eq 1)
set margin_24_v = "$&margin"
set count_24_v = "$&count"
set cycles_24_v = "$&cycles"
set ok_24_v = "$&ok"

* 1.2 GHz, last 23
destroy all
alter @vck[pulse] = [ 0 1.5 5.44n 50p 50p 0.3667n 0.8333n ]
alter @vwin[pulse] = [ 0 1.5 5n 50p 50p 39.6n 1u ]
alter vl0 dc = $vh_v
alter vl1 dc = $vh_v
alter vl2 dc = $vh_v
alter vl3 dc = 0
alter vl4 dc = $vh_v
alter vl5 dc = 0
tran 5p 50n 0 25p
let count = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran qv find v(q$bit) at=49n
  let count = count + weight * (qv gt 0.75)
  let weight = 2 * weight
end
let x = v(clkg) gt 0.75
let last = length(x) - 1
let prev = last - 1
let cycles = mean(x[1,$&last] gt x[0,$&prev]) * length(x[1,$&last])
let x = v(fclk) gt 0.75
let edges = mean(x[1,$&last] gt x[0,$&prev]) * length(x[1,$&last])
let x = v(clkg) gt 0.75
let falls = mean(x[1,$&last] lt x[0,$&prev]) * length(x[1,$&last])
let k = 1
while k le falls
  meas tran tr when v(clkg)=0.75 rise=$&k
  meas tran tf when v(clkg)=0.75 fall=$&k
  if (tf - tr) lt 0.2500e-9
    set runt_v = 1
  end
  let k = k + 1
end
meas tran teq when v(xdut.eq)=0.75 rise=1
meas tran tsample when v(out)=0.75 rise=1 td=$&teq
let margin = (tsample - teq) * 1e12
if margin lt $margin_v
  set margin_v = "$&margin"
end
if edges ne 1
  set fclk_v = "$&edges"
end
let ok = (count eq 47) * (cycles eq 24) * (edges eq 1)
set margin_1200_v = "$&margin"
set count_1200_v = "$&count"
set cycles_1200_v = "$&cycles"
set ok_1200_v = "$&ok"

* 1.5 GHz, last 23
destroy all
alter @vck[pulse] = [ 0 1.5 5.44n 50p 50p 0.2833n 0.6667n ]
alter @vwin[pulse] = [ 0 1.5 5n 50p 50p 39.83n 1u ]
alter vl0 dc = $vh_v
alter vl1 dc = $vh_v
alter vl2 dc = $vh_v
alter vl3 dc = 0
alter vl4 dc = $vh_v
alter vl5 dc = 0
tran 5p 50n 0 25p
let count = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran qv find v(q$bit) at=49n
  let count = count + weight * (qv gt 0.75)
  let weight = 2 * weight
end
let x = v(clkg) gt 0.75
let last = length(x) - 1
let prev = last - 1
let cycles = mean(x[1,$&last] gt x[0,$&prev]) * length(x[1,$&last])
let x = v(fclk) gt 0.75
let edges = mean(x[1,$&last] gt x[0,$&prev]) * length(x[1,$&last])
let x = v(clkg) gt 0.75
let falls = mean(x[1,$&last] lt x[0,$&prev]) * length(x[1,$&last])
let k = 1
while k le falls
  meas tran tr when v(clkg)=0.75 rise=$&k
  meas tran tf when v(clkg)=0.75 fall=$&k
  if (tf - tr) lt 0.2000e-9
    set runt_1500_v = 1
  end
  let k = k + 1
end
set edges_1500_v = "$&edges"
let ok = count eq 59
set count_1500_v = "$&count"
set cycles_1500_v = "$&cycles"
set ok_1500_v = "$&ok"

echo "count_17 = $count_17_v"
echo "clkg_cycles_17 = $cycles_17_v"
echo "count_24 = $count_24_v"
echo "clkg_cycles_24 = $cycles_24_v"
echo "clkg_cycles = $cycles_24_v"
echo "count_1200 = $count_1200_v"
echo "count_1500 = $count_1500_v"
echo "runt = $runt_v"
echo "fclk_edges = $fclk_v"
echo "decode_margin_ps = $margin_v"
echo "decode_margin_17_ps = $margin_17_v"
echo "decode_margin_24_ps = $margin_24_v"
echo "decode_margin_1200_ps = $margin_1200_v"
echo "ok_17 = $ok_17_v"
echo "ok_24 = $ok_24_v"
echo "max_count_ok = $ok_1200_v"
echo "count_ok_1500 = $ok_1500_v"
echo "clkg_cycles_1500 = $cycles_1500_v"
echo "fclk_edges_1500 = $edges_1500_v"
echo "runt_1500 = $runt_1500_v"
.endc

.end
