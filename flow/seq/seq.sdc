# Bhapre sequencer (logic/seq.sv): clocks and budgets for OpenSTA (flow/seq/sta.tcl).
# i = {SEQCK, CLK, RSTN, PCEN, DH, DL}; q = the 32 enables.
# The slews of SEQCK, DH and DL and the load of each q bit come from the transistor circuit at
# the corner (scripts/seq_timing.py writes them to a second SDC, read after this one).

# SEQCK (clkgen, about 1 ns after the CLK rise) moves the slot registers; CLK's falling edge
# moves the decision registers; both run at the 20 MS/s slot rate. No clock tree: the port's
# edge reaches the register pins directly, so the clocks are propagated from the ports.
create_clock -name seqck -period 50 [get_ports {i[5]}]
create_clock -name clk -period 50 [get_ports {i[4]}]
set_propagated_clock [all_clocks]

# Every path to an enable is timed from SEQCK's edge at the port: the enables are due at the
# drv cells within the slot (the windows are checked by scripts/seq_timing.py, not here).
set_output_delay 0 -clock seqck [all_outputs]
# The decisions are timed from their own edge (input delay 0 against SEQCK): their paths to
# tp, tm, tz are combinational.
set_input_delay 0 -clock seqck [get_ports {i[1] i[0]}]
# RSTN and PCEN change far from any edge (reset, a slot boundary); CLK's own edge is the
# bench's (50 ps); defaults until the corner's SDC sets the measured edges.
set_input_transition 0.1 [all_inputs]
