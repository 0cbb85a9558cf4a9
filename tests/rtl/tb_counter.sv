// Self-checking testbench of the coarse-fine counter.
`timescale 1ns/1ps

module tb_counter;

  logic       clk = 1'b0, rst_n = 1'b1, clear = 1'b0, step = 1'b0, up = 1'b0, load = 1'b0;
  logic [3:0] coarse, kept_coarse = 4'd11;
  logic [5:0] fine, kept_fine = 6'd37;
  logic       saturated;
  int         failures = 0;
  int         code, previous;

  counter dut (.*);

  task automatic pulse(input logic go_up);
    up = go_up;
    step = 1'b1;
    #1 clk = 1'b1;
    #1 clk = 1'b0;
    step = 1'b0;
  endtask

  task automatic expect_code(input int coarse_want, input int fine_want, input string what);
    if (coarse !== coarse_want[3:0] || fine !== fine_want[5:0]) begin
      $display("FAIL %s: coarse %0d fine %0d, expected %0d %0d", what, coarse, fine, coarse_want, fine_want);
      failures++;
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    expect_code(8, 16, "reset code");

    // MID-CODE RULE
    repeat (46) pulse(1'b1);
    expect_code(8, 62, "fine 62");
    pulse(1'b1);
    expect_code(9, 31, "carry up");
    pulse(1'b0);
    expect_code(9, 30, "down after carry");
    repeat (29) pulse(1'b0);
    expect_code(9, 1, "fine 1");
    pulse(1'b0);
    expect_code(8, 32, "borrow down");

    // ONE LSB A STEP OVER THE WHOLE RANGE
    previous = 32 * coarse + fine;
    for (int i = 0; i < 700; i++) begin
      pulse(1'b1);
      code = 32 * coarse + fine;
      if (code != previous + 1 && !(previous == 543 && code == 543)) begin
        $display("FAIL up step from %0d to %0d", previous, code);
        failures++;
      end
      previous = code;
    end
    expect_code(15, 63, "top saturation");
    up = 1'b1;
    #1 if (!saturated) begin $display("FAIL not saturated going up at 543"); failures++; end
    up = 1'b0;
    #1 if (saturated) begin $display("FAIL saturated going down at 543"); failures++; end
    for (int i = 0; i < 700; i++) begin
      pulse(1'b0);
      code = 32 * coarse + fine;
      if (code != previous - 1 && !(previous == 0 && code == 0)) begin
        $display("FAIL down step from %0d to %0d", previous, code);
        failures++;
      end
      previous = code;
    end
    expect_code(0, 0, "bottom saturation");
    up = 1'b0;
    #1 if (!saturated) begin $display("FAIL not saturated going down at 0"); failures++; end
    up = 1'b1;
    #1 if (saturated) begin $display("FAIL saturated going up at 0"); failures++; end

    // NO MOVE WITHOUT STEP
    previous = 32 * coarse + fine;
    #1 clk = 1'b1;
    #1 clk = 1'b0;
    if (32 * coarse + fine != previous) begin $display("FAIL the code moved without step"); failures++; end

    // LOAD AND CLEAR
    // load takes the kept code and clear the reset code, each on its edge and over a step.
    step = 1'b1;
    load = 1'b1;
    #1 clk = 1'b1;
    #1 clk = 1'b0;
    load = 1'b0;
    expect_code(11, 37, "load over a step");
    clear = 1'b1;
    load = 1'b1;
    #1 clk = 1'b1;
    #1 clk = 1'b0;
    clear = 1'b0;
    load = 1'b0;
    step = 1'b0;
    expect_code(8, 16, "clear over a load");

    $display("counter failures = %0d", failures);
    $finish;
  end

endmodule
