// Bhapre bank sequencer.
//
// Clocked by SEQCK, which clkgen raises inside the gap (about 1 ns after the CLK rise), so that
// every enable changes while all switches are held open by the gap signals (design review R6).
// Slot s is the CLK period in which SEQCK rose s times since reset was released.
//
//   MDAC1 banks (mod 3):   s mod 3 samples, (s-1) mod 3 holds, (s-2) mod 3 evaluates
//   sum banks (mod 2):     s mod 2 samples, (s-1) mod 2 transfers (ota_sum drives Vpre)
//   MDAC2 banks (mod 4):   (s-1) mod 4 pre-charges, (s-2) mod 4 samples (load of ota_main),
//                          (s-3) mod 4 holds, s mod 4 is in its stage-2 slot
//
// Decisions: the comparators strobe at the start of slot s and decide sample s-1. The sum bank
// in transfer uses them at once (combinational; its Cref switches are gated by GAPD until they
// are stable). The MDAC1 bank that evaluates sample s-1 in slot s+1 gets them in its own
// register at the falling CLK edge of slot s, so the three registers never change under an
// evaluating bank.
//
// PCEN is registered at the slot boundary. The pre-charge mode of slot s is PCEN of four slots
// earlier, so ota_sum is woken four slots before its first pre-charge (its output common mode
// takes about 400 ns to settle after a wake-up, two slots were not enough); it is powered down
// one slot after the last pre-charge, once that bank has been used as the load.
//
// While RSTN is low every enable is 0 (every bank open); ota_sum stays powered while PCEN is
// high, so that it leaves reset with its CMFB charges preset and settled (design review R5).
//
// d_cosim interface: one input vector and one output vector (the first node of an XSPICE
// vector list is the most significant bit).
`timescale 1ns / 10ps

module seq (
    input  logic [5:0]  i,   // {SEQCK, CLK, RSTN, PCEN, DH, DL}
    output logic [31:0] q    // see the assignment at the end
);
  // Two-state inside: an unknown input bit reads as 0, and the registers start at 0 (their
  // reset values but dreg's) in simulation, so the outputs are never unknown, also before the
  // first reset edge.
  bit seqck, clk, rstn, pcen, dh, dl;
  assign {seqck, clk, rstn, pcen, dh, dl} = i;

  bit       run;                   // first slot after reset has begun
  bit [1:0] c3;                    // s mod 3
  bit [1:0] c4;                    // s mod 4
  bit       c2;                    // s mod 2
  bit [5:0] pc;                    // PCEN of slots s .. s-5
  bit [1:0] dreg [3];              // {DH, DL} for each MDAC1 bank

  always_ff @(posedge seqck or negedge rstn) begin
    if (!rstn) begin
      run <= 1'b0;
      c3  <= 2'd0;
      c4  <= 2'd0;
      c2  <= 1'b0;
      pc  <= 6'b000000;
    end else begin
      run <= 1'b1;
      if (run) begin
        c3 <= (c3 == 2'd2) ? 2'd0 : c3 + 2'd1;
        c4 <= c4 + 2'd1;
        c2 <= ~c2;
      end
      pc <= {pc[4:0], pcen};
    end
  end

  // The bank that holds in slot s (sampled s-1) takes the decision for s-1.
  logic [1:0] hold3, eval3;
  assign hold3 = (c3 == 2'd0) ? 2'd2 : c3 - 2'd1;
  assign eval3 = (c3 == 2'd2) ? 2'd0 : c3 + 2'd1;   // (s-2) mod 3 = (s+1) mod 3

  always_ff @(negedge clk or negedge rstn) begin
    if (!rstn) begin
      dreg[0] <= 2'b01;                // D = 0
      dreg[1] <= 2'b01;
      dreg[2] <= 2'b01;
    end else if (run) begin
      dreg[hold3] <= {dh, dl};
    end
  end

  logic live;                          // enables only while out of reset
  assign live = rstn && run;

  logic pre_mode;                      // pre-charge (1) or reset to VCM (0) in this slot
  assign pre_mode = pc[4];

  // Output bits. Several switch enables of the plan are the same function and share one bit,
  // each feeding its own drv cell in the top (Icarus's d_cosim shim carries at most 32 bits a
  // port):
  //   MDAC1 bank k: X plate and VIN plate switches (sample) = s1[k]; evaluate = s1[(k+2) mod 3]
  //   sum bank j:   sample = si[j]; transfer = si[1-j]
  //   MDAC2 bank b: stage-2 = p2[b]; pre-charge = p2[(b+1) mod 4]; sample = p2[(b+2) mod 4]
  // In the reset variant (PCEN = 0) the pre-charging bank is connected to the SOP/SON bus as in
  // pre-charge, and rs shorts that bus to VCM, only while ota_sum is powered down (shorting a
  // powered ota_sum's outputs winds up its CMFB).
  logic [2:0] s1, ep, em, ez;          // MDAC1 banks
  logic [1:0] si, tp, tm, tz;          // sum banks
  logic [3:0] p2, pt;                  // MDAC2 banks
  logic       rs, pdn, d1h, d1l;
  logic [1:0] de;                      // decision of the evaluating MDAC1 bank
  logic [2:0] ev;
  logic [1:0] tt;

  assign de = dreg[eval3];

  for (genvar k = 0; k < 3; k++) begin : g_mdac1
    assign s1[k] = live && (c3 == 2'(k));
    assign ev[k] = live && (eval3 == 2'(k));
    assign ep[k] = ev[k] && de[1];
    assign em[k] = ev[k] && !de[1] && !de[0];
    assign ez[k] = ev[k] && !de[1] && de[0];
  end
  for (genvar j = 0; j < 2; j++) begin : g_sum
    assign si[j] = live && (c2 == 1'(j));
    assign tt[j] = live && (c2 != 1'(j));
    assign tp[j] = tt[j] && dh;
    assign tm[j] = tt[j] && !dh && !dl;
    assign tz[j] = si[j] || (tt[j] && !dh && dl);
  end
  for (genvar b = 0; b < 4; b++) begin : g_mdac2
    assign p2[b]  = live && (c4 == 2'(b));
    assign pt[b]  = live && (c4 != 2'(b + 1 + 2));   // every slot but its hold slot
  end
  assign rs  = live && !pre_mode && pdn;   // never against a powered ota_sum
  assign pdn = !((live && (pc != 6'b000000)) || (!rstn && pcen));
  assign d1h = live && de[1];
  assign d1l = live && de[0];

  assign q = {s1, ep, em, ez,            // 31..20
              si, tp, tm, tz,            // 19..12
              p2, pt,                    // 11..4
              rs, pdn, d1h, d1l};        // 3..0
endmodule
