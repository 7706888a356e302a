* a run folder whose deck left no record
.param vddd=1.2
.param ramp_lead=16 ramp_nsamp=288 ramp_spl=16 ramp_lsb=15m
