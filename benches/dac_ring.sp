dac_ring: DAC and ring tuning curve, coarse steps and fine range
.option method=trap

* supply, bias and regulator
vdd vdd 0 {vdd}
xbias vdd 0 vref ibldo ib bias
xldo vdd 0 vref ibldo vreg ldo

* static controls through 1 kohm
vpreset presets 0 {vdd}
rpreset presets preset 1k
vpre pres 0 1.5
rpre pres pre 1k
vpreb prebs 0 0
rpreb prebs preb 1k
vrun runs 0 pwl(0 0 0.2n 0 0.3n 1.5)
rrun runs run 1k
vrunb runbs 0 pwl(0 1.5 0.2n 1.5 0.3n 0)
rrunb runbs runb 1k

* codes: vcode and vfine set the bits
vcode codedc 0 0
vfine fine 0 256
bcode code 0 v = v(codedc) + v(count)

* The coarse sweep is a transient staircase, code k from k x 200 ns: a
* binary count of pulse sources, switched on by vsweep. Under the kit's
* HSPICE compatibility ngspice starts every point of a .dc sweep cold, and
* this circuit then needs gmin stepping at each one (two thirds of a run).
vsweep sweep 0 1
vs0 s0 0 pulse(0 1 199.95n 0.1n 0.1n 199.9n 400n)
vs1 s1 0 pulse(0 1 399.95n 0.1n 0.1n 399.9n 800n)
vs2 s2 0 pulse(0 1 799.95n 0.1n 0.1n 799.9n 1600n)
vs3 s3 0 pulse(0 1 1599.95n 0.1n 0.1n 1599.9n 3200n)
vs4 s4 0 pulse(0 1 3199.95n 0.1n 0.1n 3199.9n 6400n)
vs5 s5 0 pulse(0 1 6399.95n 0.1n 0.1n 6399.9n 12800n)
vs6 s6 0 pulse(0 1 12799.95n 0.1n 0.1n 12799.9n 25600n)
bcount count 0 v = v(sweep)*(v(s0) + 2*v(s1) + 4*v(s2) + 8*v(s3) + 16*v(s4) + 32*v(s5) + 64*v(s6))
bc0 c0s 0 v = {vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
bc1 c1s 0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bc2 c2s 0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bc3 c3s 0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bc4 c4s 0 v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bc5 c5s 0 v = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bc6 c6s 0 v = {vdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
rc5 c5s c5 1k
rc6 c6s c6 1k
bf0 f0s 0 v = {vdd}*(floor((v(fine)+0.5)/1) - 2*floor((v(fine)+0.5)/2))
bf1 f1s 0 v = {vdd}*(floor((v(fine)+0.5)/2) - 2*floor((v(fine)+0.5)/4))
bf2 f2s 0 v = {vdd}*(floor((v(fine)+0.5)/4) - 2*floor((v(fine)+0.5)/8))
bf3 f3s 0 v = {vdd}*(floor((v(fine)+0.5)/8) - 2*floor((v(fine)+0.5)/16))
bf4 f4s 0 v = {vdd}*(floor((v(fine)+0.5)/16) - 2*floor((v(fine)+0.5)/32))
bf5 f5s 0 v = {vdd}*(floor((v(fine)+0.5)/32) - 2*floor((v(fine)+0.5)/64))
bf6 f6s 0 v = {vdd}*(floor((v(fine)+0.5)/64) - 2*floor((v(fine)+0.5)/128))
bf7 f7s 0 v = {vdd}*(floor((v(fine)+0.5)/128) - 2*floor((v(fine)+0.5)/256))
bf8 f8s 0 v = {vdd}*(floor((v(fine)+0.5)/256) - 2*floor((v(fine)+0.5)/512))
rf0 f0s f0 1k
rf1 f1s f1 1k
rf2 f2s f2 1k
rf3 f3s f3 1k
rf4 f4s f4 1k
rf5 f5s f5 1k
rf6 f6s f6 1k
rf7 f7s f7 1k
rf8 f8s f8 1k

* DAC into the ring, with an ammeter on the output branch
xdac vreg 0 ib preset c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 iout dac
viout iout iin 0
xring vreg 0 iin pre preb run runb vn vp out p1 p2 p3 outb p5 p6 p7 0 vreg repy ring

* next-stage load
* the counter's input on out: 2.8 um of lvt NMOS gate, 4.2 um of PMOS gate, 3 fF of wire
xloadn loady out 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15
xloadp loady out vreg vreg sky130_fd_pr__pfet_01v8 w=4.2 l=0.15
cloadw out 0 3f


.control
set num_threads=1
option klu
save v(out) i(viout)

* DAC sweep: output current at every coarse code, fine at mid-scale, with
* the ring stopped. Each code holds 200 ns and is read 0.2 ns before the
* next; at 5 ns steps the codes read within 1.2e-4 of a .dc sweep at tt,
* each step within 18 nA. The 10 ns steps taken here read within 7e-5 of
* the 5 ns steps, each step within 7 nA, in 17 % less time (scratch copies
* of this deck at tt on the extracted ring; at 20 ns steps 2e-3 and 190 nA).
alter @vrun[pwl] = [ 0 0 ]
alter @vrunb[pwl] = [ 0 1.5 ]
tran 1n 25.6u 0 10n
let coarse = vector(128)
let c = 0
dowhile c < 128
  let tread = (c + 1)*200n - 0.2n
  meas tran amps find i(viout) at=$&tread
  let coarse[c] = amps
  let c = c + 1
end
set sweep = $curplot
alter vsweep dc = 0
alter @vrun[pwl] = [ 0 0 0.2e-9 0 0.3e-9 1.5 ]
alter @vrunb[pwl] = [ 0 1.5 0.2e-9 1.5 0.3e-9 0 ]

* ring transients at chosen coarse codes with the DAC driving it
* Each run is as long as nine periods of the one before, and the first 100 ns,
* eight periods at 80 MHz. Where the next mark draws less current (a bank that
* is not monotonic) the run grows by the ratio, so it still sees eight edges.
set marks = ( 0 16 32 48 64 80 96 112 127 )
set marknumbers = ( 1 2 3 4 5 6 7 8 9 )
set nextnumbers = ( 2 3 4 5 6 7 8 9 9 )
set currents = ( )
foreach code $marks
  let amps = abs(coarse[$code])
  set currents = ( $currents "$&amps" )
end
set rates = ( )
set stop = 100n
set step = 80p
foreach number $marknumbers
  set code = $marks[$number]
  set following = $nextnumbers[$number]
  alter vcode dc = $code
  tran 2p $stop 0 $step
  meas tran edge3 when v(out)=0.75 rise=4
  meas tran edge7 when v(out)=0.75 rise=8
  let rate = 4/(edge7 - edge3)
  set rates = ( $rates "$&rate" )
  let stretch = $currents[$number] / $currents[$following]
  if stretch < 1
    let stretch = 1
  end
  let next = 0.4n + 9*stretch/rate
  set stop = "$&next"
  let next = 1/(30*rate)
  set step = "$&next"
  destroy $curplot
end

* frequency against DAC current: quadratic through the three nearest transients
setplot $sweep
let markcurrent = vector(9)
let markrate = vector(9)
let index = 0
foreach value $marks
  let markcurrent[index] = coarse[$value]
  let index = index + 1
end
let index = 0
foreach value $rates
  let markrate[index] = $value
  let index = index + 1
end
let query = coarse
let answer = query
let q = 0
dowhile q < length(query)
  let x = query[q]
  let near = 1
  let j = 1
  dowhile j < 8
    if abs(x - markcurrent[j]) < abs(x - markcurrent[near])
      let near = j
    end
    let j = j + 1
  end
  let x0 = markcurrent[near - 1]
  let x1 = markcurrent[near]
  let x2 = markcurrent[near + 1]
  let y0 = markrate[near - 1]
  let y1 = markrate[near]
  let y2 = markrate[near + 1]
  let answer[q] = y0*(x-x1)*(x-x2)/((x0-x1)*(x0-x2)) + y1*(x-x0)*(x-x2)/((x1-x0)*(x1-x2)) + y2*(x-x0)*(x-x1)/((x2-x0)*(x2-x1))
  let q = q + 1
end
let rate = answer

* coarse steps
let stepmax = -1e12
let stepmin = 1e12
let c = 0
dowhile c < 127
  let s = rate[c+1] - rate[c]
  if s > stepmax
    let stepmax = s
  end
  if s < stepmin
    let stepmin = s
    let worst = c
  end
  let c = c + 1
end

* coarse codes nearest 375 and 600 MHz
let near375 = 0
let near600 = 0
let c = 0
dowhile c < 128
  if abs(rate[c] - 375e6) < abs(rate[near375] - 375e6)
    let near375 = c
  end
  if abs(rate[c] - 600e6) < abs(rate[near600] - 600e6)
    let near600 = c
  end
  let c = c + 1
end
set pick375 = "$&near375"
set pick600 = "$&near600"

* fine span at those codes
set ends = ( )
foreach code $pick375 $pick600
  alter vcode dc = $code
  alter vfine dc = 0
  op
  let branch = i(viout)
  set ends = ( $ends "$&branch" )
  alter vfine dc = 511
  op
  let branch = i(viout)
  set ends = ( $ends "$&branch" )
end
setplot $sweep
let fineend = vector(4)
let index = 0
foreach value $ends
  let fineend[index] = $value
  let index = index + 1
end
let query = fineend
let answer = query
let q = 0
dowhile q < length(query)
  let x = query[q]
  let near = 1
  let j = 1
  dowhile j < 8
    if abs(x - markcurrent[j]) < abs(x - markcurrent[near])
      let near = j
    end
    let j = j + 1
  end
  let x0 = markcurrent[near - 1]
  let x1 = markcurrent[near]
  let x2 = markcurrent[near + 1]
  let y0 = markrate[near - 1]
  let y1 = markrate[near]
  let y2 = markrate[near + 1]
  let answer[q] = y0*(x-x1)*(x-x2)/((x0-x1)*(x0-x2)) + y1*(x-x0)*(x-x2)/((x1-x0)*(x1-x2)) + y2*(x-x0)*(x-x1)/((x2-x0)*(x2-x1))
  let q = q + 1
end
let span375 = abs(answer[1] - answer[0])/1e6
let span600 = abs(answer[3] - answer[2])/1e6
let finemhz = span375
if span600 < span375
  let finemhz = span600
end

* report
let c = 0
dowhile c < 128
  let mhz = rate[c]/1e6
  let amp = coarse[c]
  echo "curve: code $&c, iout $&amp A, $&mhz MHz"
  let c = c + 8
end
echo "fine span at codes $pick375 and $pick600: $&span375 and $&span600 MHz; smallest step at code $&worst"
let lowmhz = rate[0]/1e6
let highmhz = rate[127]/1e6
let stepmaxmhz = stepmax/1e6
let stepminmhz = stepmin/1e6
echo "low_mhz = $&lowmhz"
echo "high_mhz = $&highmhz"
echo "coarse_step_max_mhz = $&stepmaxmhz"
echo "coarse_step_min_mhz = $&stepminmhz"
echo "fine_range_mhz = $&finemhz"
rusage everything
.endc
.end
