// The gated logic behind its input and output vectors, for co-simulation through d_cosim.
`timescale 1ns/1ps

// The co-simulation bridge passes at most 32 bits a port, so the inputs come in two vectors, in order.
module suctrak_cosim (
  input  wire [14:0] in_bits,     // power rst_n ready scan outp outn tick sampled ack threshold[5:0]
  input  wire [19:0] kept_bits,   // kept_coarse[3:0] kept_fine[5:0] kept_remaining[5:0] kept_sign kept_pending kept_outcome[1:0]
  output wire [28:0] out_bits     // reset_n pull_n run_n req_n step_n strobe_n save_n busy coarse[3:0] fine[5:0] remaining[5:0] sign_up pending outcome[1:0] wake_set
);

  gated_logic u_gated (
    .power(in_bits[14]), .rst_n(in_bits[13]), .ready(in_bits[12]), .scan(in_bits[11]), .outp(in_bits[10]),
    .outn(in_bits[9]), .tick(in_bits[8]), .sampled(in_bits[7]), .ack(in_bits[6]), .threshold(in_bits[5:0]),
    .kept_coarse(kept_bits[19:16]), .kept_fine(kept_bits[15:10]), .kept_remaining(kept_bits[9:4]),
    .kept_sign(kept_bits[3]), .kept_pending(kept_bits[2]), .kept_outcome(kept_bits[1:0]),
    .reset_n(out_bits[28]), .pull_n(out_bits[27]), .run_n(out_bits[26]), .req_n(out_bits[25]),
    .step_n(out_bits[24]), .strobe_n(out_bits[23]), .save_n(out_bits[22]), .busy(out_bits[21]),
    .coarse(out_bits[20:17]), .fine(out_bits[16:11]), .remaining(out_bits[10:5]), .sign_up(out_bits[4]),
    .pending(out_bits[3]), .outcome(out_bits[2:1]), .wake_set(out_bits[0])
  );

endmodule
