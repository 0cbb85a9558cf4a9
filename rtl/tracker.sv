// Self-timed conversion sequencer, paced by the settling and short delay chains.
`timescale 1ns/1ps

module tracker (
  input  logic rst_n,
  input  logic scan,
  input  logic outp,       // pad 1 above pad 2
  input  logic outn,       // pad 2 above pad 1
  input  logic tick,       // delay_short output
  input  logic sampled,    // delay_settle output
  input  logic at_top,
  input  logic at_bottom,
  output logic step,       // delay_short input
  output logic req,        // delay_settle input
  output logic strobe,     // comparator clock
  output logic run,        // delay chain bias
  output logic reset,      // pad reset switches closed
  output logic pull,       // bottom plates driven
  output logic up,
  output logic down,
  output logic done,
  output logic overrun
);

  typedef enum logic [2:0] {
    IDLE    = 3'd0,  // pads grounded, nothing biased
    OPEN    = 3'd1,  // reset switches open, plates still low
    SETTLE  = 3'd2,  // plates pulled, waiting for a decision
    RELEASE = 3'd3,  // code stepped, comparator resetting
    DRAIN   = 3'd4,  // plates dropped, comparator resetting
    WAIT    = 3'd5   // pads returning to ground
  } state_t;

  state_t     state;
  logic       scan_toggle;
  logic       scan_seen;
  logic       new_scan;
  logic       valid;
  logic       aborted;
  logic       have_last;
  logic       last_up;
  logic [1:0] changes;
  logic       want_up;
  logic       saturated;
  logic       reversal;
  logic       event_pending;
  logic       abort;

  // SCAN EDGE
  // The edge is kept as a toggle, so a conversion that is still running can ignore it.
  always_ff @(posedge scan or negedge rst_n) begin
    if (!rst_n) scan_toggle <= 1'b0;
    else        scan_toggle <= ~scan_toggle;
  end

  assign new_scan  = scan_toggle ^ scan_seen;
  assign valid     = outp ^ outn;
  assign want_up   = outn;
  assign saturated = want_up ? at_top : at_bottom;
  assign reversal  = have_last && (want_up != last_up);
  assign abort     = !scan && (state == OPEN || state == SETTLE || state == RELEASE);

  // HANDSHAKE
  // Each state names the event that moves it on; the short chain turns that event into a tick.
  always_comb begin
    case (state)
      IDLE:    event_pending = new_scan;
      OPEN:    event_pending = 1'b1;
      SETTLE:  event_pending = valid || !scan;
      RELEASE: event_pending = !valid || !scan;
      DRAIN:   event_pending = !valid;
      WAIT:    event_pending = sampled;
      default: event_pending = 1'b1;
    endcase
  end

  assign step = event_pending && !tick;

  // DECISION TO COUNTER
  assign up   = (state == SETTLE) && scan && valid && want_up && !saturated;
  assign down = (state == SETTLE) && scan && valid && !want_up && !saturated;

  // OUTPUTS
  assign reset = (state == IDLE);
  assign pull  = (state == SETTLE) || (state == RELEASE);
  assign req   = (state == SETTLE) || (state == WAIT);
  assign run   = (state != IDLE) || new_scan;

  // COMPARATOR CLOCK
  // The settled request clocks the comparator only while the plates are pulled. In WAIT the same
  // delay times the pads' return to ground, and a decision there would cost energy for nothing.
  // The gate is here and not beside the comparator, so that the clock edge leaves the logic as an
  // event that the analog solver steps to (design notes, Transient runs).
  assign strobe = sampled && pull;

  // SEQUENCE
  always_ff @(posedge tick or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      scan_seen <= 1'b0;
      aborted   <= 1'b0;
      have_last <= 1'b0;
      last_up   <= 1'b0;
      changes   <= 2'd0;
      done      <= 1'b0;
      overrun   <= 1'b0;
    end else if (abort) begin
      aborted <= 1'b1;
      state   <= DRAIN;
    end else begin
      case (state)
        IDLE: begin
          scan_seen <= scan_toggle;
          aborted   <= 1'b0;
          done      <= 1'b0;
          overrun   <= 1'b0;
          state     <= OPEN;
        end
        OPEN: begin
          have_last <= 1'b0;
          changes   <= 2'd0;
          state     <= SETTLE;
        end
        SETTLE: begin
          if (saturated) begin
            state <= DRAIN;
          end else begin
            have_last <= 1'b1;
            last_up   <= want_up;
            if (reversal) changes <= changes + 2'd1;
            if (reversal && changes == 2'd2) state <= DRAIN;
            else                             state <= RELEASE;
          end
        end
        RELEASE: state <= SETTLE;
        DRAIN: state <= WAIT;
        WAIT: begin
          scan_seen <= scan_toggle;
          done      <= !aborted;
          overrun   <= aborted;
          state     <= IDLE;
        end
        default: state <= IDLE;
      endcase
    end
  end

endmodule
