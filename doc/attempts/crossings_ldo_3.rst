crossings-ldo, attempt 3: the gate stage at twice the current, a 0.3 pF lead
============================================================================

Row: LDO droop at most 15 mV from the fourth cycle and at least 33 dB of
rejection at 10 MHz for VDD from 1.68 to 1.74 V, at every corner and
crossing (LDO bench, schematic). 15.5 mV at ff_hot_low and ss_lowrc_hot
and 31.4 dB at ss_lowrc_hot.

Change: the replica diode xmd is 1:50 of the pass as in attempt 2, and the
sink xmm that feeds it is twice as wide (W 16, 2:1 with xmn). Both run at
their former current density, so the gate stage keeps its gain, xm3 still
carries 1/100 of the pass current and vreg stays where it was, while the
gate's pole moves up by about two. The phase margin this buys is spent on a
lead of 0.3 pF (W and L 12) in place of 0.2 pF. The bias change of
crossings-bias, attempt 3 is in place.

Result: every corner and crossing meets the budgets (LDO bench, runs
build/signoff/l1-ldo-*, schematic). At ss_lowrc_hot the rejection rose
from 31.4 to 33.4 dB and the droop fell from 15.5 to 13.5 mV, at ff_hot_low
the droop from 15.5 to 13.3 mV. The lowest rejection elsewhere is 34.3 dB
(ss_lowrc_cold) and 34.6 dB (ff_cold). vreg and vreg at 1.68 V moved by at
most 0.5 mV at any run. The quiescent current rose by 1.7 to 4.0 uA, to
44.1 uA at most. In the scratch loop-gain deck (broken at xm1's gate, full
load, 1.68 V) the phase margin is 75.9, 67.5 and 84.2 degrees at tt,
ss_hot and ff_cold against 71.0, 64.5 and 77.1 before, and at least 64.4
degrees at every crossing (ff_highrc_hot, 62.4 before). A lead of 0.35 pF
gave 61.1 degrees there. vreg's noise at tt fell from 316 to 300 uV rms
(1 kHz to 100 MHz, .noise on a scratch copy of the LDO bench).

The top was rerun with both changes (extracted ring). dac_ring reads 209.5
to 863.1 MHz, a largest step of 13.5 MHz and a fine range of 185.9 MHz
(build/signoff/dac_ring-tt), and the closed loop locks at burst 7 with
0.024 % of frequency error, 0.82 % of period error and a lock point of
+19.0 ps (build/signoff/loop-tt-24-4), within one fine code of the -2.9 ps
listed for the loop at tt. The smallest next-burst share is 114.6 % against
115.6 % on the former LDO and bias in the same session (nextburst-tt,
head-nextburst-tt). The one-code step there read 0.345 against 0.414 MHz,
but 0.368 against 0.345 MHz on a 25 ps grid (scratch copies of both decks),
so that difference is the grid's.

The ripple row still holds but with less margin: 30.4, 26.2 and 21.2 ps at
tt, ss_hot and ff_cold against 60 ps (ripple-tt-15, ripple-ss_hot-15,
ripple-ff_cold-15), where the former design read 21.8 and 18.0 ps at tt and
ff_cold in this session (head-ripple-tt-15, head-ripple-ff_cold-15) and
18.3 ps at ss_hot as listed for the ripple row. The ring path's own share fell (4.7
to 2.9 ps at tt, 11.0 to 8.5 ps at ff_cold) and the shares of the
references (17 and 22 ps) and the output buffer (12 and 8 to 9 ps) stayed,
so the rise comes from the three paths adding more nearly in phase. At tt
the shares sum to 34.5 ps against a whole-rail figure of 21.8 ps before and
to 31.6 against 30.4 ps now. 
In the clean-clone CI run of 363d0f7, which also carried the DAC
reference divider of l 30 units (settling-n, attempt 5), the model bench
read N = 16 against N = 2 as 0.196 % at tt, against 0.039 % in a hand run
of the same DAC with the former LDO, and the fit of its regulator step
gave 0.29 % against -0.007 %. The compare bench stopped at tt with the
transistors 0.18 % off 575 MHz before the step, more than its 0.1 %, and
the ripple bench read 36.2, 37.7 and 35.5 ps at tt, ss_hot and ff_cold
(30.4 ps at tt in a hand run with the former DAC reference). That run was
stopped once those had failed. Not kept: the settling between N = 2 and
N = 16 and the compare bench are rows of the corners, so the LDO was set
back and the miss at the crossings stays listed.
