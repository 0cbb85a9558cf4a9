// Touch wake-up from the code's movement over consecutive conversions.
`timescale 1ns/1ps

module wake (
  input  logic       clk,
  input  logic       rst_n,         // power-up
  input  logic       ack,           // the controller has seen wake
  input  logic [5:0] threshold,     // 0 disables
  input  logic       clear,         // take the reset values on this edge
  input  logic       load,          // take the kept sum on this edge
  input  logic [5:0] kept_remaining,
  input  logic       kept_sign,
  input  logic       kept_pending,
  input  logic       counting,      // the conversion is not the first after reset
  input  logic       first,         // first decision of a conversion
  input  logic       up,            // its direction
  input  logic       repeated,      // a first-run step beyond the first
  input  logic       finish,        // end of a conversion
  output logic [5:0] remaining,     // steps still to go before the sum reaches threshold
  output logic       sign_up,       // direction of the sum
  output logic       pending,       // a touch ended while ack was high
  output logic       wake_set       // keep sets wake at this save
);

  logic moved;      // this conversion has a net step
  logic ack_seen;   // the only register that samples ack
  logic reached;
  logic wanted;

  assign reached = (remaining == 6'd0);
  assign wanted  = (threshold != 6'd0) && ((moved && reached) || pending);

  // A tracking conversion runs one way and then alternates, so its net step is its first run less
  // the step that its first reversal takes back. The sum counts those steps as they happen, as the
  // steps left to the threshold, and a restart loads the threshold again.
  //
  // keep clears wake on ack at once, between scans too. A touch that ends while ack is still high
  // would be cleared with it, so it is held as pending and wakes at the first conversion that ends
  // with ack low.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remaining <= 6'd0;
      sign_up   <= 1'b0;
      pending   <= 1'b0;
      moved     <= 1'b0;
      wake_set  <= 1'b0;
      ack_seen  <= 1'b0;
    end else begin
      ack_seen <= ack;
      if (clear) begin
        remaining <= 6'd0;
        sign_up   <= 1'b0;
        pending   <= 1'b0;
        moved     <= 1'b0;
        wake_set  <= 1'b0;
      end else if (load) begin
        remaining <= kept_remaining;
        sign_up   <= kept_sign;
        pending   <= kept_pending;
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
          moved    <= 1'b0;
          if (!moved) remaining <= threshold;
          wake_set <= wanted && !ack_seen;
          pending  <= wanted && ack_seen;
        end
      end
    end
  end

endmodule
