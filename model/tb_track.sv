// Tracking sequence of the track bench on the model, with its conversion table.
`timescale 1ns/1ps

module tb_track;

  localparam int  SCANS        = 8;
  localparam real FIRST_NS     = 1000.0;
  localparam real SCAN_HIGH_NS = 12000.0;
  localparam real SCAN_LOW_NS  = 2000.0;
  localparam real PERIOD_NS    = SCAN_HIGH_NS + SCAN_LOW_NS;
  localparam real CHANGE_NS    = FIRST_NS + SCAN_HIGH_NS + 1000.0;   // 1 us after a scan ends
  localparam real STOP_NS      = FIRST_NS + (SCANS - 1) * PERIOD_NS + SCAN_HIGH_NS + 1000.0;
  localparam real FINGER       = 0.5e-12;
  localparam real MISTRACK_LSB = 2.0;

  logic       rst_n = 1'b1, scan = 1'b0, ack = 1'b0;
  logic [5:0] threshold = 6'd16;
  logic [3:0] coarse;
  logic [5:0] fine;
  logic       done, overrun, wake;

  suctrak_model model (.*);

  // SENSOR CAPACITANCE OF EACH SCAN IN PF, as in the track deck
  real pad1_pf [0:SCANS-1];
  real pad2_pf [0:SCANS-1];

  initial begin
    pad1_pf[0] = 9.2;    pad2_pf[0] = 9.2;
    pad1_pf[1] = 14.6;   pad2_pf[1] = 14.6;
    pad1_pf[2] = 5.0;    pad2_pf[2] = 5.0;
    pad1_pf[3] = 9.771;  pad2_pf[3] = 8.629;
    pad1_pf[4] = 9.771;  pad2_pf[4] = 8.629;
    pad1_pf[5] = 9.771;  pad2_pf[5] = 8.629;
    pad1_pf[6] = 10.448; pad2_pf[6] = 7.952;
    pad1_pf[7] = 9.771;  pad2_pf[7] = 8.629;
  end

  // CONVERSION RECORDS
  int      current = -1;
  realtime start [0:SCANS-1];
  realtime ended [0:SCANS-1];
  string   how [0:SCANS-1];
  int      code_coarse [0:SCANS-1];
  int      code_fine [0:SCANS-1];

  task automatic take_code(input int scan_number);
    #20;
    code_coarse[scan_number] = coarse;
    code_fine[scan_number] = fine;
  endtask

  task automatic record_end(input string ending);
    if (current >= 0 && how[current] == "none") begin
      how[current] = ending;
      ended[current] = $realtime;
      fork take_code(current); join_none
    end
  endtask

  always @(posedge done) record_end("done");
  always @(posedge overrun) record_end("overrun");

  // SCHEDULE
  initial begin
    #100 rst_n = 1'b0;
    #200 rst_n = 1'b1;
  end

  initial begin
    wait (model.loaded);
    model.set_sensors(pad1_pf[0] * 1e-12 + FINGER, pad2_pf[0] * 1e-12 + FINGER);
    for (int k = 1; k < SCANS; k++) begin
      #(CHANGE_NS + (k - 1) * PERIOD_NS - $realtime);
      model.set_sensors(pad1_pf[k] * 1e-12 + FINGER, pad2_pf[k] * 1e-12 + FINGER);
    end
  end

  initial begin
    for (int k = 0; k < SCANS; k++) begin
      how[k] = "none";
      code_coarse[k] = -1;
      code_fine[k] = -1;
    end
    for (int k = 0; k < SCANS; k++) begin
      #(FIRST_NS + k * PERIOD_NS - $realtime);
      current = k;
      start[k] = $realtime;
      scan = 1'b1;
      #(SCAN_HIGH_NS);
      scan = 1'b0;
    end
    #(STOP_NS - $realtime);
    report();
    $finish(0);
  end

  // REPORT
  // The balance counts switched capacitance only, side 1's coarse and fine units apart, as the
  // conversion report does for the transistor runs.
  task automatic report();
    real fine_unit, coarse_unit, cdac, cz, parasitic, sensor1, sensor2, total1, total2;
    real balance_charge, error, balance, worst, nearest;
    int  mistracks, code;
    string time_text, code_text, error_text;

    fine_unit = 0.0;
    coarse_unit = 0.0;
    for (int k = 0; k < 6; k++) fine_unit += model.fine1[k];
    for (int k = 0; k < 4; k++) coarse_unit += model.coarse1[k];
    fine_unit /= 63.0;
    coarse_unit /= 15.0;
    cdac = 15.0 * coarse_unit + 63.0 * fine_unit;
    cz = model.cz1;
    parasitic = model.cp1;

    mistracks = 0;
    worst = 0.0;
    $display("scan  start_us  sensor1_pf  sensor2_pf  ended    time_us  code  balance  error_lsb");
    for (int k = 0; k < SCANS; k++) begin
      sensor1 = pad1_pf[k] * 1e-12 + FINGER;
      sensor2 = pad2_pf[k] * 1e-12 + FINGER;
      total1 = sensor1 + cz + cdac + parasitic;
      total2 = sensor2 + cz + cdac + parasitic;
      balance_charge = ((cz + cdac) * total1 - cz * total2) / (total1 + total2);
      if (code_coarse[k] >= 0) begin
        code = 32 * code_coarse[k] + code_fine[k];
        error = (code_coarse[k] * coarse_unit + code_fine[k] * fine_unit - balance_charge) / fine_unit;
        balance = code - error;
        if (error > worst) worst = error;
        if (-error > worst) worst = -error;
        time_text = $sformatf("%7.3f", (ended[k] - start[k]) / 1000.0);
        code_text = $sformatf("%4d", code);
        error_text = $sformatf("%9.2f", error);
      end else begin
        // The coarse count that leaves the fine count nearest mid-range, as the conversion report takes it
        error = 0.0;
        nearest = $floor((balance_charge - 31.5 * fine_unit) / coarse_unit + 0.5);
        if (nearest < 0.0) nearest = 0.0;
        if (nearest > 15.0) nearest = 15.0;
        balance = 32.0 * nearest + (balance_charge - nearest * coarse_unit) / fine_unit;
        time_text = "   none";
        code_text = " none";
        error_text = "     none";
      end
      if (how[k] != "done" || error > MISTRACK_LSB || -error > MISTRACK_LSB) mistracks++;
      $display("%4d  %8.3f  %10.3f  %10.3f  %-7s  %s  %s  %7.2f  %s", k + 1, start[k] / 1000.0,
               sensor1 * 1e12, sensor2 * 1e12, how[k], time_text, code_text, balance, error_text);
    end
    $display("conversions = %0d", SCANS);
    $display("mistracks = %0d", mistracks);
    $display("code_error_max_lsb = %.4f", worst);
    if (model.faults != 0) $fatal(1, "model: %0d sequence faults", model.faults);
  endtask

endmodule
