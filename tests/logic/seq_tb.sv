// Self-checking bench of logic/seq.sv (Icarus). It drives the sequencer as the circuit does
// (CLK, SEQCK 1 ns after each CLK rise, decisions settling 2 ns into the slot, PCEN toggled),
// including PCEN toggled every slot, where ota_sum must stay on from the first PCEN until
// the last pre-charged bank has been used,
// predicts every enable from the rotation tables of the architecture, and prints the number of
// mismatches and broken invariants as the figure "seq_failures = N". Seeded: the same run
// every time.
`timescale 1ns / 10ps

module seq_tb;
  localparam real T = 50.0;
  localparam int  SLOTS = 400;

  logic seqck = 0, clk = 0, rstn = 1, pcen = 1, dh = 0, dl = 1;
  logic [31:0] q;
  seq dut (.i({seqck, clk, rstn, pcen, dh, dl}), .q(q));

  int failures = 0;
  int checks = 0;
  int s = -1;                       // slot index, -1 before the first SEQCK after reset
  logic [1:0] dec [SLOTS + 4];      // decision {DH, DL} of sample n
  logic       pcs [SLOTS + 4];      // PCEN seen at the start of slot n
  int seed = 7;

  function automatic int md(int a, int m);
    return ((a % m) + m) % m;
  endfunction

  task automatic expect_bit(string name, int idx, logic got, logic want);
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= 20) $display("FAIL slot %0d %s[%0d]: got %b want %b", s, name, idx, got, want);
    end
  endtask

  // The enables of the plan, made from the output bits as the top wires them.
  task automatic check_slot();
    logic [2:0] s1, ep, em, ez, sx, sv, ev;
    logic [1:0] si, tp, tm, tz, st, tt;
    logic [3:0] p2, pt, ps, po;
    logic rs, pdn, d1h, d1l;
    logic [1:0] de, dn;
    logic on;
    {s1, ep, em, ez, si, tp, tm, tz, p2, pt, rs, pdn, d1h, d1l} = q;
    for (int k = 0; k < 3; k++) begin
      sx[k] = s1[k];
      sv[k] = s1[k];
      ev[k] = s1[(k + 2) % 3];
    end
    for (int j = 0; j < 2; j++) begin
      st[j] = si[j];
      tt[j] = si[1 - j];
    end
    for (int b = 0; b < 4; b++) begin
      ps[b] = p2[(b + 1) % 4];
      po[b] = p2[(b + 2) % 4];
    end
    de  = (s >= 2) ? dec[s - 2] : 2'b01;
    dn  = (s >= 1) ? dec[s - 1] : 2'b01;
    on  = 0;
    for (int k = 0; k <= 5; k++) if (s - k >= 0 && pcs[s - k]) on = 1;
    for (int k = 0; k < 3; k++) begin
      expect_bit("sx", k, sx[k], md(s, 3) == k);
      expect_bit("sv", k, sv[k], md(s, 3) == k);
      expect_bit("ev", k, ev[k], md(s - 2, 3) == k);
      expect_bit("ep", k, ep[k], md(s - 2, 3) == k && de[1]);
      expect_bit("em", k, em[k], md(s - 2, 3) == k && !de[1] && !de[0]);
      expect_bit("ez", k, ez[k], md(s - 2, 3) == k && !de[1] && de[0]);
      // a bank never samples and evaluates at once; one reference switch at most
      expect_bit("sx&ev", k, sx[k] & ev[k], 1'b0);
      expect_bit("refs", k, (ep[k] + em[k] + ez[k]) > 1, 1'b0);
      expect_bit("ref without ev", k, (ep[k] | em[k] | ez[k]) & !ev[k], 1'b0);
    end
    for (int j = 0; j < 2; j++) begin
      expect_bit("si", j, si[j], md(s, 2) == j);
      expect_bit("st", j, st[j], md(s, 2) == j);
      expect_bit("tt", j, tt[j], md(s - 1, 2) == j);
      expect_bit("tp", j, tp[j], md(s - 1, 2) == j && dn[1]);
      expect_bit("tm", j, tm[j], md(s - 1, 2) == j && !dn[1] && !dn[0]);
      expect_bit("tz", j, tz[j], md(s, 2) == j || (md(s - 1, 2) == j && !dn[1] && dn[0]));
    end
    for (int b = 0; b < 4; b++) begin
      expect_bit("ps", b, ps[b], md(s - 1, 4) == b);
      expect_bit("po", b, po[b], md(s - 2, 4) == b);
      expect_bit("p2", b, p2[b], md(s - 4, 4) == b);
      expect_bit("pt", b, pt[b], md(s - 3, 4) != b);
      // a bank is never the pre-charged one and the OTA's load at once
      expect_bit("ps&po", b, ps[b] & po[b], 1'b0);
    end
    // ota_sum drives the bus whenever it is powered, from its wake-up slot on; the bus is reset
    // to VCM in every other slot, never against a powered ota_sum
    expect_bit("rs", 0, rs, !on);
    expect_bit("pdn", 0, pdn, !on);
    expect_bit("bus reset against ota_sum", 0, rs && !pdn, 1'b0);
    expect_bit("d1h", 0, d1h, de[1]);
    expect_bit("d1l", 0, d1l, de[0]);
  endtask

  always #(T / 2) clk = ~clk;

  initial begin
    for (int n = 0; n < SLOTS + 4; n++) begin
      int r;
      r = $urandom(seed) % 4;
      dec[n] = (r == 0) ? 2'b11 : (r == 1) ? 2'b00 : 2'b01;   // +1, -1, 0
      pcs[n] = 1'b0;
    end
    // power-up reset pulse: every enable low; ota_sum powered as PCEN says
    #1 rstn = 0;
    #(3 * T + 10);
    checks++;
    if (q !== 32'b0000) begin
      failures++;
      $display("FAIL reset, PCEN = 1: q = %b", q);
    end
    pcen = 0;
    #1;
    checks++;
    if (q !== 32'b0100) begin
      failures++;
      $display("FAIL reset, PCEN = 0: q = %b", q);
    end
    pcen = 1;
    @(negedge clk);
    rstn = 1;
    for (int n = 0; n < SLOTS; n++) begin
      @(posedge clk);
      // PCEN: on for the first 150 slots, off for 100, on again, toggled once a slot near the end
      pcen = (n < 150) || (n >= 250 && n < 330) || (n >= 330 && (n % 2 == 0));
      #1 seqck = 1;
      s = n;
      pcs[n] = pcen;
      #1 {dh, dl} = (n >= 1) ? dec[n - 1] : 2'b01;   // latch output: sample n-1
      #8 seqck = 0;
      #10 check_slot();                              // mid-slot, before the falling CLK edge
      #20 check_slot();                              // after it: nothing may change
    end
    // reset again in the middle of a slot: everything opens at once
    #5 rstn = 0;
    pcen = 0;
    #1;
    checks++;
    if (q !== 32'b0100) begin
      failures++;
      $display("FAIL second reset: q = %b", q);
    end
    $display("seq_checks = %0d", checks);
    $display("seq_failures = %0d", failures);
    $finish;
  end
endmodule
