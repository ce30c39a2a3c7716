# Burst logic

The logic runs the bursts and closes both loops. Every register acts on the falling edge of REF, which is the logic clock `clk`. Four modules make it up: the register block (`kapwake_registers`), the sequencer that raises PRESET and ARM and marks the capture edge (`kapwake_sequencer`), the loop with the band search and the lock detector (`kapwake_loop`), and a small select module (`kapwake_select`) that picks the loop's next state by the count and the early/late bit.

## Ports

ngspice's d_cosim binds the ports of `kapwake_logic` by position, so their order must not change.

| port | direction | width | description |
|---|---|---|---|
| clk | in | 1 | REF, 25 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| reg_addr | in | 4 | register address |
| reg_wdata | in | 8 | write data |
| reg_write | in | 1 | write strobe, sampled on the falling edge |
| count | in | 6 | ring edges counted in the last run window |
| early | in | 1 | 1 when edge FCW came before the window closed (ring fast) |
| preset | out | 1 | PRESET to the DAC output enable and the preset switches |
| arm | out | 1 | ARM to the phase generator |
| coarse | out | 7 | coarse code |
| fine | out | 9 | fine code, the integer part of the fine accumulator |
| last | out | 6 | FCW - 1, on which the counter arms edge FCW |
| locked | out | 1 | lock status |
| reg_rdata | out | 8 | read data of reg_addr, combinational |

Every output comes straight from a flop except reg_rdata.

## Bursts

Take A as the falling edge on which ARM rises. The start edge is the REF rising edge 20 ns later, and the run window closes one REF period after it.

| falling edge | event |
|---|---|
| A - 40 ns | PRESET rises (N of 4 and more) |
| A | ARM rises |
| A + 40 ns | ARM falls |
| A + 80 ns | capture: count and early are taken, the codes change, PRESET falls (N of 4 and more) |
| A + 40 N ns | ARM rises for the next burst |

At N = 2 and 3 PRESET stays high from the first burst on, and at N = 2 the capture edge is also the next burst's A. After CTRL.enable is written, PRESET rises on the next edge, so the first burst starts 100 ns after that edge. Clearing enable drops PRESET and ARM on the next edge, abandons a burst in flight and holds the codes.

## Registers

A write lands on the falling edge with reg_write high. A refused write keeps the old value and sets STATUS.error.

| addr | name | access | reset | contents |
|---|---|---|---|---|
| 0x0 | CTRL | rw | 0x00 | bit 0 enable, bit 1 manual |
| 0x1 | FCW | rw | 24 | 15 to 24, other values refused |
| 0x2 | N | rw | 4 | 2 to 16, other values refused |
| 0x3 | GAIN | rw | 0x59 | bits 3:0 acquisition gain, bits 7:4 restart gain, each the exponent of a step in eighths of a code (9 is 64 codes, 0 is 1/8 code), and a field above 9 is refused |
| 0x4 | RATIO | rw | 20 | fine codes that one coarse step replaces at a fine end |
| 0x5 | CPC | rw | 4 | coarse codes a count, for one-count FCW changes |
| 0x6 | MCOARSE | rw | 0 | manual coarse code, bits 6:0 |
| 0x7 | MFINE_LO | rw | 0 | manual fine code, bits 7:0 |
| 0x8 | MFINE_HI | rw | 1 | manual fine code bit 8 in bit 0 |
| 0x9 | CODE_COARSE | ro | 0 | coarse code driven |
| 0xA | CODE_FINE_LO | ro | 0 | fine code driven, bits 7:0 |
| 0xB | CODE_FINE_HI | ro | 1 | fine code driven, bit 8 in bit 0 |
| 0xC | COUNT | ro | 0 | count taken at the last capture |
| 0xD | STATUS | r, w1c | 0x00 | bit 0 locked, bit 1 searching, bit 2 calibration failed, bit 3 error (sticky, cleared by a write with bit 3 set) |
| 0xE, 0xF | | | 0x00 | unmapped, writes refused |

Writes to 0x9 to 0xC, 0xE and 0xF are refused. Unused bits read 0. FCW, N and the manual codes are registered at once and read back at once, but the loop and the sequencer only take them at the next capture. Two writes between captures that return FCW to its old value change nothing.

## Loop

Enable with manual at 0 starts a cold start. The band search sets the seven coarse bits in seven bursts, most significant first, with the fine code at 256. Each burst tries the code found so far with the next bit set and clears that bit again if the ring was fast, that is if the count was above FCW, or equal to FCW with early set. The search uses early because the count alone only knows the frequency to within a count (25 MHz). It ends on the highest code whose ring is not fast, within one coarse step below FCW x 25 MHz, so the fine loop starts well inside its range. With the ring model of the unit test (4.7 MHz a coarse step) and FCW = 24 the trials are 64, 96, 80, 72, 68, 66 and 67, and the search ends on 66 at 597.8 MHz.

After the search the coarse code follows the count with a dead band of FCW and FCW + 1. A count below moves it up one step and a count above moves it down one step, and the fine code holds. Inside the dead band the fine accumulator (9 integer and 3 fraction bits) steps down when the count is FCW + 1 or early is set, and up otherwise. Its gain starts at the acquisition gain and drops by one on every reversal, down to 1/8 code. While locked is high (as the capture before set it), a step the same way as the one before raises the gain by one, doubling the step, when the run already holds two steps, or three once the step is 2 codes or more and at FCW 15 to 18, up to the restart gain (4 codes by default). At FCW 15 to 18 a code moves the last edge far more than the burst noise does, so three small steps the same way are often only a crossing of one code, and doubling there after two raised the tracking bandwidth to 0.096 of REF/N in the model. A run is the steps since the last reversal: a reversal or the first step after a restart sets its length to 1, a step the same way adds 1 up to 3, and every fine restart clears it. A change of the ring's speed in lock is thus followed at 1/8, 1/8, 1/4, 1/2, 1, 2 and then 4 codes a burst (1/8, 1/8, 1/8, 1/4 and so on at FCW 15 to 18), where the halving gain alone would follow it at 1/8 code a burst. A step past either end of the fine range moves the coarse code one step, moves the fine code back by RATIO and restarts the gain at the restart gain, and so does a coarse move once the fine loop has stepped. A second coarse move in a row means a jump or a lost lock, with the fine code far from where it belongs, so it restarts the fine loop at twice the restart step (one above the restart field, at most 9). After a jump of ten coarse steps the loop then relocked in 20 to 27 bursts on the logic bench, with the parameter files of the extracted ring in tests/cases. With lock taken at the tracking gain it took 26 to 39, and 46 to 63 with every coarse step restarting at the restart step. The acquisition step of 64 codes is too large here, because it moves the count out of the dead band again.

An FCW change that the loop takes at a capture is handled by its size. One count moves the coarse code by CPC (up for a higher FCW, saturating at 0 and 127) and restarts the fine loop at the restart gain. A larger change, or any change during a search, reruns the search. The count of that burst is dropped, because it was measured against the old FCW.

In manual mode every capture loads MCOARSE and MFINE, and the loop does not step. When manual is cleared with enable still set, the next capture is an ordinary loop update from the manual codes at the restart gain, with no search.

### Lock

locked reports lock after four settled bursts, and is withdrawn when the frequency may have moved. It rises on the capture of the fourth burst in a row with the count inside the dead band and a bang-bang step of one code or less, as long as no three of those steps in a row go the same way. Steps up 1, down 1/2, up 1/4 and up 1/4 code report lock on the fourth, while a fine code that walks down a code a burst never does. The gain is then still on its way down to 1/8 code, one halving a reversal, so the loop reports lock before it reaches the tracking gain. A larger step, a coarse step or a fine-end handover starts the count again; a larger step while locked, from a gain raised on a run, leaves locked high.

The early/late bit is not required to alternate on every burst. At the lock point the burst's own noise (about one fine code rms in the model) makes the bit close to random, so four alternating bits in a row can take tens of bursts, and in the model some cold starts never saw them within 60 bursts.

locked falls, and the count starts again, on the capture of:

| event | why |
|---|---|
| a count outside the dead band | the coarse loop steps |
| a fine step that continues a run which has already moved the fine code by 8 codes, or 4 codes at FCW 15 and 16 | a run that long means that the ring's speed has moved |
| a fine-end handover | the coarse step and the restart after it move the ring: while locked stayed high through a handover, single locked bursts after one were up to 0.55 % off on the logic bench |
| a search, a manual capture, an FCW change taken at a capture | the loop starts again |

Clearing enable clears it too. The run's movement is kept in eighths of a code, saturating at 127: a step the same way adds its size, a reversal or the first step after a restart sets it to the step's size, and every fine restart clears it. The test is on the movement before the step, so a run of 1/8, 1/8, 1/4, 1/2, 1, 2 and 4 codes drops locked on its eighth step at FCW 24, and at FCW 15 a run of 1/8, 1/8, 1/8, 1/4, 1/2, 1 and 2 codes (4.125) drops it on its eighth step too. At FCW 15 and 16 a fine code moves the last edge about three times as far as at FCW 24. On the model's parameters of the three corners 8 codes are 0.39 % to 0.58 % of the frequency at FCW 24 and 4 codes 0.57 % to 0.73 % at FCW 15. On each capture the count's rule sets locked first, and the movement and the handover then clear it.

### Calibration failure

Calibration fails when the search ends at 127 with the ring still slow, or ends at 0 and the next burst, run at code 0, is still fast. Code 0 needs that extra burst because the search itself never runs it. The failure sets STATUS bit 2, holds the codes and never reports lock. The next write that is not refused (to any register, a same-value write included) reruns the search at the next capture, and so does a new enable.

## Warm start

To start the loop from known codes, for example c and f at FCW = 24 and N = 4, write these after reset:

| order | address | data |
|---|---|---|
| 1 | 0x1 FCW | 24 |
| 2 | 0x2 N | 4 |
| 3 | 0x6 MCOARSE | c |
| 4 | 0x7 MFINE_LO | f & 0xFF |
| 5 | 0x8 MFINE_HI | f >> 8 |
| 6 | 0x0 CTRL | 0x03 |
| 7 | 0x0 CTRL | 0x01 |

The run starts on the edge after write 6 and loads c and f at once. Write 7 may follow on the very next edge, so the first capture already updates the codes at the restart gain. Writing GAIN with a restart field of 0 first starts the loop at 1/8 code.

## Timing

At 40 % REF duty the early/late bit arrives only 4 ns before the capture edge. The loop therefore computes four candidate next states while the burst runs, one each for a count below the dead band, a count of FCW and late, FCW and early or FCW + 1, and a count above. In `kapwake_select` the count, which settles first, picks two of them and early picks the final one, so early passes through a single multiplexer to the flops. Synthesis must keep `kapwake_select` as its own module: flattened, Yosys folds the select into the candidate logic and into flop enables, and early ends up eight cells deep. The module carries `keep_hierarchy`, which Yosys honours with read_verilog and with read_slang --keep-hierarchy, but read_slang without that option flattens it. Kept whole, the module still goes to ABC in one piece, and ABC's speed script merged early's multiplexer with the count's into two gate levels, so the flow maps early's multiplexer to one kit mux2 cell a bit before ABC runs (flow/early_mux.tcl, flow/README.md). The run's length and movement (9 flops) are part of the loop state and go through the same four candidates, so their next values come from registered state and the count and early only select among them.

Flops that reset to 1 (21 of the 135 that `yosys -p "read_verilog -sv rtl/*.sv; synth -top kapwake_logic; stat"` counts) map to sky130_fd_sc_hd__dfstp_1 behind a clock inverter, because the library has no falling-edge flop with a set alone.

## Tests

`make test` runs the unit test (tb/kapwake_logic_tb.sv) around a linear ring model and an ideal counter, and the tests of the reset test. The reset test, `tclsh tb/reset_test.tcl`, holds reset with every input unknown and then defined, releases it, samples every output and reg_rdata at all 16 addresses over 6 idle edges and 16 edges of bursts, and prints `unknown_outputs = K`. It exits non-zero only when Icarus can't build or run it or its printout is incomplete. The logic bench runs it after its own cases.
