// Self-checking bench of the logic around the behavioural model of the analog blocks.
`timescale 1ns/1ps

// CASES
//  1. reset: code 272, pads grounded, nothing biased once the handshake has settled
//  2. an unchanged pad pair: done, four decisions, three sign changes, within one LSB of balance
//  3. every carry and borrow of the counter with the exact one-LSB rule, walking the code from
//     mid-scale to 543, down to 0 and back to mid-scale
//  4. saturation at 543 and at 0: the conversion ends done with the code held
//  5. overrun on a falling scan, then the next scan's recovery
//  6. a scan edge while the pads return to ground is ignored
//  7. a comparator that never resolves: overrun at the falling scan, no hang, then recovery
//  8. rst_n falling in the middle of a conversion: the reset switches close only after pull has
//     fallen and the settling delay has run, and the code returns to 272
//  9. the first conversion after reset is not counted by wake
// 10. wake on a touch over several scans
// 11. no wake on slow drift (one-step moves between unchanged scans)
// 12. the sequence -1, +71, 0: the sum restarts at +71, wakes, and the unchanged scan clears it
// 13. ack between scans, with no tick, and ack during a conversion
// 14. threshold 0 never wakes
// Every step of the counter, every closing of the reset switches and every wake is also checked
// by the monitors below, in every case. Comparisons count as checks, and each miss as a failure.

module logic_bench;

  localparam real FINGER = 0.5e-12;
  localparam real SENSOR_SUM = 18.4e-12;

  logic       rst_n = 1'b1, scan = 1'b0, ack = 1'b0;
  logic [5:0] threshold = 6'd0;
  logic [3:0] coarse;
  logic [5:0] fine;
  logic       done, overrun, wake;

  suctrak_model model (.*);

  int checks = 0;
  int failures = 0;
  bit reset_seen = 1'b0;   // the logic is unknown until its first reset

  always @(posedge rst_n) reset_seen = 1'b1;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0.1f ns", what, $realtime);
    end
  endtask

  function automatic int code_now();
    return 32 * coarse + fine;
  endfunction

  // SENSORS
  // Pad difference that puts the balance at a given code, from the plan's equation with the model's
  // own capacitors, at the constant sensor sum.
  function automatic real difference_for(input real balance);
    real fine_unit, cdac, total;
    fine_unit = 0.0;
    for (int k = 0; k < 6; k++) fine_unit += model.fine1[k];
    fine_unit /= 63.0;
    cdac = model.cdac1;
    total = SENSOR_SUM / 2 + FINGER + model.cz1 + cdac + model.cp1;
    return (balance - 271.5) * 2.0 * fine_unit * total / (model.cz1 + cdac / 2.0);
  endfunction

  task automatic balance_at(input real balance);
    real difference;
    difference = difference_for(balance);
    model.set_sensors(SENSOR_SUM / 2 + difference / 2 + FINGER, SENSOR_SUM / 2 - difference / 2 + FINGER);
  endtask

  // A move of k codes from a code that the last conversion reached from below (or above) lands
  // on the code below (above) the balance, so the balance is put half a code past the target.
  task automatic move_by(input int steps);
    if (steps > 0)      balance_at(code_now() + steps + 0.5);
    else if (steps < 0) balance_at(code_now() + steps - 0.5);
  endtask

  // SCANS
  task automatic scan_for(input real high_ns, input real low_ns = 2000.0);
    scan = 1'b1;
    #(high_ns);
    scan = 1'b0;
    #(low_ns);
  endtask

  // COUNTER MONITOR
  // Each tick may move the code by exactly one LSB. A carry leaves fine 31 from 62 and a borrow
  // fine 32 from 1.
  int  previous_coarse = 8, previous_fine = 16;
  int  carries [0:15];
  int  borrows [0:15];
  initial for (int k = 0; k < 16; k++) begin carries[k] = 0; borrows[k] = 0; end

  always @(negedge rst_n) begin
    previous_coarse = 8;
    previous_fine = 16;
  end

  always @(posedge model.tick) begin
    int was, now;
    #0.5;
    if (rst_n === 1'b1 && reset_seen) begin
      was = 32 * previous_coarse + previous_fine;
      now = code_now();
      if (now != was) begin
        check(now == was + 1 || now == was - 1, $sformatf("code step from %0d to %0d", was, now));
        if (coarse == previous_coarse + 1) begin
          check(previous_fine == 62 && fine == 31, $sformatf("carry from fine %0d to %0d", previous_fine, fine));
          carries[previous_coarse]++;
        end
        if (coarse == previous_coarse - 1) begin
          check(previous_fine == 1 && fine == 32, $sformatf("borrow from fine %0d to %0d", previous_fine, fine));
          borrows[previous_coarse]++;
        end
      end
      previous_coarse = coarse;
      previous_fine = fine;
    end
  end

  // RESET SWITCH MONITOR
  realtime pull_fell = -1.0e9;
  always @(negedge model.pull) pull_fell = $realtime;
  always @(posedge model.reset) if (reset_seen) begin
    check(model.pull === 1'b0, "reset switches closed with the plates pulled");
    check($realtime - pull_fell >= 0.9 * model.settle_ns,
           $sformatf("reset switches closed %0.1f ns after pull fell", $realtime - pull_fell));
  end

  // DECISION MONITOR
  // Decisions and sign changes of the conversion in progress, and its starting code
  int  decisions = 0, changes = 0, start_code = 272;
  bit  last_up;
  always @(posedge model.pull) begin
    decisions = 0;
    changes = 0;
    start_code = code_now();
  end
  always @(posedge model.outn or posedge model.outp) begin
    bit up;
    #0;
    up = model.outn;
    if (decisions > 0 && up != last_up) changes++;
    last_up = up;
    decisions++;
  end

  // WAKE REFERENCE
  // The plan's rule on each conversion's net step: the sum adds a step in its own direction,
  // restarts on one the other way, clears on none, and wake rises when its size reaches a
  // non-zero threshold. The first conversion after reset is not counted.
  int  sum = 0;
  bit  counted = 1'b0;
  bit  wake_expected = 1'b0;

  always @(negedge rst_n) begin
    sum = 0;
    counted = 1'b0;
    wake_expected = 1'b0;
  end
  always @(posedge ack) wake_expected = 1'b0;

  always @(posedge done) if (reset_seen) begin
    int net;
    net = code_now() - start_code;
    if (counted) begin
      if (net == 0)                                    sum = 0;
      else if (sum == 0 || (net > 0) == (sum > 0))     sum += net;
      else                                             sum = net;
      if (threshold != 0 && (sum >= int'(threshold) || -sum >= int'(threshold)) && ack !== 1'b1) wake_expected = 1'b1;
    end
    counted = 1'b1;
    #1;
    check(wake === wake_expected, $sformatf("wake %b after a net step of %0d (sum %0d, threshold %0d)",
                                             wake, net, sum, threshold));
  end

  // CASES
  int code;

  initial begin
    wait (model.loaded);
    balance_at(271.5);

    // 1. RESET
    #100 rst_n = 1'b0;
    #200 rst_n = 1'b1;
    #1000;
    check(code_now() == 272, "reset code");
    check(model.reset === 1'b1 && model.pull === 1'b0 && model.run === 1'b0, "idle after reset");
    check(done === 1'b0 && overrun === 1'b0 && wake === 1'b0, "outputs low after reset");

    // 2. UNCHANGED PADS
    threshold = 6'd8;
    scan_for(20000);
    scan_for(20000);
    check(done === 1'b1 && overrun === 1'b0, "unchanged pads done");
    check(decisions == 4, $sformatf("%0d decisions for unchanged pads", decisions));
    check(changes == 3, $sformatf("%0d sign changes for unchanged pads", changes));
    check(code_now() == 271 || code_now() == 272, $sformatf("unchanged pads at code %0d", code_now()));

    // 3 AND 4. EVERY CARRY AND BORROW, SATURATION
    threshold = 6'd0;
    balance_at(600.0);
    scan_for(60000);
    check(done === 1'b1 && code_now() == 543, $sformatf("top saturation at code %0d", code_now()));
    scan_for(20000);
    check(done === 1'b1 && code_now() == 543 && decisions == 1, "held at 543 with one decision");
    balance_at(-60.0);
    scan_for(60000);
    check(done === 1'b1 && code_now() == 0, $sformatf("bottom saturation at code %0d", code_now()));
    scan_for(20000);
    check(done === 1'b1 && code_now() == 0 && decisions == 1, "held at 0 with one decision");
    balance_at(300.5);
    scan_for(60000);
    for (int k = 0; k < 15; k++) begin
      check(carries[k] >= 1, $sformatf("no carry from coarse %0d", k));
      check(borrows[k + 1] >= 1, $sformatf("no borrow from coarse %0d", k + 1));
    end

    // 5. OVERRUN AND RECOVERY
    balance_at(400.5);
    scan_for(1000);
    check(overrun === 1'b1 && done === 1'b0, "overrun on a falling scan");
    code = code_now();
    check(code > 272 && code < 400, $sformatf("aborted conversion left code %0d", code));
    scan_for(20000);
    check(done === 1'b1 && overrun === 1'b0 && code_now() == 400, $sformatf("recovery to code %0d", code_now()));

    // 6. SCAN EDGE WHILE THE PADS RETURN TO GROUND
    scan = 1'b1;
    wait (model.pull === 1'b1);
    wait (model.pull === 1'b0);
    #5 scan = 1'b0;
    #5 scan = 1'b1;
    #3000;
    check(done === 1'b1 && model.reset === 1'b1 && model.pull === 1'b0, "scan edge during the return ignored");
    scan = 1'b0;
    #2000;

    // 7. COMPARATOR THAT NEVER RESOLVES
    force model.outp = 1'b0;
    force model.outn = 1'b0;
    scan_for(20000, 100);
    check(overrun === 1'b1 && done === 1'b0, "a silent comparator ends in overrun");
    #1900;
    check(model.reset === 1'b1 && model.run === 1'b0, "idle after a silent comparator");
    release model.outp;
    release model.outn;
    scan_for(20000);
    check(done === 1'b1, "recovery after a silent comparator");

    // 8. RESET DURING A CONVERSION
    balance_at(200.5);
    scan = 1'b1;
    #1500;
    check(model.pull === 1'b1, "conversion running before rst_n");
    rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #1000;
    check(code_now() == 272 && model.reset === 1'b1, "reset during a conversion");
    scan = 1'b0;
    #2000;

    // 9. FIRST CONVERSION AFTER RESET
    threshold = 6'd10;
    scan_for(20000);
    check(wake === 1'b0, "the first conversion after reset woke");

    // 10. TOUCH OVER SEVERAL SCANS
    ack = 1'b1;
    #10 ack = 1'b0;
    threshold = 6'd20;
    move_by(0);
    balance_at(code_now() + 0.5);
    scan_for(20000);
    move_by(8);
    scan_for(20000);
    check(wake === 1'b0, "woke after 8 of 20");
    move_by(8);
    scan_for(20000);
    check(wake === 1'b0, "woke after 16 of 20");
    move_by(8);
    scan_for(20000);
    check(wake === 1'b1, "no wake after 24 of 20");

    // 11. SLOW DRIFT
    // An unchanged scan first, so that the sum of the touch above is cleared.
    scan_for(20000);
    ack = 1'b1;
    #10 ack = 1'b0;
    threshold = 6'd3;
    for (int k = 0; k < 6; k++) begin
      move_by(1);
      scan_for(20000);
      scan_for(20000);
    end
    check(wake === 1'b0, "slow drift woke");

    // 12. THE SEQUENCE -1, +71, 0
    threshold = 6'd63;
    move_by(-1);
    scan_for(20000);
    check(code_now() - start_code == -1 && wake === 1'b0, "net step -1");
    move_by(71);
    scan_for(20000);
    check(code_now() - start_code == 71 && wake === 1'b1, "no wake on +71 after -1");

    // 13. ACK BETWEEN SCANS AND DURING A CONVERSION
    ack = 1'b1;
    #10;
    check(wake === 1'b0, "ack between scans left wake high");
    ack = 1'b0;
    scan_for(20000);
    check(code_now() == start_code && wake === 1'b0 && sum == 0, "the unchanged scan did not clear the sum");
    move_by(-70);
    scan_for(20000);
    check(wake === 1'b1, "no wake on -70");
    scan = 1'b1;
    wait (model.pull === 1'b1);
    ack = 1'b1;
    #10 ack = 1'b0;
    check(wake === 1'b0, "ack during a conversion left wake high");
    #20000 scan = 1'b0;
    #2000;

    // 14. THRESHOLD 0
    threshold = 6'd0;
    move_by(100);
    scan_for(20000);
    move_by(-100);
    scan_for(20000);
    check(wake === 1'b0, "threshold 0 woke");

    check(model.faults == 0, $sformatf("%0d sequence faults in the model", model.faults));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // A hang is a failure too.
  initial begin
    #2e6;
    $display("FAIL the bench did not finish");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures + 1);
    $finish(0);
  end

endmodule
