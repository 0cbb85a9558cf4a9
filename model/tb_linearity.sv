// Constant-sum sweep of the pad difference over the whole code range, up and back, on the model.
`timescale 1ns/1ps

module tb_linearity;

  localparam real SENSOR_SUM  = 18.4e-12;
  localparam real FINGER      = 0.5e-12;
  localparam real MARGIN_LSB  = 4.0;        // beyond each end of the code range
  localparam real SCAN_MAX_NS = 100000.0;   // the first conversion walks from mid-scale to an end
  localparam real GAP_NS      = 100.0;

  logic       rst_n = 1'b1, scan = 1'b0, ack = 1'b0;
  logic [5:0] threshold = 6'd0;
  logic [3:0] coarse;
  logic [5:0] fine;
  logic       done, overrun, wake;

  suctrak_model model (.*);

  string path;
  int    out;
  real   step_lsb = 1.0 / 32.0;

  // One conversion from the code that the last one left: scan stays high until the conversion ends
  // or SCAN_MAX_NS has passed, and the outcome is read once the pads are grounded again.
  task automatic convert(input string direction, input real difference);
    string outcome;
    model.set_sensors(SENSOR_SUM / 2.0 + difference / 2.0 + FINGER, SENSOR_SUM / 2.0 - difference / 2.0 + FINGER);
    scan = 1'b1;
    fork
      @(posedge done or posedge overrun);
      #(SCAN_MAX_NS);
    join_any
    disable fork;
    scan = 1'b0;
    #(GAP_NS);
    if (done === overrun) $fatal(1, "tb_linearity: neither done nor overrun after the conversion at %g F", difference);
    outcome = done ? "done" : "overrun";
    $fdisplay(out, "%s %.9e %0d %s", direction, difference, 32 * coarse + fine, outcome);
  endtask

  // Pad difference at which the comparator flips with side charges q1 and q2, by bisection over
  // every difference that leaves both sensors positive
  function automatic real flip_difference(input real q1, input real q2);
    real below, above, middle, v1, v2;
    below = -SENSOR_SUM;
    above = SENSOR_SUM;
    repeat (80) begin
      middle = (below + above) / 2.0;
      v1 = model.vref * (model.cz1 + q1) / (SENSOR_SUM / 2.0 + middle / 2.0 + FINGER + model.cz1 + model.cdac1 + model.cp1);
      v2 = model.vref * (model.cz2 + q2) / (SENSOR_SUM / 2.0 - middle / 2.0 + FINGER + model.cz2 + model.cdac2 + model.cp2);
      if (v1 - v2 > model.offset) below = middle;
      else above = middle;
    end
    return middle;
  endfunction

  initial begin
    real fine_unit, lsb, low, high, step;
    int  steps;

    if (!$value$plusargs("out=%s", path)) $fatal(1, "tb_linearity: no output file, give +out=FILE");
    if ($value$plusargs("step_lsb=%f", step_lsb) && !(step_lsb > 0.0))
      $fatal(1, "tb_linearity: step_lsb must be above zero");
    wait (model.loaded);

    // RANGE
    // The step is the plan's LSB with side 1's mean fine unit. The ends lie a few steps beyond the
    // differences at which codes 0 and 543 flip the comparator, so that mismatch and offset in the
    // parameters cannot cut the range short.
    fine_unit = 0.0;
    for (int k = 0; k < 6; k++) fine_unit += model.fine1[k];
    fine_unit /= 63.0;
    lsb = 2.0 * fine_unit * (SENSOR_SUM / 2.0 + FINGER + model.cz1 + model.cdac1 + model.cp1) / (model.cz1 + model.cdac1 / 2.0);
    low = flip_difference(0.0, model.cdac2) - MARGIN_LSB * lsb;
    high = flip_difference(model.cdac1, 0.0) + MARGIN_LSB * lsb;
    step = step_lsb * lsb;
    steps = $rtoi((high - low) / step) + 1;

    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "tb_linearity: cannot write %s", path);

    #100 rst_n = 1'b0;
    #200 rst_n = 1'b1;
    #(GAP_NS);

    // Half a step off the range's ends keeps the points off the ties of equal units.
    for (int k = 0; k <= steps; k++) convert("up", low + (k + 0.5) * step);
    for (int k = steps; k >= 0; k--) convert("down", low + (k + 0.5) * step);

    $fclose(out);
    if (model.faults != 0) $fatal(1, "model: %0d sequence faults", model.faults);
    $finish(0);
  end

endmodule
