# trim_ctrl.sdc - timing constraints of the start-up search controller (rtl/trim_ctrl.sv).
# For the flow around the kit's stock OpenROAD flow (not written yet: signoff/pending, flow).
#
# clk is the gated controller clock (sg13g2_lgcp_1 after the register clock CLK_REG in
# cells/saltiq.sp), 250 MHz. CLK is high for 35 % of the period (the T/H tracks while it is
# high; a clock requirement of the datasheet), so clk falls 1.4 ns after it rises.
create_clock -name clk -period 4.0 -waveform {0 1.4} [get_ports clk]

# q[14:0] come from the encoder's DFFs, clocked by CLK_REG, which leads clk by the clock gate's
# delay. Relative to clk's rising edge q changes at t_cq(DFF) - t_gate:
#   latest   t_cq at the slow corner (<= 0.45 ns) + wire (0.05 ns) - gate at its fastest (>= 0 ns)
#   earliest t_cq at the fast corner (>= 0.10 ns) - gate at its slowest (<= 0.40 ns)
# trim_ctrl retimes q on the falling edge of clk, so setup and hold are both checked against
# that edge: 1.4 ns after the rising edge that launches q, 2.6 ns before the next one.
set_input_delay -clock clk -max 0.50 [get_ports {q[*]}]
set_input_delay -clock clk -min -0.30 [get_ports {q[*]}]

# rst_n: released once the supplies have settled (datasheet), from a kit buffer on CLK's domain.
set_input_delay -clock clk -max 1.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# Outputs reach static trim lines of the bank and the top's flags: one clock to settle.
set_output_delay -clock clk -max 1.0 [get_ports {trim c1[*] c2[*] fine[*] done fail}]
set_output_delay -clock clk -min 0.0 [get_ports {trim c1[*] c2[*] fine[*] done fail}]
