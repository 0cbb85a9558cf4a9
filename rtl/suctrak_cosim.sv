// The logic behind one input and one output vector, for co-simulation through d_cosim.
`timescale 1ns/1ps

module suctrak_cosim (
  input  wire [12:0] in_bits,   // rst_n scan outp outn tick sampled ack threshold[5:0]
  output wire [18:0] out_bits   // reset_n pull_n run_n req_n step_n strobe_n coarse[3:0] fine[5:0] done overrun wake
);

  suctrak_logic u_logic (
    .rst_n(in_bits[12]), .scan(in_bits[11]), .outp(in_bits[10]), .outn(in_bits[9]), .tick(in_bits[8]),
    .sampled(in_bits[7]), .ack(in_bits[6]), .threshold(in_bits[5:0]),
    .reset_n(out_bits[18]), .pull_n(out_bits[17]), .run_n(out_bits[16]), .req_n(out_bits[15]),
    .step_n(out_bits[14]), .strobe_n(out_bits[13]), .coarse(out_bits[12:9]), .fine(out_bits[8:3]),
    .done(out_bits[2]), .overrun(out_bits[1]), .wake(out_bits[0])
  );

endmodule
