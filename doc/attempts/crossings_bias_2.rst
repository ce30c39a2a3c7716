crossings-bias, attempt 2: the reference branch halved, xn3 twice as long
=========================================================================

Row: bias supply current at most 30 uA at every corner and crossing (bias
bench, schematic). It read 30.8 uA at ss_lowrc_hot.

Change: this record is taken from the earlier run described in "Block
benches at the crossings", section Bias. As in attempt 1 the reference
branch was halved (xp5 at half width, xr2 longer), but xn3 kept its width
and was made twice as long, and xr2 was retrimmed for vref.

Result: vref still moved by up to 17 mV at the hot and cold ends. A change
that leaves the band alone must hold vref within about 0.5 % (under 4 mV),
so the bias was left unchanged. Not kept.
