crossings-ldo, attempt 1: more tail current, a smaller first-stage resistor, a larger lead
========================================================================================

Row: LDO droop at most 15 mV from the fourth cycle and at least 33 dB of
rejection at 10 MHz for VDD from 1.68 to 1.74 V, at every corner and
crossing (LDO bench, schematic). The bench read 15.5 mV of droop at
ff_hot_low and ss_lowrc_hot and 31.4 dB at ss_lowrc_hot.

Change: the loop crosses over at about 12 MHz, so at 10 MHz it has a loop
gain of only 0.3 to 1.6 dB, and the first non-dominant pole is that of o1
(the 270 kohm resistor against the node's capacitance). The tail was raised
by half (xmt W 23.25) and the resistor cut to 180 kohm (L 200), which keeps
the first stage's gain and moves the o1 pole up, and the lead across the
upper divider resistor went from 0.2 to 0.4 pF (W and L 14) to turn the
margin into loop gain at 10 MHz. The bias change of crossings-bias, attempt
3 was in place.

Result: the droop came to 13.7 mV at ss_lowrc_hot and 13.6 mV at
ff_hot_low, but the rejection there only to 31.9 dB (LDO bench, runs
build/signoff/v1-ldo-*, schematic). The phase margin at full load and
1.68 V fell to 58.4 degrees at ss_hot (scratch loop-gain deck broken at
the first stage's feedback gate, which reads 64.5 there on the present
LDO), vreg rose by 4.9 mV at tt and the quiescent current reached 53.5 uA
at ss_lowrc_hot. Not kept.
