// Coarse-fine up/down counter that recentres the fine code on every coarse toggle.
`timescale 1ns/1ps

module counter (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,       // take the reset code on this edge
  input  logic       step,        // move one LSB on this edge
  input  logic       up,          // direction of the move
  input  logic       load,        // take the kept code on this edge
  input  logic [3:0] kept_coarse,
  input  logic [5:0] kept_fine,
  output logic [3:0] coarse,
  output logic [5:0] fine,
  output logic       saturated    // code 543 going up, or 0 going down
);

  logic [5:0] fine_same;   // fine bit equals the carry value of the direction
  logic [3:0] coarse_same;
  logic [5:0] fine_carry;
  logic [3:0] coarse_carry;
  logic       toggle;      // coarse moves, fine is recentred

  assign fine_same   = fine ~^ {6{up}};
  assign coarse_same = coarse ~^ {4{up}};

  always_comb begin
    fine_carry[0] = 1'b1;
    for (int i = 1; i < 6; i++) fine_carry[i] = fine_carry[i-1] & fine_same[i-1];
    coarse_carry[0] = 1'b1;
    for (int i = 1; i < 4; i++) coarse_carry[i] = coarse_carry[i-1] & coarse_same[i-1];
  end

  assign saturated = (&fine_same) & (&coarse_same);
  assign toggle    = (&fine_same[5:1]) & !(&coarse_same);

  // A carry from fine 62 or 63 leaves 31 or 32, and a borrow from 1 or 0 leaves 32 or 31. Both are
  // the plain count with bit 5 flipped, so every step is exactly one LSB.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse <= 4'd8;
      fine   <= 6'd16;
    end else if (clear) begin
      coarse <= 4'd8;
      fine   <= 6'd16;
    end else if (load) begin
      coarse <= kept_coarse;
      fine   <= kept_fine;
    end else if (step && !saturated) begin
      fine   <= fine ^ {fine_carry[5] ^ toggle, fine_carry[4:0]};
      coarse <= coarse ^ ({4{toggle}} & coarse_carry);
    end
  end

endmodule
