// Bhapre bank sequencer.
//
// Clocked by SEQCK, which clkgen raises inside the gap (about 1 ns after the CLK rise), so that
// every enable changes while all switches are held open by the gap signals (design review R6).
// Slot s is the CLK period that begins with the (s+1)-th SEQCK rise after reset was released
// (slot 0 with the first one).
//
//   MDAC1 banks (mod 3):   s mod 3 samples, (s-1) mod 3 holds, (s-2) mod 3 evaluates
//   sum banks (mod 2):     s mod 2 samples, (s-1) mod 2 transfers (ota_sum drives Vpre)
//   MDAC2 banks (mod 4):   (s-1) mod 4 pre-charges, (s-2) mod 4 samples (load of ota_main),
//                          (s-3) mod 4 holds, s mod 4 is in its stage-2 slot
//
// Registered outputs: the gap leaves SEQCK-to-enable 1.1 to 1.8 ns over the corners, less than
// a decode after the slot registers takes, so the output bits that SEQCK moves come from
// flip-flops: at each SEQCK rise the registers take the enables of the slot that this edge
// begins, computed from the state of the slot it ends. Only tp, tm, tz (one AND term of DH, DL
// and the registered si) and pdn (its reset case) pass a gate after their register. The slot
// counters are one-hot rotations that are output bits themselves (s1, si, p2); they and pt are
// all 0 in reset and until slot 0, so pt also tells whether the sequence runs.
//
// Decisions: the comparators strobe at the start of slot s and decide sample s-1. The sum bank
// in transfer uses them at once (combinational after DH and DL; its Cref switches are gated by
// GAPD until they are stable). dq takes them at the falling CLK edge of slot s, and the SEQCK
// edge that begins slot s+1 registers from dq the reference enables (ep, em, ez) of the MDAC1
// bank that evaluates sample s-1 in that slot, and D1H, D1L: they hold through the slot while
// dq takes the next decision.
//
// PCEN is registered at the slot boundary (zc counts the slots since the last PCEN). ota_sum
// is powered from the slot that registers PCEN high and drives the SOP/SON bus from that slot
// on: rs, the bus reset, is its complement, and the sum bank in transfer and the pre-charging
// MDAC2 bank are connected in every slot whatever the mode, so the sample taken in the slot
// before the wake-up is the first one pre-charged again. After PCEN falls, ota_sum keeps
// pre-charging for five slots and is powered down in the sixth.
//
// While RSTN is low every enable is 0 (every bank open, asynchronous reset of every output
// register); ota_sum stays powered while PCEN is high (pdn = !PCEN, from the gate after its
// register), so that it leaves reset with its CMFB charges preset and settled (design review
// R5).
//
// d_cosim interface: one input vector and one output vector (the first node of an XSPICE
// vector list is the most significant bit).
`timescale 1ns / 10ps

module seq (
    input  logic [5:0]  i,   // {SEQCK, CLK, RSTN, PCEN, DH, DL}
    output logic [31:0] q    // see the assignment at the end
);
  // Two-state inside: an unknown input bit reads as 0, and the registers start at 0 (their
  // reset values but dq's) in simulation, so the outputs are never unknown, also before the
  // first reset edge.
  bit seqck, clk, rstn, pcen, dh, dl;
  assign {seqck, clk, rstn, pcen, dh, dl} = i;

  // Output bits. Several switch enables of the plan are the same function and share one bit,
  // each feeding its own drv cell in the top (Icarus's d_cosim shim carries at most 32 bits a
  // port):
  //   MDAC1 bank k: X plate and VIN plate switches (sample) = s1[k]; evaluate = s1[(k+2) mod 3]
  //   sum bank j:   sample = si[j]; transfer = si[1-j]
  //   MDAC2 bank b: stage-2 = p2[b]; pre-charge = p2[(b+1) mod 4]; sample = p2[(b+2) mod 4]
  // In the reset variant (PCEN = 0) the pre-charging bank is connected to the SOP/SON bus as in
  // pre-charge, and rs shorts that bus to VCM, only while ota_sum is powered down (shorting a
  // powered ota_sum's outputs winds up its CMFB).
  bit   [2:0] s1;                  // MDAC1 bank k samples: s mod 3 = k (slot state too)
  bit   [1:0] si;                  // sum bank j samples: s mod 2 = j (slot state too)
  bit   [3:0] p2;                  // MDAC2 bank b in its stage-2 slot: s mod 4 = b (slot state too)
  bit   [3:0] pt;                  // every slot but bank b's hold slot
  bit   [2:0] ep, em, ez;          // reference of the evaluating MDAC1 bank: +1, -1, 0
  bit         rs, d1h, d1l;
  logic       pdn;
  bit   [2:0] zc;                  // slots s, s-1, .. with PCEN = 0 (0 .. 5 while on_r)
  bit         on_r;                // PCEN in slots s .. s-5: ota_sum powered
  bit   [1:0] dq;                  // {DH, DL} of the holding MDAC1 bank (at the falling CLK edge)
  logic [1:0] tp, tm, tz;          // sum bank in transfer: reference from DH, DL

  logic run;                       // slot 0 or a later one has begun (pt has a 1 in every slot)
  assign run = pt[0] || pt[1];

  // --- the slot that the next SEQCK rise begins (s+1, or slot 0 before the first one)
  logic [2:0] s1_n, ev_n;
  logic [1:0] si_n;
  logic [3:0] p2_n;
  logic [2:0] zc_n;
  logic       on_n;                // ota_sum powered in slot s+1: PCEN in slots s+1 .. s-4
  assign s1_n = run ? {s1[1:0], s1[2]} : 3'b001;
  assign p2_n = run ? {p2[2:0], p2[3]} : 4'b0001;
  assign si_n = {p2_n[1] || p2_n[3], p2_n[0] || p2_n[2]};
  assign on_n = pcen || (on_r && zc != 3'd5);
  assign zc_n = pcen ? 3'd0 : (on_n ? zc + 3'd1 : zc);
  // bank k evaluates in slot s+1 (it holds in slot s, and dq holds its decision since this
  // slot's falling CLK edge)
  for (genvar k = 0; k < 3; k++) begin : g_ev
    assign ev_n[k] = s1_n[(k + 2) % 3];
  end

  always_ff @(posedge seqck or negedge rstn) begin
    if (!rstn) begin
      s1  <= 3'b000;
      si  <= 2'b00;
      p2  <= 4'b0000;
      pt  <= 4'b0000;
      ep  <= 3'b000;
      em  <= 3'b000;
      ez  <= 3'b000;
      rs  <= 1'b0;
      d1h <= 1'b0;
      d1l <= 1'b0;
      zc  <= 3'd0;
    end else begin
      s1 <= s1_n;
      si <= si_n;
      p2 <= p2_n;
      for (int b = 0; b < 4; b++) pt[b] <= !p2_n[(b + 3) % 4];
      for (int k = 0; k < 3; k++) begin
        ep[k] <= ev_n[k] && dq[1];
        em[k] <= ev_n[k] && !dq[1] && !dq[0];
        ez[k] <= ev_n[k] && !dq[1] && dq[0];
      end
      d1h <= dq[1];
      d1l <= dq[0];
      rs  <= !on_n;                // never against a powered ota_sum
      zc  <= zc_n;
    end
  end

  // pdn: !on_r while RSTN is high (so 1 from the release of RSTN until slot 0); while RSTN is
  // low it is !PCEN: one gate after the register, whose other input moves only in reset
  // (yosys-slang maps no register with both an asynchronous set and clear)
  always_ff @(posedge seqck or negedge rstn) begin
    if (!rstn) on_r <= 1'b0;
    else       on_r <= on_n;
  end
  assign pdn = !(on_r || (!rstn && pcen));

  // The decision for s-1, for the bank that holds in slot s (sampled s-1) and evaluates in
  // slot s+1; D = 0 until the first write (the bank that evaluates in slot 0).
  always_ff @(negedge clk or negedge rstn) begin
    if (!rstn)    dq <= 2'b01;
    else if (run) dq <= {dh, dl};
  end

  for (genvar j = 0; j < 2; j++) begin : g_sum
    assign tp[j] = si[1 - j] && dh;
    assign tm[j] = si[1 - j] && !dh && !dl;
    assign tz[j] = si[j] || (si[1 - j] && !dh && dl);
  end

  assign q = {s1, ep, em, ez,            // 31..20
              si, tp, tm, tz,            // 19..12
              p2, pt,                    // 11..4
              rs, pdn, d1h, d1l};        // 3..0
endmodule
