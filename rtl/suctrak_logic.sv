// Tracker and counter behind one input and one output vector, for co-simulation.
`timescale 1ns/1ps

module suctrak_logic (
  input  wire [5:0]  in_bits,   // rst_n scan outp outn tick sampled
  output wire [27:0] out_bits   // inverted reset pull run req step strobe coarse fine, then coarse fine done overrun
);

  logic       rst_n, scan, outp, outn, tick, sampled;
  logic       reset, pull, run, req, step, strobe, up, down, done, overrun;
  logic       at_top, at_bottom;
  logic [3:0] coarse;
  logic [5:0] fine;

  assign {rst_n, scan, outp, outn, tick, sampled} = in_bits;
  // The bits that go to the analog blocks leave inverted, because each passes a kit inverter.
  assign out_bits = {~{reset, pull, run, req, step, strobe, coarse, fine}, coarse, fine, done, overrun};

  tracker u_tracker (
    .rst_n, .scan, .outp, .outn, .tick, .sampled, .at_top, .at_bottom,
    .step, .req, .strobe, .run, .reset, .pull, .up, .down, .done, .overrun
  );

  counter u_counter (
    .clk(tick), .rst_n, .up, .down, .coarse, .fine, .at_top, .at_bottom
  );

endmodule
