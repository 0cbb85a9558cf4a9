// Coarse-fine up/down counter that recentres the fine code on every coarse toggle.
`timescale 1ns/1ps

module counter (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       up,
  input  logic       down,
  output logic [3:0] coarse,
  output logic [5:0] fine,
  output logic       at_top,     // code 543
  output logic       at_bottom   // code 0
);

  localparam logic [3:0] COARSE_MID = 4'd8;
  localparam logic [5:0] FINE_MID   = 6'd16;

  assign at_top    = (coarse == 4'd15) && (fine == 6'd63);
  assign at_bottom = (coarse == 4'd0) && (fine == 6'd0);

  // A carry moves the fine code by 31 the other way, so every step is exactly one LSB.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse <= COARSE_MID;
      fine   <= FINE_MID;
    end else if (up && !down) begin
      if (fine >= 6'd62 && coarse != 4'd15) begin
        coarse <= coarse + 4'd1;
        fine   <= fine - 6'd31;
      end else if (fine != 6'd63) begin
        fine <= fine + 6'd1;
      end
    end else if (down && !up) begin
      if (fine <= 6'd1 && coarse != 4'd0) begin
        coarse <= coarse - 4'd1;
        fine   <= fine + 6'd31;
      end else if (fine != 6'd0) begin
        fine <= fine - 6'd1;
      end
    end
  end

endmodule
