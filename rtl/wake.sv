// Touch wake-up from the code's movement over consecutive conversions.
`timescale 1ns/1ps

module wake (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ack,         // clears wake at once, also between scans
  input  logic [5:0] threshold,   // 0 disables
  input  logic       counting,    // the conversion is not the first after reset
  input  logic       first,       // first decision of a conversion
  input  logic       up,          // its direction
  input  logic       repeated,    // a first-run step beyond the first
  input  logic       finish,      // end of a conversion
  output logic       wake
);

  logic [5:0] remaining;   // steps still to go before the sum reaches threshold
  logic       sign_up;     // direction of the sum
  logic       moved;       // this conversion has a net step
  logic       reached;

  assign reached = (remaining == 6'd0);

  // A tracking conversion runs one way and then alternates, so its net step is its first run less
  // the step that its first reversal takes back. The sum counts those steps as they happen, as the
  // steps left to the threshold, and a restart loads the threshold again.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remaining <= 6'd0;
      sign_up   <= 1'b0;
      moved     <= 1'b0;
    end else begin
      if (first && counting) begin
        sign_up <= up;
        if (up != sign_up) remaining <= threshold;
      end
      if (repeated && counting) begin
        moved <= 1'b1;
        if (!reached) remaining <= remaining - 6'd1;
      end
      if (finish) begin
        moved <= 1'b0;
        if (!moved) remaining <= threshold;
      end
    end
  end

  // WAKE
  // ack clears wake without a tick, because the logic has no clock between scans.
  logic clear_n;
  assign clear_n = rst_n && !ack;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n)                                            wake <= 1'b0;
    else if (finish && moved && reached && threshold != 6'd0) wake <= 1'b1;
  end

endmodule
