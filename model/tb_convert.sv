// Conversions of a list of sensor pairs on the model, one scan a pair.
`timescale 1ns/1ps

module tb_convert;

  localparam real FINGER       = 0.5e-12;
  localparam real SCAN_HIGH_NS = 20000.0;
  localparam real SCAN_LOW_NS  = 2000.0;

  logic       rst_n = 1'b1, scan = 1'b0, ack = 1'b0;
  logic [5:0] threshold = 6'd0;
  logic [3:0] coarse;
  logic [5:0] fine;
  logic       done, overrun, wake;

  suctrak_model model (.*);

  initial begin
    string path, line, outcome;
    int    pairs, number, fields;
    real   sensor1, sensor2;

    if (!$value$plusargs("pairs=%s", path)) $fatal(1, "tb_convert: no sensor list, give +pairs=FILE");
    pairs = $fopen(path, "r");
    if (pairs == 0) $fatal(1, "tb_convert: cannot open %s", path);
    wait (model.loaded);

    #100 rst_n = 1'b0;
    #200 rst_n = 1'b1;
    #(SCAN_LOW_NS);

    // A line holds the two sensor capacitances in farads, without the finger's coupling.
    number = 0;
    while ($fgets(line, pairs)) begin
      fields = $sscanf(line, "%f %f", sensor1, sensor2);
      if (fields != 2) $fatal(1, "tb_convert: %s holds a line that is not two numbers: %s", path, line);
      number++;
      model.set_sensors(sensor1 + FINGER, sensor2 + FINGER);
      scan = 1'b1;
      #(SCAN_HIGH_NS);
      scan = 1'b0;
      #(SCAN_LOW_NS);
      if (done === 1'b1 && overrun === 1'b0) outcome = "done";
      else if (overrun === 1'b1 && done === 1'b0) outcome = "overrun";
      else outcome = "none";
      $display("conversion %0d coarse %0d fine %0d %s", number, coarse, fine, outcome);
    end
    $fclose(pairs);
    $display("decisions = %0d", model.decisions);
    $display("faults = %0d", model.faults);
    $finish(0);
  end

endmodule
