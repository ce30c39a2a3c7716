settling_model, attempt 1: the LDO without its lag-lead network
================================================================

Row: settling at fixed codes from the third burst, at most 0.05 % (model
bench, open-loop bursts of the extracted top).

Change: the LDO's 200 kohm and 5.5 pF lag-lead network from the first
stage's output to vdd was replaced by a 270 kohm resistor from that output
to the mirror's diode node, a fixed gain with no slow pole (doc/design_failures.rst,
"Lag-lead network settled over microseconds").

Result: at tt the bursts from the third after enable moved from 0.20 %
(scratch run of the same bursts with the lag-lead network) to 0.040 % (CI
run). At ff_cold the row still reads 0.052 %, and the seven bursts at the
FCW = 15 codes alternate by about 0.035 % while vn, vp and vreg start every
burst within 8 uV (probed scratch copy of the CI deck). Kept.
