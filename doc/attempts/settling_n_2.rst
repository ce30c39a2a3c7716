settling-n, attempt 2: smaller lag capacitors and a copied load line
====================================================================

Row: at fixed codes the settled frequency differs by at most 0.1 % between
N = 2 and N = 16, with the hold capacitors' droop over the sleep printed
apart (model bench, open-loop bursts of the extracted top).

Change: three ways of giving vreg a load line instead of an integrator. This
record is written from the earlier runs in doc/design_failures.rst, "Smaller
lag capacitors and a copied load line".

Result: lag capacitors of 0.1 to 0.2 pF brought the N = 2 against N = 16
difference through zero, but the phase margin fell to 21 to 42 degrees. A
copy of the pass current fed into the divider formed a fast second loop
around the output capacitor (33 degrees at full load). A 1:25 pass mirror
with a 50 kohm lag resistor dropped the crossover to 3.5 to 7 MHz and opened
an 8.4 mV gap between the N values (schematic runs at tt). Not kept.
