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
opens the switch 1 ns after the step, once VH has settled. Row: comparator_delay (ss).

2. Fine-trim gates driven from VDDD
-----------------------------------

F0..F5 gate triode devices in each TIQ's NMOS source. With their last buffers on VDDD, a VDDD
move after trim changes the bank's conductance and moves the trimmed thresholds; no row moved
VDDD after trim, and VDDD ripple had no budget.

Now: every trim line's last buffer (TRIM, TRIMB, C1, C2, F0..F5) sits on VDDA in
``cells/saltiq.sp`` (written by ``scripts/gen_saltiq.tcl``), so only VDDA, which already calls for
a new search when it moves, reaches the trim gates.

3. Linear sampler in the SNDR model
-----------------------------------

The planned model's hold node has one bandwidth and a straight-line pedestal, which make no
harmonics, while the plan budgets HD3 <= -40 dBc and no bench measured it. A tracking time
constant that varies with the input would make a second harmonic that the model cannot see.

Now: the th_boot bench samples a coherent full-scale 119.08 MHz sine and prints the held
samples' HD2 and HD3 (``th_boot.hd2_dbc``, ``th_boot.hd3_dbc``) at every corner. The model is
not built yet; its description (``docs/model.md``) takes the measured harmonics into the hold
node, and the case stands on signoff/pending until the model uses them.
