Design review cases held for the plan
=====================================

Cases from the second review of the plan (the reading review that followed the project's own
design review; the first round's findings DR1 to DR12 stand in ``docs/review.md``). Each entry
says what was wrong in the plan, in this project's words, what the circuit or bench does now, and
the run that shows it.

1. Delay bench timed from the sampling edge
-------------------------------------------

The TIQ comparator has no clock: it follows VH in track as well as in hold. A bench that steps
VIN during track and times from the sampling edge leaves out the part of the resolve time that
falls before the edge; an early enough step reads zero or less. In use a 119 MHz full-scale sine
crosses a threshold at up to about 90 mV/ns, possibly just before sampling, and then the whole
resolve time must fit before the register edge.

Now: ``benches/delay.sp`` times from the step's 50% point on VH to T_k at the DFF's D pin, and
opens the switch 1 ns after the step, once VH has settled. Row: comparator_delay (ss). Timed
this way at tt (schematic, ``signoff sim signoff/saltiq.toml delay --corner tt --samples 0``) the
bank is far too slow: 24.9 ns at the worst, a lower bound, against 1.5 ns; the row stands on
``signoff/pending`` and the comparator is to be reworked.

2. Fine-trim gates driven from VDDD
-----------------------------------

F0..F5 gate triode devices in each TIQ's NMOS source. With their last buffers on VDDD, a VDDD
move after trim changes the bank's conductance and moves the trimmed thresholds; no row moved
VDDD after trim, and VDDD ripple had no budget.

Now: every trim line's last buffer (TRIM, TRIMB, C1, C2, F0..F5) sits on VDDA in
``cells/saltiq.sp`` (written by ``scripts/gen_saltiq.tcl``), so only VDDA, which already calls for
a new search when it moves, reaches the trim gates. No simulation was run for this case: with the
buffers on VDDA the trim gates' high level is VDDA by construction.

3. Linear sampler in the SNDR model
-----------------------------------

The planned model's hold node has one bandwidth and a straight-line pedestal, which make no
harmonics, while the plan budgets HD3 <= -40 dBc and no bench measured it. A tracking time
constant that varies with the input would make a second harmonic that the model cannot see.

Now: the th_boot bench samples a coherent full-scale 119.08 MHz sine and prints the held
samples' HD2 and HD3 (``th_boot.hd2_dbc``, ``th_boot.hd3_dbc``) at every corner. Schematic, 128
samples of 119.14 MHz (61 cycles, the nearest coherent tone at that length), ``th_boot`` bench at
the five corners outside CI: HD2 -56.8 to -62.2 dBc, HD3 -85.5 to -92.0 dBc, with a track time
constant of 80 to 112 ps. For this switch the case's numbers (30 to 290 ps) do not hold and the
harmonics cost well under 0.1 dB of SNDR, but the plan's gap held. The model is
not built yet; its description (``docs/model.md``) takes the measured harmonics into the hold
node, and the case stands on signoff/pending until the model uses them.
