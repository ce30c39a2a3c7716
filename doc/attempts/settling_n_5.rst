settling-n, attempt 5: a faster divider for the DAC's reference
================================================================

Row: at fixed codes the settled frequency differs by at most 0.1 % between
N = 2 and N = 16, with the hold capacitors' droop over the sleep printed
apart (model bench, open-loop bursts of the extracted top).

Change: in the probed copy of the model bench's FCW = 24 deck at tt, vreg
sags about 13 mV while the ring runs and recovers over the next 40 ns, and
the DAC's reference (4/7 of vreg, fourteen units of 14 kohm with 200 fF)
follows it with a time constant of about 15 ns. At N = 2 a burst starts
40 ns after the last one ended, with the reference still about 1 mV below
4/7 of vreg, while after any sleep it starts settled. Over the measured
edges the reference sat 0.41 mV (0.05 %) lower at N = 2 than at N = 16, and
the DAC's current moves by more than that fraction, because part of it is
taken back through the legs at vreg. The divider's units were halved to
l = 30 um, so it settles in a few ns and draws 14.9 uA instead of 7.6 uA
from vreg (about 11 uW). The 200 fF stays, so the kickback from the pair
and the divider's kT/C are unchanged. A scratch run that also halved the
capacitor read 0.068 % against 0.054 % with it kept.

Result: in the scratch copy of the unchanged bench's deck at tt, N = 16
against N = 2 fell from 0.137 % to 0.054 %. With attempt 4's bench, the
model bench reads 0.039 % with a droop of -0.015 %, so 0.054 % net of droop,
at tt, 0.050 % at ss_hot (0.066 % less a droop of -0.015 %) and 0.034 % at
ff_cold (0.026 % less -0.008 %), from build/signoff/model-tt-dacref,
model-ss_hot-dacref and model-ff_cold-dacref. At ss_hot the bursts at N = 2
now run faster than those at N = 4 and 16. At tt the bursts at fixed codes
run about 0.4 % slower than before, and at ff_cold the bursts at the tuning
curve's lock codes run 1 % below 600 MHz, because the DAC's current now
follows vreg's sag within the burst. The loop takes other codes for it, and
the band plan leaves 13.5 % above 600 MHz at the slowest crossing. The settling row
reads 0.030, 0.012 and 0.022 % at tt, ss_hot and ff_cold against 0.040,
0.016 and 0.052 %, the jitter estimate 25.2, 24.1 and 26.0 ps, and the
other model rows hold at the three corners. The nextburst bench at
tt reads a smallest share of 116.5 % against 115.6 % (build/signoff/
nextburst-tt-dacref, and a scratch copy of its deck with the old divider),
and the step onto the hold capacitors when PRESET falls reads 2.75 to
3.33 mV on vn and 0.56 to 0.79 mV on vp against 2.60 to 3.30 and 0.64 to
0.86 mV (scratch copies of the FCW = 24 deck at tt). All from the extracted
ring. 

In the clean-clone CI run of c64623d (this divider, attempt 4's bench and
the bias with its half-size LDO output) the model bench read N = 16
against N = 2 as 0.033, 0.075 and 0.020 % at tt, ss_hot and ff_cold (net of
droop 0.049, 0.062 and 0.017 %), the settling row 0.029, 0.014 and 0.029 %,
and the locked output rose at burst 25, 25 and 24. The compare bench then
stopped at ff_cold: at the codes that the open-loop bursts put at 575 MHz
the transistor loop ran 576.3 and 575.3 MHz, 0.139 % off before the step
against its 0.1 %. The ripple row rose to 33.1, 32.5 and 35.5 ps at tt,
ss_hot and ff_cold (limit 60), from 21.8, 18.3 and 18.0 ps, because the
faster divider also passes more of vreg's 10 MHz ripple to the DAC. The
run was stopped once the compare bench had failed. Not kept: the divider
is back at l 60 units, and the row stays listed.
