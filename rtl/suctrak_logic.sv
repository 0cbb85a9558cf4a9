// Suctrak logic: sequencer, coarse-fine counter and touch wake-up.
`timescale 1ns/1ps

module suctrak_logic (
  input  logic       rst_n,
  input  logic       scan,
  input  logic       outp,
  input  logic       outn,
  input  logic       tick,
  input  logic       sampled,
  input  logic       ack,
  input  logic [5:0] threshold,
  output logic       reset_n,    // each _n output passes a kit inverter to its analog block
  output logic       pull_n,
  output logic       run_n,
  output logic       req_n,
  output logic       step_n,
  output logic       strobe_n,
  output logic [3:0] coarse,
  output logic [5:0] fine,
  output logic       done,
  output logic       overrun,
  output logic       wake
);

  logic reset, pull, run, req, step, strobe;
  logic saturated, move, up, first, repeated, finish, counting;

  tracker u_tracker (
    .rst_n, .scan, .outp, .outn, .tick, .sampled, .saturated,
    .step, .req, .strobe, .run, .reset, .pull, .move, .up, .first, .repeated, .finish, .counting, .done, .overrun
  );

  counter u_counter (
    .clk(tick), .rst_n, .step(move), .up, .coarse, .fine, .saturated
  );

  wake u_wake (
    .clk(tick), .rst_n, .ack, .threshold, .counting, .first, .up, .repeated, .finish, .wake
  );

  assign {reset_n, pull_n, run_n, req_n, step_n, strobe_n} = ~{reset, pull, run, req, step, strobe};

endmodule
