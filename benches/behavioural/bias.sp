* bias, behavioural: LDO reference, 5 uA to the LDO and 10 uA to the DAC

.subckt bias vdd vss vref ib_ldo ib_dac
bref vref vss v = 0.75
bldo vdd ib_ldo i = 5u
bdac vdd ib_dac i = 10u
.ends bias
