crossings-bias, attempt 3: half the LDO output, a 1:4 mirror in the LDO
=======================================================================

Row: bias supply current at most 30 uA at every corner and crossing (bias
bench, schematic). It read 30.8 uA at ss_lowrc_hot.

Change: the LDO output of the bias (xp3) is halved to W 26 in two fingers of
xp4's width, so it gives 4.2 uA at tt. The LDO keeps its diode xm0 and takes
the tail from it at about 4:1 (xmt W 15.5 in four fingers, formerly W 8 in
two). The reference branch, the core and the DAC output are untouched, so
vref and ib_dac cannot move. xmt sits at only 0.12 V, so its current does
not follow the width ratio, and W 15.5 was chosen in a scratch operating
point at tt, ss_hot and ff_cold against the former tail. The bias bench
keeps its W 4 diode, which is the LDO's own diode, and the behavioural
stand-in of the bias now gives the LDO 5 uA.

Result: the supply current falls from 21.0, 22.8 and 19.7 uA to 16.9, 18.2
and 15.8 uA at tt, ss_hot and ff_cold and from 30.8 to 24.6 uA at
ss_lowrc_hot, the largest of all nine runs (bias bench, runs
build/signoff/base-bias-* before and b3-bias-* after, schematic). vref and
ib_dac read the same to the last printed digit at all nine runs, and ib_ldo
is half of ib_dac to within 0.2 %. The LDO's tail reads 14.31, 16.13 and
12.67 uA against 14.29, 16.05 and 12.76 uA before (+0.1, +0.5 and
-0.7 %, scratch operating point of the LDO bench at tt, ss_hot and
ff_cold). The LDO bench moved by at most 0.3 dB of rejection and 0.2 mV of
droop at any run (b3-ldo-*).

Noise at tt, from .noise on a scratch copy of the LDO bench at 1.68 V and
full load, 1 kHz to 100 MHz: the tail current's noise rises from 40 to
54 nA rms (+34 %), as expected from twice the mirror gain on half the
current, but vreg's noise moves from 316.2 to 317.1 uV rms (+0.3 %) and the
DAC input's noise (at ib_dac's diode) from 238.0 to 238.7 uV rms (+0.3 %,
+1.7 % at 1 MHz). The tail's noise is common to both inputs of the first
stage, so little of it reaches vreg. Kept.
