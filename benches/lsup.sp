lsup testbench: settling and static current of the count-bit up shifter
.param tr=5n

* supplies, the shifter on its own vdd source to read its current
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vreg vreg 0 1.5

* counter bit driver on vreg
vin ins 0 pwl(0 1.5 {tr} 1.5 {tr+50p} 0 {tr+20n} 0 {tr+20n+50p} 1.5)
xg1n q ins 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xg1p q ins vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

xdut vdds vreg 0 q out lsup

* logic input, a standard-cell inverter, and its wire
xl1n y out 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1
xl1p y out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
cl out 0 5f

.option method=trap
.control
set num_threads=1
tran 5p 50n
meas tran vsup find v(vdd) at=1n
let v10 = 0.1*vsup
let v90 = 0.9*vsup
let v50 = 0.5*vsup

* delay and settling, both edges
meas tran tq_r when v(q)=0.75 rise=1
meas tran tq_f when v(q)=0.75 fall=1 td=tq_r
meas tran to_r when v(out)=$&v50 rise=1
meas tran to_f when v(out)=$&v50 fall=1 td=to_r
meas tran ts_r when v(out)=$&v90 rise=1
meas tran ts_f when v(out)=$&v10 fall=1 td=ts_r
let delay_rise_ps = (to_r - tq_r)*1e12
let delay_fall_ps = (to_f - tq_f)*1e12
let settle_ns = (ts_r - tq_r)*1e9
if (ts_f - tq_f)*1e9 > settle_ns
  let settle_ns = (ts_f - tq_f)*1e9
end

* static supply current with the bit high and low
meas tran i_high avg i(vdds) from=20n to=24n
meas tran i_low avg i(vdds) from=44n to=48n
let static_na = abs(i_high)*1e9
if abs(i_low)*1e9 > static_na
  let static_na = abs(i_low)*1e9
end
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "settle_ns = $&settle_ns"
echo "static_na = $&static_na"
.endc
.end
