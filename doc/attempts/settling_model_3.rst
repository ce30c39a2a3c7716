settling_model, attempt 3: reltol 1e-4
======================================

Row: settling at fixed codes from the third burst, at most 0.05 % (model
bench, open-loop bursts of the extracted top).

Change: the same probed scratch copy of the ff_cold bursts at the FCW = 15
codes with reltol 1e-4 instead of the default (doc/design_failures.rst,
"Settling row at ff_cold is the simulator's scatter").

Result: the bursts settle to 0.0052 %, at 2.2 times the CPU, with the same
shift of the ring of about 0.19 % against the loop bench's step control. Not
kept, for the reasons of attempt 2.
