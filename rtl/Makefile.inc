# rtl/Makefile.inc - trim controller: d_cosim image and Icarus bench.
# Included by the project's Makefile from the project root.
#   make rtl       build/rtl/trim_ctrl_cosim.vvp, the image that cells/trim_ctrl_cosim.inc loads,
#                  and build/rtl/logic_cosim.vvp, the one cells/encoder_cosim.inc loads
#   make rtl-test  the self-checking bench; ends on 'trim_ctrl_tb: N passed, N failed'
#   make enc-test  the encoder's logic view against every code and every lone bubble

IVERILOG ?= iverilog
VVP      ?= vvp
RTL_DIR  := build/rtl

TRIM_CTRL_SRC := rtl/trim_ctrl.sv
TRIM_CTRL_TB  := tb/trim_ctrl_tb.sv
KIT_VERILOG   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
KIT_MODELS    := $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v

.PHONY: rtl rtl-test enc-test

rtl: $(RTL_DIR)/trim_ctrl_cosim.vvp $(RTL_DIR)/logic_cosim.vvp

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

# The kit's cell models print 'sorry: ifnone with an edge-sensitive path' for some specify
# blocks; their paths are zero delay, so the warnings are dropped and any other message kept.
$(RTL_DIR)/encoder_logic_cosim.v: cells/encoder.sp cells/trim_ctrl_cosim.inc rtl/trim_ctrl_cosim.sv scripts/gen_encoder_cosim.tcl
	@mkdir -p $(RTL_DIR) build/gen
	tclsh scripts/gen_encoder_cosim.tcl build/gen/encoder_cosim.inc $@

$(RTL_DIR)/logic_cosim.vvp: $(RTL_DIR)/encoder_logic_cosim.v $(TRIM_CTRL_SRC) rtl/trim_ctrl_cosim.sv
	$(IVERILOG) -g2012 -s logic_cosim -o $@ $^ $(KIT_MODELS) 2>&1 | { grep -v 'sorry: ifnone' || true; }
	@test -s $@

$(RTL_DIR)/encoder_logic_tb.vvp: $(RTL_DIR)/encoder_logic_cosim.v $(TRIM_CTRL_SRC) rtl/trim_ctrl_cosim.sv tb/encoder_logic_tb.sv
	$(IVERILOG) -g2012 -s encoder_logic_tb -o $@ $^ $(KIT_MODELS) 2>&1 | { grep -v 'sorry: ifnone' || true; }
	@test -s $@

enc-test: $(RTL_DIR)/encoder_logic_tb.vvp
	$(VVP) -n $< > $(RTL_DIR)/encoder_logic_tb.log 2>&1; rc=$$?; cat $(RTL_DIR)/encoder_logic_tb.log; \
	test $$rc -eq 0 && tail -n 1 $(RTL_DIR)/encoder_logic_tb.log | grep -Eq '^encoder_logic_tb: [0-9]+ passed, 0 failed$$'
