crossings-ldo, attempt 2: a 1:50 gate replica with a larger resistor and lead
============================================================================

Row: LDO droop at most 15 mV from the fourth cycle and at least 33 dB of
rejection at 10 MHz for VDD from 1.68 to 1.74 V, at every corner and
crossing (LDO bench, schematic). 15.5 mV at ff_hot_low and ss_lowrc_hot
and 31.4 dB at ss_lowrc_hot.

Change: the replica diode that holds the pass gate to vdd went from 1:100
to 1:50 of the pass (xmd W 10). Its larger gm moves the gate's pole up and
holds the gate more firmly to vdd at 10 MHz, but it also halves the gate
stage's gain, so the first-stage resistor went to 405 kohm (L 450) and the
lead to 0.4 pF.

Result: at ss_lowrc_hot the rejection came to 34.4 dB and the droop to
12.8 mV, and the droop stayed below 13 mV everywhere (runs
build/signoff/v3-ldo-*, schematic). At ss_lowrc_cold the rejection fell
from 33.3 to 32.7 dB, because the loop gain at 10 MHz dropped by about
1 dB in the cold. The gate stage's current no longer matched the first
stage at full load, which moved vreg by -6.8 mV at tt, and the phase margin
at ss_hot fell to 61.1 degrees (scratch loop-gain deck, 64.5 on the
present LDO). Not kept.
