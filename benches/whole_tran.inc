* whole_tran.inc - transient settings shared by the whole-circuit decks (ramp, ramp500, power).
*
* About 1,900 PSP devices over 1 to 2 us; device evaluation is ~90% of the time, so the number of
* Newton iterations sets the run time (design notes, items 13 and 18).
*   method=gear   BDF integration
*   klu           the KLU sparse solver
*   reltol=5e-3   Newton and truncation tolerance (SPICE's default is 1e-3)
*   xtrtol=7      trtol kept at 7 with the XSPICE bridges present (ngspice drops it to 1 for them)
*   chgtol=1e-12  the charge floor of the truncation test (with reltol: a 5 fC floor)
*   rshunt=1e9    1 Gohm from every node to ground: the bootstrapped gate and the hold node
*                 have no DC path (design notes, items 14 and 15)
* Each deck's tran line sets a 50 ps step limit (tmax), below the clock tree's 30 to 50 ps edges:
* without it these tolerances let single steps span whole edges, and runs stopped on 'timestep
* too small' (design notes, item 18). Decisions are DC-accurate at every step; these settings
* set how finely edges are followed.
.option method=gear klu reltol=5e-3 xtrtol=7 chgtol=1e-12 rshunt=1e9
