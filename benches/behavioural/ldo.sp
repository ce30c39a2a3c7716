* ldo, behavioural: 1.5 V behind a small output resistance

.subckt ldo vdd vss vref ibias vreg
* NMOS diode that sinks the bias current
rdiode ibias vss 60k
bpass vreg_int vss v = 1.5
rout vreg_int vreg 0.5
cout vreg vss 200p
.ends ldo
