ring_start: ring alone, preset and started at 600 MHz
.option method=trap

* regulated rail with the LDO's output capacitor
* The LDO holds 1.5 V while vdd leaves its pass device 170 mV.
vvreg vregs 0 {min(1.5, vdd - 0.17)}
rvreg vregs vreg 2
xco vreg 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=64 m=64
xcm 0 vreg 0 0 sky130_fd_pr__nfet_01v8 w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 m=192

* DAC output branch
ibias vreg iin dc 150u

* preset and start drivers, 300 ohm and 80 ps edges
* The control block rewrites these waveforms: held in preset and running for the
* frequency search, then the burst.
vpre pres 0 pwl(0 1.5)
rpre pres pre 300
vpreb prebs 0 pwl(0 0)
rpreb prebs preb 300
vrun runs 0 pwl(0 0 0.5n 0 0.58n 1.5)
rrun runs run 300
vrunb runbs 0 pwl(0 1.5 0.5n 1.5 0.58n 0)
rrunb runbs runb 300

* replica path with the window closed
vrepa repas 0 0
rrepa repas repa 300
vrepb repbs 0 1.5
rrepb repbs repb 300

xring vreg 0 iin pre preb run runb vn vp p0 p1 p2 p3 p4 p5 p6 p7 repa repb repy ring

* counter's input and arm gates on p0
xcp vreg p0 vreg vreg sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 nf=1
xcn 0 p0 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.12 l=0.15 ad=0.615 as=0.615 pd=4.82 ps=4.82 nf=1
xap vreg p0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
xan 0 p0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 nf=1
cwp0 p0 0 3f

* sampler's copy of those gates on repy
xrcp vreg repy vreg vreg sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 nf=1
xrcn 0 repy 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.12 l=0.15 ad=0.615 as=0.615 pd=4.82 ps=4.82 nf=1
xrap vreg repy vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
xran 0 repy 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 nf=1
cwrepy repy 0 3f

.control
set num_threads=1
option klu
save v(p0) v(run)

* free-running search for 600 MHz
* The frequency goes as a power of the current that falls from about 0.7 near
* 600 MHz to 0.2 well above it, so each pass fits that power from the last two.
let target = 600e6
let amps = 60e-6
let power = 0.7
let lastrate = 0
let lastamps = 0
let slowest = 0
let stop = 60e-9
let pass = 0
dowhile pass < 4
  alter ibias dc = $&amps
  tran 2p $&stop 0 20p
  meas tran first when v(p0)=0.75 rise=6
  meas tran last when v(p0)=0.75 rise=14
  let rate = 8/(last - first)
  let ua = amps*1e6
  let mhz = rate/1e6
  echo "search pass $&pass: $&ua uA gives $&mhz MHz"
  if pass > 0
    let power = ln(rate/lastrate)/ln(amps/lastamps)
  end
  if power < 0.2
    let power = 0.2
  end
  if power > 1.5
    let power = 1.5
  end
  let lastrate = rate
  let lastamps = amps
  let amps = amps*exp(ln(target/rate)/power)
  let slowest = rate
  if target < rate
    let slowest = target
  end
  let stop = 1n + 20/slowest
  let pass = pass + 1
  destroy $curplot
end

* burst: preset held from the last burst, sleep, preset, start, one REF cycle of run
alter ibias dc = $&amps
alter @vpre[pwl] = [ 0 1.5 2n 1.5 2.08n 0 22n 0 22.08n 1.5 ]
alter @vpreb[pwl] = [ 0 0 2n 0 2.08n 1.5 22n 1.5 22.08n 0 ]
alter @vrun[pwl] = [ 0 0 82n 0 82.08n 1.5 122n 1.5 122.08n 0 ]
alter @vrunb[pwl] = [ 0 1.5 82n 1.5 82.08n 0 122n 0 122.08n 1.5 ]
tran 2p 123n 0 20p
let ring = v(p0)
let window = v(run)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ring_start.txt ring window
let ua = amps*1e6
echo "iin_ua = $&ua"
rusage everything
.endc
.end
