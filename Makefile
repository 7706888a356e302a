# Saltiq - 4-bit 250 MS/s TIQ flash ADC on IHP SG13G2.
#   make sim     the main job: the ramp bench (whole circuit) at typical, with its results
#   make check   builds from source, runs the tests and `signoff run` on signoff/*.toml,
#                and ends on 'check: N passed, N failed'
#   make rtl     the controller for ngspice's d_cosim (Icarus)
#   make rtl-test  the controller's self-checking Icarus bench
#   make top     regenerates cells/saltiq.sp from its generator
#   make corners the ramp bench at every corner, one run each (a longer sweep, outside CI)
#   make steps   the trim bench's full step table (every unit, every code) at tt and ff 1.26 V
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
TCLSH ?= tclsh

.PHONY: all sim check top corners steps clean
all: rtl

include rtl/Makefile.inc

sim: rtl
	signoff sim signoff/saltiq.toml ramp --corner tt --samples 0

check:
	$(TCLSH) scripts/check.tcl

top:
	$(TCLSH) scripts/gen_saltiq.tcl

corners: rtl
	for c in tt ss ff sf fs; do signoff sim signoff/saltiq.toml ramp --corner $$c --samples 0 || exit 1; done

steps:
	TRIM_STEP_TABLE=1 signoff sim signoff/saltiq.toml trim --corner tt --samples 0 --at vdd=1.2
	TRIM_STEP_TABLE=1 signoff sim signoff/saltiq.toml trim --corner ff --samples 0 --at vdd=1.26

clean:
	rm -rf build
