* a run folder whose deck left no record
.param vddd=1.2
.param pw_nsamp=64 pw_lead=2 pw_vlo=0.48 pw_lsb=15m
