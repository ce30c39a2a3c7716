crossings-bias, attempt 1: the reference branch halved, xn3 at half width
=========================================================================

Row: bias supply current at most 30 uA at every corner and crossing (bias
bench, schematic). It read 30.8 uA at ss, 1.71 V, 105 C with low passives
(ss_lowrc_hot).

Change: this record is taken from the earlier run described in "Block
benches at the crossings", section Bias. The reference branch was halved,
with xp5 at half width, xr2 twice as long and xn3 at half width, so that
xn3 kept its current density.

Result: the supply current came to 30.0 uA at ss_lowrc_hot, but vref rose
by 48 mV, because the narrower xn3 has another threshold. vref sets vreg
and with it the band. Not kept.
