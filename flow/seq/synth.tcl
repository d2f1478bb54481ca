# Synthesis of the Bhapre sequencer (logic/seq.sv) to sky130_fd_sc_hd, mapped with the typical
# Liberty; flow/seq/size.tcl then sets the drive, and the same netlist is timed at every corner
# (flow/seq/sta.tcl).
#   yosys -c flow/seq/synth.tcl      (from the project root; SEQ_NETLIST names the output,
#                                     default build/seq_synth.v)
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/seq_synth.v
if {[info exists ::env(SEQ_NETLIST)]} { set out $::env(SEQ_NETLIST) }
# cells kept out of plain logic: probe points and multi-domain (lpflow) cells, as the kit's flow
# does, scan flip-flops (sdf) and delay cells, which this logic has no use for, and NOR3/NOR4
# (three or four PMOS in series): abc takes nor3b_1 for tm, whose rising output alone takes
# 1.6 ns at ss_n40C_1v60; without them the enables after DH and DL are AND-type gates
set dont_use {-dont_use *probe* -dont_use *lpflow* -dont_use *sdf* -dont_use *dlygate*
              -dont_use *clkdly* -dont_use *nor3* -dont_use *nor4*}

# the cells as black boxes, so that checks know their pins
read_liberty -lib $lib
read_slang logic/seq.sv --top seq
hierarchy -check -top seq
synth -top seq -flatten
# flip-flops with asynchronous reset and set as the library has them
dfflibmap -liberty $lib {*}$dont_use
abc -liberty $lib {*}$dont_use
opt_clean -purge
# constants from the kit's tie cell
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
check -assert
tee -o [file rootname $out].stat stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out
