settling-n, attempt 4: a burst at N = 4 between N = 2 and N = 16
================================================================

Row: at fixed codes the settled frequency differs by at most 0.1 % between
N = 2 and N = 16, with the hold capacitors' droop over the sleep printed
apart (model bench, open-loop bursts of the extracted top).

Change: the model bench took the change over the first sleep at N = 16 as
the droop, so the figure net of droop was about zero by construction. A
probed copy of the bench's FCW = 24 deck at tt, and a second run at the
stepped codes alone (N = 4, 2, 4, 16, 8 and 2), showed that the change does
not grow with the sleep: the bursts at N = 4, 8 and 16 read 622.70, 622.72
and 622.78 MHz against 622.06 at N = 2 (scatter about 0.016 %). PRESET never
falls at N = 2 (nor at N = 3, where the sequencer holds it high), so the
step appears at every N of 4 or more. The first of the two bursts at N = 16
is now a burst at N = 4 at the same codes, and ``sleep_split`` takes the
step at N of 4 or more (``sleep_offset``) and the droop a second from the
bursts at N = 2, 4 and 16. The bench prints ``settling_n_pct`` (N = 16
against N = 2), ``droop_16_pct`` (the droop over the 13 periods of sleep at
N = 16) and ``settling_n_net_pct``, the first less the second. The model
takes the step at every N of 4 or more and the droop as two parameters.
The run has the same number of bursts and 480 ns less sleep, and its deck
took 3.1 % fewer Newton iterations (152 591 against 157 466, 0.7 % of the
bench's total). Its elapsed time was not compared, because the machine was
loaded.

Result: at tt, N = 16 against N = 2 reads 0.122 % with a droop of -0.0014 %,
so 0.123 % net of droop against -0.003 % before (model bench, extracted
ring; before from the CI run and from build/signoff/model-tt, after from
build/signoff/model-tt-split). The other rows at tt hold (locked 27 bursts
against 24, cold start 21, relock 18, no false unlock). The bench change alone was not run at ss_hot and ff_cold.

Not landed. The model's new sleep step moves every model row, and alone it
was run at tt only, where the locked output rose at burst 27 against 24
(limit 30, and 26 at ff_cold before). The bench is as before, and this
record keeps what the split showed: the change between N = 2 and N = 16 is
a step at every N of 4 or more, not droop.
