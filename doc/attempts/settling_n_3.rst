settling-n, attempt 3: a fixed-gain first stage in the LDO
==========================================================

Row: at fixed codes the settled frequency differs by at most 0.1 % between
N = 2 and N = 16, with the hold capacitors' droop over the sleep printed
apart (model bench, open-loop bursts of the extracted top).

Change: the lag-lead network was replaced by a resistor from the first
stage's output to the mirror's diode node, so that vreg lies on a load line
of about 30 ohm with no slow pole. This record is written from the earlier
runs in doc/design_failures.rst, "First-stage resistor chosen by sweep", and
doc/attempts/settling_model_1.rst.

Result: 200 kohm left 0.72 mV between N = 2 and N = 16, and 400 and 600 kohm
cost phase margin (49 and 33 degrees at full load). At 270 kohm the model
bench read N = 16 against N = 2 as 0.137, 0.026 and 0.027 % at tt, ss_hot
and ff_cold (CI run, extracted ring), of which the bench took 0.140, 0.023
and 0.021 % as droop, and a scratch run of the LDO and bias with burst loads
put vreg 0.15 mV apart. Kept, for the settling row, but the N figure net of
droop was not shown.
