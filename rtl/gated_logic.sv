// The logic as its neighbours see it on the gated rail, for simulation: state lost at every power-down.
`timescale 1ns/1ps

module gated_logic (
  input  logic       power,          // the header is on
  input  logic       rst_n,
  input  logic       ready,
  input  logic       scan,
  input  logic       outp,
  input  logic       outn,
  input  logic       tick,
  input  logic       sampled,
  input  logic       ack,
  input  logic [5:0] threshold,
  input  logic [3:0] kept_coarse,
  input  logic [5:0] kept_fine,
  input  logic [5:0] kept_remaining,
  input  logic       kept_sign,
  input  logic       kept_pending,
  input  logic [1:0] kept_outcome,
  output logic       reset_n,
  output logic       pull_n,
  output logic       run_n,
  output logic       req_n,
  output logic       step_n,
  output logic       strobe_n,
  output logic       save_n,
  output logic       busy,
  output logic [3:0] coarse,
  output logic [5:0] fine,
  output logic [5:0] remaining,
  output logic       sign_up,
  output logic       pending,
  output logic [1:0] outcome,
  output logic       wake_set
);

  logic [28:0]        driven;
  logic               off = 1'b1;
  logic               rail_ready;

  // A register of an unpowered cell holds no level, so ready reaches the logic as unknown while the
  // rail is off, and its fall to low at the next power-up resets every register, as the
  // level-sensitive reset of a powered flip-flop does.
  assign rail_ready = (off && power !== 1'b1) ? 1'bx : ready;

  suctrak_logic u_logic (
    .rst_n, .ready(rail_ready), .scan, .outp, .outn, .tick, .sampled, .ack, .threshold, .kept_coarse, .kept_fine,
    .kept_remaining, .kept_sign, .kept_pending, .kept_outcome,
    .reset_n(driven[28]), .pull_n(driven[27]), .run_n(driven[26]), .req_n(driven[25]), .step_n(driven[24]),
    .strobe_n(driven[23]), .save_n(driven[22]), .busy(driven[21]), .coarse(driven[20:17]),
    .fine(driven[16:11]), .remaining(driven[10:5]), .sign_up(driven[4]), .pending(driven[3]),
    .outcome(driven[2:1]), .wake_set(driven[0])
  );

  // OUTPUTS
  // An unpowered cell drives no level. The outputs that reach an always-on gate directly are
  // unknown, which the bridges after them turn into the middle level, from the loss of state until
  // the header turns on again, so that a missing isolation draws current. The new values for keep
  // leave through the logic's own output cells on the rail, and their inputs, nets of a dead rail,
  // go low as the rail's charge leaves them. From the next power-up ready holds the logic in reset,
  // so it drives its rest values, which the isolation passes unchanged when ready rises. A scan too
  // short to raise ready loses nothing, but its outputs are unknown again.
  assign {reset_n, pull_n, run_n, req_n, step_n, strobe_n, save_n, busy, coarse, fine} =
    off ? {18{1'bx}} : driven[28:11];
  assign {remaining, sign_up, pending, outcome, wake_set} = off ? 11'b0 : driven[10:0];

  always @(posedge power) off = 1'b0;
  always @(negedge power) if (ready !== 1'b1) off = 1'b1;

  // STATE LOSS
  // Every register takes the complement of its value when the rail goes, so nothing can lean on a
  // value kept through a power-down. The loss is taken as ready falls, at most 2 ns after the header
  // turns off: the rail holds the state far longer than that, and the isolation has closed by then.
  // The registers are named one by one, so a register added to the logic must be added here. A
  // gate-level netlist has no such names, and its registers lose their value only to the reset that
  // ready brings.
  always @(negedge ready) if (power !== 1'b1) begin
    off = 1'b1;
`ifndef GATE_LEVEL
    for (int k = 0; k < 3; k++) u_logic.u_tracker.state[k] = ~u_logic.u_tracker.state[k];
    for (int k = 0; k < 2; k++) u_logic.u_tracker.changes[k] = ~u_logic.u_tracker.changes[k];
    u_logic.u_tracker.outcome   = ~u_logic.u_tracker.outcome;
    u_logic.u_tracker.last_up   = ~u_logic.u_tracker.last_up;
    u_logic.u_tracker.scan_seen = ~u_logic.u_tracker.scan_seen;
    u_logic.u_tracker.restored  = ~u_logic.u_tracker.restored;
    u_logic.u_counter.coarse    = ~u_logic.u_counter.coarse;
    u_logic.u_counter.fine      = ~u_logic.u_counter.fine;
    u_logic.u_wake.remaining    = ~u_logic.u_wake.remaining;
    u_logic.u_wake.sign_up      = ~u_logic.u_wake.sign_up;
    u_logic.u_wake.pending      = ~u_logic.u_wake.pending;
    u_logic.u_wake.moved        = ~u_logic.u_wake.moved;
    u_logic.u_wake.wake_set     = ~u_logic.u_wake.wake_set;
    u_logic.u_wake.ack_seen     = ~u_logic.u_wake.ack_seen;
`endif
  end

endmodule
