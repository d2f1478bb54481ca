# Drive sizing of the synthesised sequencer (flow/seq/synth.tcl) with OpenROAD's resizer.
#   openroad -no_init -exit flow/seq/size.tcl      (from the project root)
# Environment: SEQ_LIB (the Liberty it sizes with: the slow one, ss_n40C_1v60, where the window
# is filled most), SEQ_NETLIST (mapped netlist in), SEQ_SIZED (sized netlist out), SEQ_SDC (the
# design's edges and loads on the ports, read after flow/seq/seq.sdc), SEQ_TARGET_NS (latest
# SEQCK-to-q and DH/DL-to-q arrival aimed at, ns). scripts/seq_timing.py runs it, with one
# set of loads for every corner, so that every corner times the same netlist.
# What it does: a port buffer of its own for a register that also feeds the gates of other
# ports (below); repair_design fixes the Liberty's slew and capacitance limits; repair_timing
# may resize cells (drive strength of the same function), swap pins, buffer or split loads.
# It keeps the logic as mapped. Prints each cell it changed or added, "sized: N cells of M
# changed", and the worst paths it reached.

proc need {name} {
  if {![info exists ::env($name)]} { puts "error: $name is not set"; exit 1 }
  return $::env($name)
}
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $kit/lef/sky130_fd_sc_hd.lef
read_liberty [need SEQ_LIB]
read_verilog [need SEQ_NETLIST]
link_design seq
read_sdc flow/seq/seq.sdc
read_sdc [need SEQ_SDC]
set target [need SEQ_TARGET_NS]

# The budget: every enable due within the gap after the SEQCK edge, the decision enables
# within GAPD after DH and DL (the windows themselves are simulated by scripts/seq_timing.py).
set seq_regs [all_registers -clock seqck -clock_pins]
set_max_delay $target -from $seq_regs -to [all_outputs]
set_max_delay $target -from [get_ports {i[1] i[0]}] -to [all_outputs]

# No placement: the route is in the port loads, so wires add nothing here.
set_wire_rc -signal -resistance 1e-6 -capacitance 1e-6
set_wire_rc -clock -resistance 1e-6 -capacitance 1e-6
# the cells that synthesis keeps out (flow/seq/synth.tcl)
set_dont_use {*probe* *lpflow* *sdf* *dlygate* *clkdly* *nor3* *nor4*}

set before {}
foreach inst [get_cells *] {
  dict set before [get_full_name $inst] [get_name [get_lib_cells -of_objects $inst]]
}

# Port buffers where a net drives a q port and also a gate in front of another q port (si,
# whose register feeds the tp, tm, tz gates): the port's load (its drv cells and the route)
# then no longer slows the register that those gates wait for. Every other port buffer that
# buffer_ports puts in goes out again.
buffer_ports -outputs -buffer_cell sky130_fd_sc_hd__buf_2
# the buffer of each port, and the net in front of it
set port_buf {}
set buf_in {}
foreach port [get_ports q*] {
  set buf ""
  foreach pin [get_pins -of_objects [get_nets [get_full_name $port]]] {
    if {[get_property $pin direction] eq "output"} {
      set buf [get_full_name [get_cells -of_objects $pin]]
    }
  }
  if {$buf eq ""} { puts "error: no port buffer on [get_full_name $port]"; exit 1 }
  dict set port_buf [get_full_name $port] $buf
  set in_pin [get_pins -of_objects [get_cells $buf] -filter "direction == input"]
  dict set buf_in $buf [get_full_name [get_nets -of_objects $in_pin]]
}
set bufs [dict values $port_buf]
# a buffer stays where its net also feeds a cell that drives another port's buffer
set drop {}
dict for {buf net} $buf_in {
  set keep 0
  foreach pin [get_pins -of_objects [get_nets $net] -filter "direction == input"] {
    set cell [get_full_name [get_cells -of_objects $pin]]
    if {$cell in $bufs} { continue }
    foreach out [get_pins -of_objects [get_cells $cell] -filter "direction == output"] {
      foreach load [get_pins -of_objects [get_nets -of_objects $out] -filter "direction == input"] {
        if {[get_full_name [get_cells -of_objects $load]] in $bufs} { set keep 1 }
      }
    }
  }
  if {$keep} { puts "port buffer $buf kept on net $net" } else { lappend drop [get_cells $buf] }
}
# (remove_buffers with no instance removes every buffer)
if {[llength $drop] > 0} { remove_buffers {*}$drop }

repair_design
repair_timing -setup

set changed 0
set total 0
foreach inst [get_cells *] {
  incr total
  set name [get_full_name $inst]
  set cell [get_name [get_lib_cells -of_objects $inst]]
  if {![dict exists $before $name]} {
    puts "  added $name: $cell"
    incr changed
  } elseif {[dict get $before $name] ne $cell} {
    puts "  resized $name: [dict get $before $name] -> $cell"
    incr changed
  }
}
puts "sized: $changed cells of $total changed"
report_checks -from $seq_regs -to [all_outputs] -path_delay max -digits 3
report_checks -from [get_ports {i[1] i[0]}] -to [all_outputs] -path_delay max -digits 3
write_verilog [need SEQ_SIZED]
