// Reset test: every output of the logic is known once its rail is up, from registers that start unknown.
`timescale 1ns/1ps

// CASES
// 1. power-up: registers unknown, ready low with every other input known, then ready high
// 2. rst_n pulsed low between conversions, and once the handshake has settled into ARMED
// 3. rst_n pulsed again in the middle of a conversion, with the same checks
// 4. a second power-up, ready falling and rising with a conversion's state in the registers
// Run on the RTL and on the synthesised netlist (cells replaced by their Liberty functions).

module logic_reset;

  logic       rst_n = 1'b1, ready = 1'bx, scan = 1'b0, outp = 1'b0, outn = 1'b0, tick = 1'b0, sampled = 1'b0;
  logic       ack = 1'b0;
  logic [5:0] threshold = 6'd16;
  logic [3:0] kept_coarse = 4'd9;
  logic [5:0] kept_fine = 6'd21, kept_remaining = 6'd5;
  logic       kept_sign = 1'b1, kept_pending = 1'b0;
  logic [1:0] kept_outcome = 2'b10;
  logic       reset_n, pull_n, run_n, req_n, step_n, strobe_n, save_n, busy, sign_up, pending, wake_set;
  logic [3:0] coarse;
  logic [5:0] fine, remaining;
  logic [1:0] outcome;
  int         unknown = 0;
  int         checks = 0;

  suctrak_logic dut (.*);

  // HANDSHAKE STAND-IN
  // The short chain and the settling chain, as plain delays. The comparator answers pad 2 above.
  always @(step_n) tick <= #5 !step_n && !run_n;
  always @(req_n) sampled <= #(req_n ? 1 : 60) !req_n;
  always @(strobe_n) begin
    outn <= #3 !strobe_n;
  end

  task automatic check(input string when);
    logic [28:0] outputs;
    outputs = {reset_n, pull_n, run_n, req_n, step_n, strobe_n, save_n, busy, coarse, fine, remaining, sign_up,
               pending, outcome, wake_set};
    checks++;
    for (int i = 0; i < 29; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        $display("UNKNOWN output bit %0d (%b) %s", 28 - i, outputs, when);
        unknown++;
      end
    end
  endtask

  initial begin
    // POWER-UP
    #10 ready = 1'b0;
    #1 check("with the rail up and ready low");
    #100 ready = 1'b1;
    #1 check("just after ready");
    #2000 check("2 us after ready");

    // RESET BETWEEN CONVERSIONS
    rst_n = 1'b0;
    #100 check("with rst_n low between conversions");
    rst_n = 1'b1;
    #2000 check("2 us after rst_n");

    // RESET IN A CONVERSION
    scan = 1'b1;
    #300 check("during a conversion");
    rst_n = 1'b0;
    #1 check("as rst_n falls during a conversion");
    #100 rst_n = 1'b1;
    #1 check("just after the second reset");
    scan = 1'b0;
    #2000 check("2 us after the second reset");

    // SECOND POWER-UP
    scan = 1'b1;
    #300 ready = 1'b0;
    #1 check("as ready falls during a conversion");
    #100 ready = 1'b1;
    #2000 check("2 us after the second power-up");
    scan = 1'b0;
    #2000 check("2 us after the last scan");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
