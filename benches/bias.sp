kapwake bias bench
.option method=trap

vgnd vss 0 0

* static copy at the corner supply
vsup vdd vss {vdd}
xdut vdd vss vref ibl ibd bias
vml ibl il 0
vmd ibd id 0
xdl il il vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xdd id id vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
cvr vref vss 20f

* start-up copy, supply ramped from 0 V in 1 us
vramp vdr vss pwl(0 0 1u {vdd})
xramp vdr vss vrefr iblr ibdr bias
vmlr iblr ilr 0
vmdr ibdr idr 0
xdlr ilr ilr vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xddr idr idr vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
cvrr vrefr vss 20f

.control
set num_threads=1

* start-up from 0 V
tran 10n 60u
meas tran su_ldo find i(vmlr) at=59u
meas tran su_dac find i(vmdr) at=59u
meas tran su_vref find v(vrefr) at=59u
set su_ldo = "$&su_ldo"
set su_dac = "$&su_dac"
set su_vref = "$&su_vref"

* static operating point
op
let ib_ldo_ua = i(vml)*1e6
let ib_dac_ua = i(vmd)*1e6
let idd_ua = -i(vsup)*1e6
let vref_v = v(vref)
let ibop = i(vml)
set ibdc = "$&ibop"
echo "ib_ldo_ua = $&ib_ldo_ua"
echo "ib_dac_ua = $&ib_dac_ua"
echo "idd_ua = $&idd_ua"
echo "vref_v = $&vref_v"

* started: both currents and vref within 5 % of the operating point after the ramp
let dl = abs($su_ldo/i(vml) - 1)
let dd = abs($su_dac/i(vmd) - 1)
let dv = abs($su_vref/v(vref) - 1)
let worst = max(dl, max(dd, dv))
if worst < 0.05
  echo "started = 1"
else
  echo "started = 0"
end
echo "info start error $&worst"

* supply rejection of vref at 10 MHz
alter vsup ac = 1
alter vramp dc = 0
ac dec 10 1k 100meg
let rej = -db(v(vref))
meas ac vref_psrr_10meg_db find rej at=10meg

* bias current modulation by 30 mV of 10 MHz, in percent
let ibmod = 100*0.03*mag(i(vml))/$ibdc
meas ac ib_ripple_pct find ibmod at=10meg
.endc
.end
