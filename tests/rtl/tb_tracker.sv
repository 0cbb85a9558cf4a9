// Self-checking testbench of the tracker against a charge-balance stand-in of the analog loop.
`timescale 1ns/1ps

module tb_tracker;

  logic        rst_n = 1'b1, ready = 1'bx, scan = 1'b0, outp = 1'b0, outn = 1'b0, tick = 1'b0, sampled = 1'b0;
  logic        ack = 1'b0;
  logic [5:0]  threshold = 6'd0;
  logic        reset_n, pull_n, run_n, req_n, step_n, strobe_n, save_n;
  logic        reset, pull, run, req, step, strobe, save, busy, done, overrun;
  logic [3:0]  coarse, kept_coarse = 4'd8;
  logic [5:0]  fine, remaining, kept_fine = 6'd16, kept_remaining = 6'd0;
  logic        sign_up, pending, wake_set, kept_sign = 1'b0, kept_pending = 1'b0;
  logic [1:0]  outcome, kept_outcome = 2'b00;
  real         balance = 271.5;
  int          failures = 0;
  int          decisions = 0;
  int          reversals = 0;
  logic        last_up;
  realtime     pull_fell, reset_rose;

  assign {reset, pull, run, req, step, strobe, save} = ~{reset_n, pull_n, run_n, req_n, step_n, strobe_n, save_n};

  suctrak_logic dut (.*);

  // KEEP STAND-IN
  // The rail stays up here, so the kept values are only written, and read back at power-up.
  always_latch if (save) begin
    kept_coarse    = coarse;
    kept_fine      = fine;
    kept_remaining = remaining;
    kept_sign      = sign_up;
    kept_pending   = pending;
    kept_outcome   = outcome;
  end
  assign done    = reset && kept_outcome == 2'b10;
  assign overrun = reset && kept_outcome == 2'b11;

  // ANALOG STAND-IN
  always @(step) tick <= #5 step && run;
  always @(req) sampled <= #(req ? 60 : 1) req;
  always @(strobe) begin
    if (strobe) begin
      if (!pull) begin
        $display("FAIL comparator clocked with the plates released at %0t", $realtime);
        failures++;
      end
      #5;
      outp = (32 * coarse + fine) > balance;
      outn = !outp;
      decisions++;
      if (decisions > 1 && outn != last_up) reversals++;
      last_up = outn;
    end else begin
      #1;
      outp = 1'b0;
      outn = 1'b0;
    end
  end
  always @(negedge pull) pull_fell = $realtime;
  always @(posedge reset) begin
    reset_rose = $realtime;
    if (pull) begin
      $display("FAIL reset closed while pull is high at %0t", $realtime);
      failures++;
    end
  end

  task automatic convert(input real target, input int scan_ns, output int code);
    balance = target;
    decisions = 0;
    reversals = 0;
    scan = 1'b1;
    #(scan_ns);
    scan = 1'b0;
    #200;
    code = 32 * coarse + fine;
  endtask

  int code;

  initial begin
    #5 ready = 1'b0;
    #10 ready = 1'b1;
    #200;
    if (!reset || pull || run || done || overrun) begin
      $display("FAIL idle outputs after reset");
      failures++;
    end
    if (32 * coarse + fine != 272) begin $display("FAIL reset code"); failures++; end

    // BALANCED PADS
    convert(271.5, 20000, code);
    if (!done || overrun) begin $display("FAIL balanced conversion not done"); failures++; end
    if (code < 271 || code > 272) begin $display("FAIL balanced code %0d", code); failures++; end
    if (reversals != 3) begin $display("FAIL %0d sign changes, expected 3", reversals); failures++; end
    if (reset_rose - pull_fell < 50) begin $display("FAIL reset closed %0t after pull fell", reset_rose - pull_fell); failures++; end

    // ONE COARSE LSB UP, FROM THE PREVIOUS CODE
    convert(304.0, 20000, code);
    if (!done || code < 303 || code > 305) begin $display("FAIL step code %0d done %b", code, done); failures++; end
    if (decisions < 32) begin $display("FAIL only %0d decisions for 32 codes", decisions); failures++; end

    // SATURATION
    convert(600.0, 60000, code);
    if (code != 543 || !done) begin $display("FAIL top saturation code %0d", code); failures++; end
    convert(-50.0, 60000, code);
    if (code != 0 || !done) begin $display("FAIL bottom saturation code %0d", code); failures++; end

    // SCAN FALLS BEFORE THE END
    convert(300.0, 500, code);
    if (!overrun || done) begin $display("FAIL aborted conversion: done %b overrun %b", done, overrun); failures++; end
    if (!reset || pull || run) begin $display("FAIL not idle after abort"); failures++; end

    // NEXT SCAN CLEARS OVERRUN
    convert(300.0, 20000, code);
    if (overrun || !done || code < 299 || code > 301) begin $display("FAIL recovery code %0d", code); failures++; end

    $display("tracker failures = %0d", failures);
    $finish;
  end

endmodule
