// Reset test: every output of the logic is known after rst_n, from registers that start unknown.
`timescale 1ns/1ps

// CASES
// 1. power-up: registers unknown, rst_n pulsed low with every other input known
// 2. in reset, after release, and once the handshake has settled into ARMED
// 3. rst_n pulsed again in the middle of a conversion, with the same checks
// Run on the RTL and on the synthesised netlist (cells replaced by their Liberty functions).

module logic_reset;

  logic       rst_n = 1'bx, scan = 1'b0, outp = 1'b0, outn = 1'b0, tick = 1'b0, sampled = 1'b0, ack = 1'b0;
  logic [5:0] threshold = 6'd16;
  logic       reset_n, pull_n, run_n, req_n, step_n, strobe_n, done, overrun, wake;
  logic [3:0] coarse;
  logic [5:0] fine;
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
    logic [18:0] outputs;
    outputs = {reset_n, pull_n, run_n, req_n, step_n, strobe_n, coarse, fine, done, overrun, wake};
    checks++;
    for (int i = 0; i < 19; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        $display("UNKNOWN output bit %0d (%b) %s", 18 - i, outputs, when);
        unknown++;
      end
    end
  endtask

  initial begin
    // POWER-UP
    #10 rst_n = 1'b1;
    #10 rst_n = 1'b0;
    #1 check("in reset at power-up");
    #100 rst_n = 1'b1;
    #1 check("just after reset");
    #2000 check("2 us after reset");

    // RESET IN A CONVERSION
    scan = 1'b1;
    #300 check("during a conversion");
    rst_n = 1'b0;
    #1 check("in reset during a conversion");
    #100 rst_n = 1'b1;
    #1 check("just after the second reset");
    scan = 1'b0;
    #2000 check("2 us after the second reset");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
