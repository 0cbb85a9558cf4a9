// Suctrak logic on the gated rail: sequencer, coarse-fine counter and touch wake-up.
`timescale 1ns/1ps

module suctrak_logic (
  input  logic       rst_n,
  input  logic       ready,          // the gated rail is up
  input  logic       scan,
  input  logic       outp,
  input  logic       outn,
  input  logic       tick,
  input  logic       sampled,
  input  logic       ack,
  input  logic [5:0] threshold,
  input  logic [3:0] kept_coarse,    // from keep
  input  logic [5:0] kept_fine,
  input  logic [5:0] kept_remaining,
  input  logic       kept_sign,
  input  logic       kept_pending,
  input  logic [1:0] kept_outcome,
  output logic       reset_n,        // each _n output passes an isolation gate to its block
  output logic       pull_n,
  output logic       run_n,
  output logic       req_n,
  output logic       step_n,
  output logic       strobe_n,
  output logic       save_n,
  output logic       busy,           // active high, so that the rail starts off
  output logic [3:0] coarse,         // to the plate drivers and to keep
  output logic [5:0] fine,
  output logic [5:0] remaining,      // to keep
  output logic       sign_up,
  output logic       pending,
  output logic [1:0] outcome,
  output logic       wake_set
);

  logic reset, pull, run, req, step, strobe, save;
  logic load, clear, saturated, move, up, first, repeated, finish, counting;

  // ready is the only asynchronous reset. It rises once the rail is up, and no tick comes before it.
  tracker u_tracker (
    .ready, .rst_n, .scan, .outp, .outn, .tick, .sampled, .saturated, .kept_outcome,
    .step, .req, .strobe, .run, .reset, .pull, .save, .busy, .load, .clear, .move, .up, .first, .repeated,
    .finish, .counting, .outcome
  );

  counter u_counter (
    .clk(tick), .rst_n(ready), .clear, .step(move), .up, .load, .kept_coarse, .kept_fine, .coarse, .fine,
    .saturated
  );

  wake u_wake (
    .clk(tick), .rst_n(ready), .ack, .threshold, .clear, .load, .kept_remaining, .kept_sign, .kept_pending,
    .counting, .first, .up, .repeated, .finish, .remaining, .sign_up, .pending, .wake_set
  );

  assign {reset_n, pull_n, run_n, req_n, step_n, strobe_n, save_n} = ~{reset, pull, run, req, step, strobe, save};

endmodule
