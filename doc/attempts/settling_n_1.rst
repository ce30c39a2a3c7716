settling-n, attempt 1: an integrating LDO with a 0.45 pF lag capacitor
======================================================================

Row: at fixed codes the settled frequency differs by at most 0.1 % between
N = 2 and N = 16, with the hold capacitors' droop over the sleep printed
apart (model bench, open-loop bursts of the extracted top).

Change: the lag capacitor of the LDO's lag-lead network was cut to 0.45 pF,
so that the regulator settles from the second burst. This record is written
from the earlier runs in doc/design_failures.rst, "An integrating loop holds
the average, not the run".

Result: the regulator settled from the second burst, but at N = 2 the run
window sat 2.9 mV (0.33 %) above N = 16, because an integrator holds the
average of vreg at its target and the run at N = 2 sees half a droop more
(schematic runs at tt). Not kept.
