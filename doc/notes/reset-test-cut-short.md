# Reset test gave no figure for the slip it is meant to catch

Seen: the runner was tried on copies of rtl/sequencer.sv with single slips in them. With EN
left out of the PD clear, the logic bench printed its failures, but the reset test stopped
with "READY rose in 0 of 2 wake-ups" and no figure, and the runner exited before it printed
any figure. A missing figure fails the row, but only as a run that stopped.

Cause: the reset test stopped with no figure whenever its watched sequence was cut short.
That guards against a count of 0 taken over a sequence that did not run, but it also threw
away a count of unknown outputs that was already above 0.

Fix: the reset test prints its count whenever it saw an unknown output, and stops with no
figure only when the sequence was cut short and nothing was seen. tb/run_logic.sh runs all
three benches, prints the figures of those that finished and exits with 1 if any stopped.
signoff takes no figure at all from a command that exits non-zero, so a stopped bench still
fails both rows.

The slips and what the benches printed after the fix (none of them is committed):

| Slip in the sequencer | failures | unknown_outputs |
|---|---|---|
| READY loaded from the next EN (the planted fault) | 18 | 0 |
| synchroniser cut to one flop | 18 | 0 |
| EN not cleared by PD | 46 | 3 |
| READY not cleared by PD | 21 | 1 |
| synchroniser not cleared by PD | 16 | 0 |
| PD taken on clock edges only | 25 | 2 |
| count not cleared by PD | 30 | none, the reset test stopped |
| count kept running after EN | 0 | 0 |

The last slip changes no output, since EN and READY stay high once set.
