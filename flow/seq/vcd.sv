// Second top module beside tests/logic/seq_tb.sv: dumps the sequencer's ports and registers to
// a VCD for OpenSTA's power report (flow/seq/sta.tcl), without changing the bench.
//   iverilog -g2012 -s seq_tb -s seq_vcd -o seq_vcd.vvp logic/seq.sv tests/logic/seq_tb.sv \
//            flow/seq/vcd.sv && vvp -n seq_vcd.vvp +vcd=seq.vcd
`timescale 1ns / 10ps

module seq_vcd;
  string file;
  initial begin
    if (!$value$plusargs("vcd=%s", file)) file = "seq.vcd";
    $dumpfile(file);
    $dumpvars(0, seq_tb.dut);
  end
endmodule
