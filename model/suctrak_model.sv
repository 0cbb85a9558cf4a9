// Real-number model of the Suctrak analog blocks around the synthesisable logic.
`timescale 1ns/1ps

module suctrak_model (
  input  logic       rst_n,
  input  logic       scan,
  input  logic       ack,
  input  logic [5:0] threshold,
  output logic [3:0] coarse,
  output logic [5:0] fine,
  output logic       done,
  output logic       overrun,
  output logic       wake
);

  localparam int  PARAMETERS          = 29;
  localparam real SETTLE_FALL_NS      = 1.0;   // delay_settle's fast reset edge
  localparam real COMPARATOR_RESET_NS = 0.5;
  localparam real RUN_FILTER_NS       = 0.2;   // about the chains' run buffers
  localparam real READY_NS            = 100.0; // header on to ready
  localparam real READY_FALL_NS       = 1.0;

  // PARAMETERS
  real vref, cz1, cz2, cp1, cp2, offset, settle_ns, short_ns, decide_ns;
  real fine1 [0:5], fine2 [0:5], coarse1 [0:3], coarse2 [0:3];
  bit  loaded = 1'b0;

  // SENSORS, set by the testbench with set_sensors
  real cs1 = 0.0, cs2 = 0.0;
  event sensors_changed;

  // PADS
  real q1, q2, cdac1, cdac2, t1, t2, v1 = 0.0, v2 = 0.0;

  // SEQUENCE CHECKS
  int faults = 0;      // edges that the analog blocks could not follow
  int decisions = 0;

  // GATED LOGIC
  // The logic's outputs float while its rail is off, and isolation gates on the always-on side
  // hold each block at rest until ready rises.
  logic       outp = 1'b0, outn = 1'b0, tick, sampled;
  logic       power, ready = 1'b0;
  logic       reset_n, pull_n, run_n, req_n, step_n, strobe_n, save_n, busy_logic;
  logic       reset, pull, run, req, step, strobe, save, busy;
  logic [3:0] code_coarse;
  logic [5:0] code_fine, new_remaining;
  logic       new_sign, new_pending, wake_set;
  logic [1:0] new_outcome;

  // KEEP
  logic [3:0] kept_coarse;
  logic [5:0] kept_fine, kept_remaining;
  logic       kept_sign, kept_pending, kept_wake;
  logic [1:0] kept_outcome;

  gated_logic u_gated (
    .power, .rst_n, .ready, .scan, .outp, .outn, .tick, .sampled, .ack, .threshold, .kept_coarse, .kept_fine,
    .kept_remaining, .kept_sign, .kept_pending, .kept_outcome,
    .reset_n, .pull_n, .run_n, .req_n, .step_n, .strobe_n, .save_n, .busy(busy_logic), .coarse(code_coarse),
    .fine(code_fine), .remaining(new_remaining), .sign_up(new_sign), .pending(new_pending),
    .outcome(new_outcome), .wake_set
  );

  assign reset = !(reset_n && ready);
  assign {pull, run, req, step, strobe, save} = ~{pull_n, run_n, req_n, step_n, strobe_n, save_n} & {6{ready}};
  assign busy = busy_logic && ready;

  // LOGIC POWER
  // The header follows scan or busy, and ready follows the header once the rail is up, or at once
  // when it turns off. An edge that the next edge overtakes is dropped.
  int power_edges = 0;

  assign power = scan || busy;

  task automatic pass_power(input int edge_number, input logic level);
    #(level ? READY_NS : READY_FALL_NS);
    if (edge_number == power_edges) ready = level;
  endtask

  always @(power) begin
    power_edges++;
    fork
      pass_power(power_edges, power);
    join_none
  end

  // KEEP LATCHES
  // Written while save is high, reset by rst_n at any time, and wake cleared by ack at any time.
  always_latch begin
    if (!rst_n) begin
      kept_coarse    = 4'd8;
      kept_fine      = 6'd16;
      kept_remaining = 6'd0;
      kept_sign      = 1'b0;
      kept_pending   = 1'b0;
      kept_outcome   = 2'b00;
    end else if (save) begin
      kept_coarse    = code_coarse;
      kept_fine      = code_fine;
      kept_remaining = new_remaining;
      kept_sign      = new_sign;
      kept_pending   = new_pending;
      kept_outcome   = new_outcome;
    end
  end

  always_latch begin
    if (!rst_n || ack) kept_wake = 1'b0;
    else if (save && wake_set) kept_wake = 1'b1;
  end

  assign coarse  = kept_coarse;
  assign fine    = kept_fine;
  assign wake    = kept_wake;
  assign done    = reset && kept_outcome == 2'b10;
  assign overrun = reset && kept_outcome == 2'b11;

  task automatic set_sensors(input real sensor1, input real sensor2);
    cs1 = sensor1;
    cs2 = sensor2;
    -> sensors_changed;
  endtask

  // PARAMETER FILE
  string names [0:PARAMETERS-1];
  real   values [0:PARAMETERS-1];
  bit    seen [0:PARAMETERS-1];

  function automatic bit is_space(input byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  function automatic string trim(input string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // A plain decimal number with an optional exponent, so that a unit suffix or a stray word fails
  function automatic bit is_number(input string text);
    int index = 0;
    int mantissa = 0;
    int exponent = 0;
    if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
    while (index < text.len() && is_digit(text[index])) begin index++; mantissa++; end
    if (index < text.len() && text[index] == ".") begin
      index++;
      while (index < text.len() && is_digit(text[index])) begin index++; mantissa++; end
    end
    if (mantissa == 0) return 1'b0;
    if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
      index++;
      if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
      while (index < text.len() && is_digit(text[index])) begin index++; exponent++; end
      if (exponent == 0) return 1'b0;
    end
    return index == text.len();
  endfunction

  function automatic int index_of(input string name);
    for (int k = 0; k < PARAMETERS; k++) if (names[k] == name) return k;
    return -1;
  endfunction

  task automatic load_parameters();
    string path, line, text, name, number;
    int    file, equals, index, line_number;
    real   value;

    names[0] = "vref";
    names[1] = "cz1";
    names[2] = "cz2";
    names[3] = "cp1";
    names[4] = "cp2";
    for (int k = 0; k < 6; k++) begin
      names[5 + k]  = $sformatf("fine1_%0d", k);
      names[11 + k] = $sformatf("fine2_%0d", k);
    end
    for (int k = 0; k < 4; k++) begin
      names[17 + k] = $sformatf("coarse1_%0d", k);
      names[21 + k] = $sformatf("coarse2_%0d", k);
    end
    names[25] = "offset";
    names[26] = "settle_ns";
    names[27] = "short_ns";
    names[28] = "decide_ns";
    for (int k = 0; k < PARAMETERS; k++) seen[k] = 1'b0;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no parameter file, give +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open the parameter file %s", path);

    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      text = trim(line);
      if (text.len() == 0 || text[0] == "#") continue;
      equals = -1;
      for (int k = 0; k < text.len() && equals < 0; k++) if (text[k] == "=") equals = k;
      if (equals < 1 || equals == text.len() - 1)
        $fatal(1, "model: %s:%0d is not a line of the form name = value: %s", path, line_number, text);
      name   = trim(text.substr(0, equals - 1));
      number = trim(text.substr(equals + 1, text.len() - 1));
      index  = index_of(name);
      if (index < 0) $fatal(1, "model: %s:%0d names the unknown parameter '%s'", path, line_number, name);
      if (seen[index]) $fatal(1, "model: %s:%0d gives %s a second time", path, line_number, name);
      if (!is_number(number))
        $fatal(1, "model: %s:%0d gives %s the value '%s', which is not a plain number", path, line_number, name, number);
      value = number.atoreal();
      values[index] = value;
      seen[index] = 1'b1;
    end
    $fclose(file);

    for (int k = 0; k < PARAMETERS; k++)
      if (!seen[k]) $fatal(1, "model: %s lacks the parameter %s", path, names[k]);

    vref = values[0];
    cz1  = values[1];
    cz2  = values[2];
    cp1  = values[3];
    cp2  = values[4];
    for (int k = 0; k < 6; k++) begin
      fine1[k] = values[5 + k];
      fine2[k] = values[11 + k];
    end
    for (int k = 0; k < 4; k++) begin
      coarse1[k] = values[17 + k];
      coarse2[k] = values[21 + k];
    end
    offset    = values[25];
    settle_ns = values[26];
    short_ns  = values[27];
    decide_ns = values[28];
    if (settle_ns <= 0.0 || short_ns <= 0.0 || decide_ns <= 0.0)
      $fatal(1, "model: %s gives a delay of zero or less", path);
  endtask

  initial begin
    load_parameters();
    table_charges();
    loaded = 1'b1;
    -> sensors_changed;
  end

  // CHARGE BALANCE
  // Each pad floats at 0 V when reset opens with every plate low, so its charge stays zero while the
  // plates are pulled, and each code change moves it by the charge on the switched bits. The charge
  // of every fine and coarse code is tabled once, which halves the run time of a sweep in Icarus.
  real fine_q1 [0:63], fine_q2 [0:63], coarse_q1 [0:15], coarse_q2 [0:15];

  task automatic table_charges();
    cdac1 = 0.0;
    cdac2 = 0.0;
    for (int k = 0; k < 6; k++) begin
      cdac1 += fine1[k];
      cdac2 += fine2[k];
    end
    for (int k = 0; k < 4; k++) begin
      cdac1 += coarse1[k];
      cdac2 += coarse2[k];
    end
    for (int code = 0; code < 64; code++) begin
      real side1, side2;
      side1 = 0.0;
      side2 = 0.0;
      for (int k = 0; k < 6; k++) begin
        if ((code >> k) & 1) side1 += fine1[k];
        else side2 += fine2[k];
      end
      fine_q1[code] = side1;
      fine_q2[code] = side2;
    end
    for (int code = 0; code < 16; code++) begin
      real side1, side2;
      side1 = 0.0;
      side2 = 0.0;
      for (int k = 0; k < 4; k++) begin
        if ((code >> k) & 1) side1 += coarse1[k];
        else side2 += coarse2[k];
      end
      coarse_q1[code] = side1;
      coarse_q2[code] = side2;
    end
  endtask

  // The plates follow the logic's live code, which reaches the keep pins only at the end.
  always @(code_coarse or code_fine or pull or reset or sensors_changed) begin
    if (loaded) begin
      t1 = cs1 + cz1 + cdac1 + cp1;
      t2 = cs2 + cz2 + cdac2 + cp2;
      if (pull === 1'b1 && reset === 1'b0) begin
        q1 = fine_q1[code_fine] + coarse_q1[code_coarse];
        q2 = fine_q2[code_fine] + coarse_q2[code_coarse];
        v1 = vref * (cz1 + q1) / t1;
        v2 = vref * (cz2 + q2) / t2;
      end else begin
        v1 = 0.0;
        v2 = 0.0;
      end
    end
  end

  // The plates drop first and the switches close after the settling delay. Closing them with the
  // plates still pulled would drive each pad below ground when pull falls.
  always @(posedge reset) begin
    if (pull === 1'b1) begin
      $display("model: reset closed with the plates pulled at %0.3f ns", $realtime);
      faults++;
    end
  end

  // DELAY CHAINS
  // A glitch-free run reaches the chains through a short inertial delay, because the logic's
  // combinational outputs can pulse for zero time between its state changes. Run low holds both
  // outputs low. Each chain drops an edge that the next edge overtakes.
  logic    run_on;
  logic    step_late = 1'b0, req_late = 1'b0;
  int      step_edges = 0, req_edges = 0;
  realtime run_fell = 0;

  assign #(RUN_FILTER_NS) run_on = run;
  assign tick    = step_late && run_on;
  assign sampled = req_late && run_on;

  always @(negedge run) run_fell = $realtime;

  // An edge counts as a fault only if run had already fallen before it, so that an edge that
  // drops run in the same step as it drops step or req passes.
  task automatic check_run(input string chain, input realtime edge_time);
    #0.001;
    if (run === 1'b0 && run_fell < edge_time) begin
      $display("model: %s changed at %0.3f ns while run was low", chain, edge_time);
      faults++;
    end
  endtask

  task automatic pass_step(input int edge_number, input logic level);
    #(short_ns);
    if (edge_number == step_edges) step_late = level;
  endtask

  task automatic pass_req(input int edge_number, input logic level);
    #(level ? settle_ns : SETTLE_FALL_NS);
    if (edge_number == req_edges) req_late = level;
  endtask

  always @(step) begin
    step_edges++;
    fork
      check_run("step", $realtime);
      pass_step(step_edges, step);
    join_none
  end

  always @(req) begin
    req_edges++;
    fork
      check_run("req", $realtime);
      pass_req(req_edges, req);
    join_none
  end

  // COMPARATOR
  // The pads are sampled on the clock's rising edge, and the decision appears decide_ns later
  // unless the clock has fallen meanwhile.
  int strobes = 0;

  task automatic resolve(input int strobe_number, input real difference);
    #(decide_ns);
    if (strobe_number == strobes && strobe === 1'b1) begin
      outp = difference > offset;
      outn = !(difference > offset);
      decisions++;
    end
  endtask

  task automatic reset_outputs(input int strobe_number);
    #(COMPARATOR_RESET_NS);
    if (strobe_number == strobes && strobe !== 1'b1) begin
      outp = 1'b0;
      outn = 1'b0;
    end
  endtask

  always @(posedge strobe) begin
    strobes++;
    fork
      resolve(strobes, v1 - v2);
    join_none
  end

  always @(negedge strobe) begin
    fork
      reset_outputs(strobes);
    join_none
  end

endmodule
