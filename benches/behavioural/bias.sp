* bias, behavioural: LDO reference and two 10 uA outputs

.subckt bias vdd vss vref ib_ldo ib_dac
bref vref vss v = 0.75
bldo vdd ib_ldo i = 10u
bdac vdd ib_dac i = 10u
.ends bias
