* a run folder whose deck left no record
.param vddd=1.2
.param ramp_tclk=4n ramp_tread0=102n ramp_nsamp=288 ramp_spl=16
