// Activity of the gated logic over one 38 Hz scan: from the scan edge that powers it up to the fall of its header.
`timescale 1ns/1ps

module logic_activity;

  localparam real SCAN_HIGH_NS = 20000.0;
  localparam real SENSOR       = 9.2e-12;
  localparam real FINGER       = 0.5e-12;
  localparam int  RESET_CODE   = 272;

  logic       rst_n = 1'b1, scan = 1'b0, ack = 1'b0;
  logic [5:0] threshold = 6'd16;
  logic [3:0] coarse;
  logic [5:0] fine;
  logic       done, overrun, wake;

  suctrak_model model (.*);

  // COUNTS OVER THE DUMPED SCAN
  // The kit's cell models have no delays, so a decoded output can pulse for zero time while its
  // registers change together. Such a pulse counts as a glitch and not as an ending.
  bit dumping = 1'b0;
  int ticks = 0, conversions = 0, overruns = 0, glitches = 0;
  always @(posedge model.tick) if (dumping) ticks++;

  always @(posedge done) if (dumping) fork
    begin
      #0.001;
      if (done === 1'b1) conversions++;
      else glitches++;
    end
  join_none

  always @(posedge overrun) if (dumping) fork
    begin
      #0.001;
      if (overrun === 1'b1) overruns++;
      else glitches++;
    end
  join_none

  // SEQUENCE
  // The pads stay equal. A first scan converts from the reset code, so the dumped scan is that of a
  // pad pair that has not changed, as the power deck's second scan is. The dump starts on the scan
  // edge and ends as the header turns off, when the logic loses its state, so the VCD spans exactly
  // the time that the rail is on.
  initial begin
    string   vcd;
    realtime start;

    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "logic_activity: no VCD file, give +vcd=FILE");
    wait (model.loaded);
    model.set_sensors(SENSOR + FINGER, SENSOR + FINGER);

    #100 rst_n = 1'b0;
    #200 rst_n = 1'b1;
    #1000 scan = 1'b1;
    #(SCAN_HIGH_NS) scan = 1'b0;
    #2000;
    if (32 * coarse + fine != RESET_CODE && 32 * coarse + fine != RESET_CODE - 1)
      $fatal(1, "logic_activity: code %0d after the first scan, not by %0d", 32 * coarse + fine, RESET_CODE);

    $dumpfile(vcd);
    $dumpvars(0, model.u_gated.u_logic);
    dumping = 1'b1;
    start = $realtime;
    scan = 1'b1;
    #(SCAN_HIGH_NS) scan = 1'b0;
    wait (model.power === 1'b0);
    $dumpflush;
    dumping = 1'b0;

    $display("on_ns = %.3f", $realtime - start);
    $display("ticks = %0d", ticks);
    $display("conversions = %0d", conversions);
    $display("overruns = %0d", overruns);
    $display("glitches = %0d", glitches);
    $display("code = %0d", 32 * coarse + fine);
    if (model.faults != 0) $fatal(1, "logic_activity: %0d sequence faults in the model", model.faults);
    if (conversions != 1 || overruns != 0 || done !== 1'b1)
      $fatal(1, "logic_activity: %0d conversions done and %0d overruns in the scan, not one done", conversions, overruns);
    $finish(0);
  end

endmodule
