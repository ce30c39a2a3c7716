settling_model, attempt 2: a 20 ps largest step
===============================================

Row: settling at fixed codes from the third burst, at most 0.05 % (model
bench, open-loop bursts of the extracted top).

Change: the ff_cold bursts at the FCW = 15 codes with a largest time step of
20 ps, in a probed scratch copy of the CI run's deck (doc/design_failures.rst,
"Settling row at ff_cold is the simulator's scatter").

Result: the seven bursts read 376.88 to 376.93 MHz and settle to 0.0032 %,
at 2.6 times the CPU, but the ring runs about 0.19 % faster than at the
project's step control. The model is checked against the loop bench at that
step control, so the bench keeps it, and the CPU budget is already exceeded
(signoff/pending, cpu-budget). Not kept.
