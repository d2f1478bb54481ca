# OpenSTA on the synthesised and sized sequencer (flow/seq/synth.tcl, flow/seq/size.tcl) at one
# corner.
#   sta -no_init -exit flow/seq/sta.tcl      (from the project root)
# Environment: SEQ_LIB (the corner's Liberty), SEQ_NETLIST; optional: SEQ_SDC (the corner's
# edges and loads, read after flow/seq/seq.sdc), SEQ_VCD (every net's activity, from the
# gate-level run of tests/logic/seq_tb.sv; without it no power is reported).
# Prints as "name = number": the Liberty pin capacitance on SEQCK, DH and DL (fF); with SEQ_SDC
# also the latest and earliest SEQCK-to-q and the latest DH/DL-to-q arrival (ns, over every q
# bit, rise and fall); with SEQ_VCD the total power (mW). scripts/seq_timing.py runs it.

proc need {name} {
  if {![info exists ::env($name)]} { puts "error: $name is not set"; exit 1 }
  return $::env($name)
}
read_liberty [need SEQ_LIB]
read_verilog [need SEQ_NETLIST]
link_design seq
read_sdc flow/seq/seq.sdc

# Liberty pin capacitance on the inputs that the circuit drives (the larger of rise and fall)
foreach {name port} {seqck i[5] dh i[1] dl i[0]} {
  sta::redirect_string_begin
  report_net -digits 6 $port
  set text [sta::redirect_string_end]
  if {![regexp {Pin capacitance: ([0-9.eE+-]+)-([0-9.eE+-]+)} $text -> cmin cmax]} {
    puts "error: no pin capacitance on $port"
    exit 1
  }
  puts "c_${name}_ff = [expr {1000.0 * $cmax}]"
}
if {![info exists ::env(SEQ_SDC)]} { exit 0 }
read_sdc $::env(SEQ_SDC)

# the latest (max) or earliest (min) arrival at any q bit over the paths from the startpoints
proc arrival {from kind} {
  set worst ""
  set ends [find_timing_paths -from $from -to [all_outputs] -path_delay $kind \
              -group_path_count 100 -endpoint_path_count 1]
  foreach pe $ends {
    set a [get_property [lindex [get_property $pe points] end] arrival]
    puts "  $kind [get_full_name [get_property $pe endpoint]]: [format %.3f $a] ns"
    if {$worst eq "" || ($kind eq "max" && $a > $worst) || ($kind eq "min" && $a < $worst)} {
      set worst $a
    }
  }
  if {$worst eq ""} { puts "error: no $kind path"; exit 1 }
  return $worst
}
set seq_regs [all_registers -clock seqck -clock_pins]
puts "SEQCK to q:"
set seqck_max [arrival $seq_regs max]
set seqck_min [arrival $seq_regs min]
puts "DH, DL to q:"
set d_max [arrival [get_ports {i[1] i[0]}] max]
report_checks -from $seq_regs -to [all_outputs] -path_delay max -format full \
  -fields {slew cap input_pins} -digits 3
report_checks -from [get_ports {i[1] i[0]}] -to [all_outputs] -path_delay max -format full \
  -fields {slew cap input_pins} -digits 3
puts "seqck_path_ns = $seqck_max"
puts "seqck_path_min_ns = $seqck_min"
puts "d_path_ns = $d_max"

if {![info exists ::env(SEQ_VCD)]} { exit 0 }
# activity of every net from the gate-level run (400 slots, SEQCK and CLK at 20 MHz)
read_vcd -scope seq_tb/dut $::env(SEQ_VCD)
sta::redirect_string_begin
report_activity_annotation
set text [sta::redirect_string_end]
puts $text
if {![regexp -line {^unannotated\s+0\s*$} $text]} {
  puts "error: pins without activity from the VCD"
  exit 1
}
sta::redirect_string_begin
report_power -digits 6
set text [sta::redirect_string_end]
puts $text
if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $text -> pint psw pleak ptot]} {
  puts "error: no total in report_power"
  exit 1
}
puts "power_mw = [expr {1000.0 * $ptot}]"
