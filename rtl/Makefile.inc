# rtl/Makefile.inc - trim controller: d_cosim image and Icarus bench.
# Included by the project's Makefile from the project root.
#   make rtl       build/rtl/trim_ctrl_cosim.vvp, the image that cells/trim_ctrl_cosim.inc loads
#   make rtl-test  the self-checking bench; ends on 'trim_ctrl_tb: N passed, N failed'

IVERILOG ?= iverilog
VVP      ?= vvp
RTL_DIR  := build/rtl

TRIM_CTRL_SRC := rtl/trim_ctrl.sv
TRIM_CTRL_TB  := tb/trim_ctrl_tb.sv

.PHONY: rtl rtl-test

rtl: $(RTL_DIR)/trim_ctrl_cosim.vvp

$(RTL_DIR)/trim_ctrl_cosim.vvp: $(TRIM_CTRL_SRC) rtl/trim_ctrl_cosim.sv
	@mkdir -p $(RTL_DIR)
	$(IVERILOG) -g2012 -Wall -s trim_ctrl_cosim -o $@ $^

$(RTL_DIR)/trim_ctrl_tb.vvp: $(TRIM_CTRL_SRC) $(TRIM_CTRL_TB)
	@mkdir -p $(RTL_DIR)
	$(IVERILOG) -g2012 -Wall -s trim_ctrl_tb -o $@ $^

# The bench's last line is its count; any failure, a crash or a missing count exits non-zero.
rtl-test: $(RTL_DIR)/trim_ctrl_tb.vvp
	$(VVP) -n $< > $(RTL_DIR)/trim_ctrl_tb.log 2>&1; rc=$$?; cat $(RTL_DIR)/trim_ctrl_tb.log; \
	test $$rc -eq 0 && tail -n 1 $(RTL_DIR)/trim_ctrl_tb.log | grep -Eq '^trim_ctrl_tb: [0-9]+ passed, 0 failed$$'
