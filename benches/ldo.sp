kapwake ldo bench
.option method=trap

* supplies
vsup vdd vrip {vdd}
vrip vrip vss sin(0 0 10meg)
vgnd vss 0 0
vcorner vdda vss {vdd}

* reference and bias, on the same rail as the LDO
xbias vdd vss vref ibias ibdac bias
xd0 ibdac ibdac vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

vmldo vdd vddl 0
xdut vddl vss vref ibias vreg ldo

* vreg load
* Sinks mirrored from 10 uA: DAC core 120 uA always, preset branch 60 uA, ring 200 uA in the run.
* xlavg adds 100 uA in the static tests only, for the average of the switching chain.
vmeas vreg load 0
iref vdda lref 10u
xlref lref lref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xlcore load lref vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 ad=6.96 as=8.35 pd=2.32 ps=14 nf=8
xlpre load lref spre vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=3.48 as=4.18 pd=1.16 ps=10 nf=4
xspre spre gpre vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.74 pd=1.16 ps=5.5 nf=2
xlrun load lref srun vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=11.6 as=12.76 pd=2.9 ps=16 nf=10
xsrun srun grun vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=3.48 pd=1.16 ps=7.5 nf=4
xlavg load lref savg vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=5.8 as=6.96 pd=1.74 ps=12 nf=6
xsavg savg gavg vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.74 pd=1.16 ps=5.5 nf=2

* ring-like switching: six vreg inverters into 25 fF each, clocked at 600 MHz during the run
xc1p c1 ck load load sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xc1n c1 ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xc2p c2 c1 load load sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xc2n c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xc3p c3 c2 load load sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xc3n c3 c2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xc4p c4 c3 load load sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xc4n c4 c3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xc5p c5 c4 load load sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xc5n c5 c4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xc6p c6 c5 load load sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xc6n c6 c5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
cc1 c1 vss 25f
cc2 c2 vss 25f
cc3 c3 vss 25f
cc4 c4 vss 25f
cc5 c5 vss 25f
cc6 c6 vss 25f

* wire
cwl load vss 50f

* stimuli: preset at 20 ns, run 40 to 80 ns, 100 ps edges
vgpre gpre vss pulse(0 1.8 20n 100p 100p 80n 200n)
vgrun grun vss pulse(0 1.8 40n 100p 100p 40n 200n)
vgavg gavg vss 0
rck ckin ck 100
vck ckin vss pulse(1.8 0 40n 100p 100p 733p 1.667n 24)

.control
set num_threads=1
set wr_singlescale

* quiescent and static vreg, sleep load
op
let iq = (i(vmldo) - i(vmeas))*1e6
let vreg_v = v(vreg)
let vc = v(vdda)
set vcorner = "$&vc"
let ild = i(vmeas)
echo "vreg_v = $&vreg_v"
echo "iq_ua = $&iq"
echo "info sleep load $&ild"

* full load at 1.68 V
alter vsup dc = 1.68
alter @vgpre[pulse] = [ 1.8 1.8 0 100p 100p 1u 2u ]
alter @vgrun[pulse] = [ 1.8 1.8 0 100p 100p 1u 2u ]
alter vgavg dc = 1.8
op
let vmin = v(vreg)
let ifull = i(vmeas)
let vg = v(xdut.g)
echo "vreg_min_v = $&vmin"
echo "info full load $&ifull gate $&vg"

* rejection at 10 MHz, full load, 1.68 to 1.74 V
alter vsup ac = 1
ac dec 20 1k 1g
let psrr = -db(v(vreg))
meas ac p168 find psrr at=10meg
set r168 = "$&p168"
alter vsup dc = 1.74
ac dec 20 1k 1g
let psrr = -db(v(vreg))
meas ac p174 find psrr at=10meg
set r174 = "$&p174"
if $r174 < $r168
  echo "psrr_10meg_db = $r174"
else
  echo "psrr_10meg_db = $r168"
end
echo "info psrr 1.68 $r168 1.74 $r174"

* rejection at the corner's own ripple trough
let vtrough = $vcorner - 0.03
alter vsup dc = $&vtrough
ac dec 20 1k 1g
let psrr = -db(v(vreg))
meas ac psrr_trough_db find psrr at=10meg

* burst load step at the corner supply
alter vsup ac = 0
alter vsup dc = $vcorner
alter @vgpre[pulse] = [ 0 1.8 20n 100p 100p 80n 200n ]
alter @vgrun[pulse] = [ 0 1.8 40n 100p 100p 40n 200n ]
alter vgavg dc = 0
tran 5p 100n
meas tran vpre avg v(vreg) from=36n to=40n
meas tran vlow min v(vreg) from=46.7n to=80n
meas tran vhigh max v(vreg) from=46.7n to=80n
meas tran irun avg i(vmeas) from=46.7n to=80n
let droop_mv = (vpre - vlow)*1000
let window_mv = (vhigh - vlow)*1000
echo "droop_mv = $&droop_mv"
echo "info window $&window_mv run load $&irun"
wrdata ldo_tran.txt v(vreg) i(vmeas)

* 30 mV of 10 MHz on 1.71 V, full load
alter vsup dc = 1.71
alter @vrip[sin] = [ 0 0.03 10meg ]
alter @vgpre[pulse] = [ 1.8 1.8 0 100p 100p 1u 2u ]
alter @vgrun[pulse] = [ 1.8 1.8 0 100p 100p 1u 2u ]
alter vgavg dc = 1.8
tran 50p 500n
meas tran rip_pp pp v(vreg) from=400n to=500n
let psrr_tran_db = 20*log10(0.06/rip_pp)
echo "psrr_tran_db = $&psrr_tran_db"
.endc
.end
