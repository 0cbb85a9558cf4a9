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
// 15. the kept values after a finished, an aborted and a saturated conversion
// 16. rst_n and ack while the logic is off
// 17. a touch whose conversion ends while ack is high wakes once ack has fallen
// 18. a runt scan, too short to raise ready, changes nothing
// 19. scan falling and rising again while the rail comes up
// 20. scan rising again while the rail goes down
// 21. scan falling at many phases around a decision tick: overrun, then a normal conversion
// Every scan powers the logic up from its kept values, and the counter monitor checks the code that
// each power-up restores.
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
  // Each tick may move the live code by exactly one LSB. A carry leaves fine 31 from 62 and a
  // borrow fine 32 from 1. The first tick after power-up must reload the kept code, or the reset
  // code where rst_n is low.
  int  previous_coarse = 8, previous_fine = 16;
  bit  restoring = 1'b1;
  bit  reset_due = 1'b0;   // rst_n fell, and the logic takes it at a tick
  int  restores = 0;
  int  carries [0:15];
  int  borrows [0:15];
  initial for (int k = 0; k < 16; k++) begin carries[k] = 0; borrows[k] = 0; end

  always @(posedge model.ready) restoring = 1'b1;
  always @(negedge rst_n) reset_due = 1'b1;
  always @(posedge model.pull) reset_due = 1'b0;

  always @(posedge model.tick) begin
    int was, now, kept;
    kept = code_now();
    #0.5;
    if (model.ready === 1'b1 && reset_seen) begin
      was = 32 * previous_coarse + previous_fine;
      now = 32 * model.code_coarse + model.code_fine;
      if (restoring) begin
        check(now == kept || (now == 272 && rst_n !== 1'b1), $sformatf("restored code %0d, kept %0d", now, kept));
        restoring = 1'b0;
        restores++;
      end else if (now == 272 && reset_due) begin
        reset_due = 1'b0;
      end else if (now != was) begin
        check(now == was + 1 || now == was - 1, $sformatf("code step from %0d to %0d", was, now));
        if (model.code_coarse == previous_coarse + 1) begin
          check(previous_fine == 62 && model.code_fine == 31,
                $sformatf("carry from fine %0d to %0d", previous_fine, model.code_fine));
          carries[previous_coarse]++;
        end
        if (model.code_coarse == previous_coarse - 1) begin
          check(previous_fine == 1 && model.code_fine == 32,
                $sformatf("borrow from fine %0d to %0d", previous_fine, model.code_fine));
          borrows[previous_coarse]++;
        end
      end
      previous_coarse = model.code_coarse;
      previous_fine = model.code_fine;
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
  // non-zero threshold. The first conversion after reset is not counted. A touch that ends while
  // ack is high wakes at the first conversion that ends with ack low.
  int  sum = 0;
  bit  counted = 1'b0;
  bit  wake_expected = 1'b0;
  bit  pending_expected = 1'b0;

  always @(negedge rst_n) begin
    sum = 0;
    counted = 1'b0;
    wake_expected = 1'b0;
    pending_expected = 1'b0;
  end
  always @(posedge ack) wake_expected = 1'b0;

  always @(posedge done) if (reset_seen) begin
    int net;
    net = code_now() - start_code;
    if (counted) begin
      if (net == 0)                                    sum = 0;
      else if (sum == 0 || (net > 0) == (sum > 0))     sum += net;
      else                                             sum = net;
      if (threshold == 0) begin
        pending_expected = 1'b0;
      end else if (sum >= int'(threshold) || -sum >= int'(threshold) || pending_expected) begin
        pending_expected = (ack === 1'b1);
        if (ack !== 1'b1) wake_expected = 1'b1;
      end
    end
    counted = 1'b1;
    #1;
    check(wake === wake_expected, $sformatf("wake %b after a net step of %0d (sum %0d, threshold %0d)",
                                             wake, net, sum, threshold));
  end

  // CASES
  int  code, code_restores;
  real late [0:3] = '{0.5, 2.0, 5.0, 50.0};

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
    scan_for(20000, 300);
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

    // 15. KEPT VALUES AFTER A FINISHED, AN ABORTED AND A SATURATED CONVERSION
    threshold = 6'd0;
    move_by(30);
    scan_for(20000);
    code = code_now();
    check(done === 1'b1 && overrun === 1'b0, "finished conversion before a power-down");
    scan_for(20000);
    check(done === 1'b1 && code_now() == code && decisions == 4,
          $sformatf("after a finished conversion: code %0d from %0d, %0d decisions", code_now(), code, decisions));
    code = code_now() + 80;
    balance_at(code + 0.5);
    scan_for(1500);
    check(overrun === 1'b1 && done === 1'b0 && code_now() > start_code && code_now() < code,
          $sformatf("aborted conversion before a power-down: code %0d", code_now()));
    scan_for(20000);
    check(done === 1'b1 && code_now() == code, $sformatf("after an aborted conversion: code %0d, not %0d", code_now(), code));
    balance_at(700.0);
    scan_for(60000);
    scan_for(20000);
    check(done === 1'b1 && code_now() == 543 && decisions == 1, "after a saturated conversion");

    // 16. RST_N AND ACK WHILE THE LOGIC IS OFF
    check(model.ready === 1'b0, "the logic is off between scans");
    rst_n = 1'b0;
    #50;
    check(code_now() == 272 && done === 1'b0 && overrun === 1'b0 && wake === 1'b0, "rst_n while the logic is off");
    rst_n = 1'b1;
    balance_at(271.5);
    threshold = 6'd4;
    scan_for(20000);
    check(done === 1'b1 && (code_now() == 271 || code_now() == 272) && wake === 1'b0,
          "first conversion after a reset while off");
    move_by(10);
    scan_for(20000);
    check(wake === 1'b1, "no wake on 10 of 4");
    ack = 1'b1;
    #50;
    check(model.ready === 1'b0 && wake === 1'b0, "ack while the logic is off");
    ack = 1'b0;

    // 17. A TOUCH THAT ENDS WHILE ACK IS HIGH
    threshold = 6'd16;
    scan_for(20000);
    move_by(20);
    ack = 1'b1;
    scan_for(20000);
    check(wake === 1'b0, "wake while ack is high");
    #1000 ack = 1'b0;
    #1000;
    check(wake === 1'b0, "wake before a conversion ended with ack low");
    scan_for(20000);
    check(wake === 1'b1, "a touch that ended under ack never woke");
    ack = 1'b1;
    #10 ack = 1'b0;
    scan_for(20000);
    check(wake === 1'b0, "wake came back without a touch");

    // 18. RUNT SCAN
    threshold = 6'd0;
    code = code_now();
    code_restores = restores;
    scan_for(0.5 * model.READY_NS);
    check(restores == code_restores && model.ready === 1'b0, "a runt scan powered the logic up");
    check(done === 1'b1 && overrun === 1'b0 && code_now() == code, "a runt scan changed the pins");

    // 19. SCAN FALLING AND RISING AGAIN WHILE THE RAIL COMES UP
    move_by(5);
    scan = 1'b1;
    #(0.5 * model.READY_NS) scan = 1'b0;
    #(0.2 * model.READY_NS) scan = 1'b1;
    #20000 scan = 1'b0;
    #2000;
    check(done === 1'b1 && code_now() == code + 5, $sformatf("scan again during power-up: code %0d", code_now()));

    // 20. SCAN RISING AGAIN WHILE THE RAIL GOES DOWN
    foreach (late[k]) begin
      code = code_now();
      move_by(3);
      scan = 1'b1;
      #20000 scan = 1'b0;
      #(late[k]) scan = 1'b1;
      #20000 scan = 1'b0;
      #2000;
      check(done === 1'b1 && code_now() == code + 3,
            $sformatf("scan again %0.1f ns into power-down: code %0d from %0d", late[k], code_now(), code));
    end

    // 21. SCAN FALLING AT MANY PHASES AROUND A DECISION TICK
    for (int k = 0; k < 41; k++) begin
      real phase;
      phase = -0.5 * model.short_ns + k * 0.025 * model.short_ns;
      balance_at(code_now() > 300 ? 200.5 : 400.5);
      scan = 1'b1;
      repeat (6) @(posedge model.outn or posedge model.outp);
      #(model.short_ns + phase) scan = 1'b0;
      #3000;
      check(overrun === 1'b1 && done === 1'b0, $sformatf("scan falling %0.2f ns from a decision tick ended in done", phase));
      code = code_now() > 300 ? 201 : 400;
      scan_for(60000);
      check(done === 1'b1 && overrun === 1'b0 && code_now() == code,
            $sformatf("after scan fell %0.2f ns from a decision tick: code %0d", phase, code_now()));
    end

    check(model.faults == 0, $sformatf("%0d sequence faults in the model", model.faults));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // A hang is a failure too.
  initial begin
    #2e7;
    $display("FAIL the bench did not finish");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures + 1);
    $finish(0);
  end

endmodule
