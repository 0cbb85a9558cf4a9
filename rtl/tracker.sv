// Self-timed conversion sequencer, paced by the settling and short delay chains.
`timescale 1ns/1ps

module tracker (
  input  logic       ready,         // the gated rail is up: the only asynchronous reset
  input  logic       rst_n,
  input  logic       scan,
  input  logic       outp,          // pad 1 above pad 2
  input  logic       outn,          // pad 2 above pad 1
  input  logic       tick,          // delay_short output
  input  logic       sampled,       // delay_settle output
  input  logic       saturated,     // the counter cannot move the way the decision asks
  input  logic [1:0] kept_outcome,  // from keep
  output logic       step,          // delay_short input
  output logic       req,           // delay_settle input
  output logic       strobe,        // comparator clock
  output logic       run,           // delay chain bias
  output logic       reset,         // pad reset switches closed
  output logic       pull,          // bottom plates driven
  output logic       save,          // keep takes the new values
  output logic       busy,          // the logic must stay powered
  output logic       load,          // registers take the kept values on this tick
  output logic       clear,         // registers take their reset values on this tick
  output logic       move,          // a decision steps the counter on this tick
  output logic       up,            // its direction
  output logic       first,         // first decision of the conversion
  output logic       repeated,      // step in the first run beyond its first
  output logic       finish,        // the tick that ends the conversion's wake sum
  output logic       counting,      // a conversion has ended since reset
  output logic [1:0] outcome
);

  // Power-up resets the sequencer into ARMED with the pads grounded, and its first tick reloads the
  // kept values. rst_n is taken at a tick like scan, and from a conversion it leads through DRAIN,
  // so the plates drop at once but the pad switches close only after the settling delay, as at the
  // end of every conversion. The codes are chosen so that reset, pull and req change at most once on
  // every transition, whatever order the state bits switch in, because each drives an analog block
  // and a runt pulse on reset would ground the pads under pulled plates. ARMED and ENDED are the only
  // codes 01x.
  typedef enum logic [2:0] {
    DRAIN   = 3'b100,  // plates dropped, comparator resetting
    WAIT    = 3'b110,  // pads returning to ground, keep written
    ARMED   = 3'b010,  // pads grounded, waiting for scan to rise
    ENDED   = 3'b011,  // pads grounded, waiting for scan to fall
    RELEASE = 3'b101,  // code stepped, comparator resetting
    OPEN    = 3'b000,  // reset switches open, plates still low
    SETTLE  = 3'b001   // plates pulled, waiting for a decision
  } state_t;

  typedef enum logic [1:0] {
    FRESH    = 2'b00,  // no conversion since reset
    STARTED  = 2'b01,  // the first conversion since reset is running
    FINISHED = 2'b10,
    ABORTED  = 2'b11
  } outcome_t;

  typedef enum logic [1:0] {
    NONE = 2'd0,  // no decision yet
    RUN  = 2'd1,  // no sign change yet
    ONE  = 2'd2,
    TWO  = 2'd3
  } changes_t;

  (* fsm_encoding = "none" *) state_t state;
  changes_t changes;
  logic     last_up;
  logic     scan_seen;   // the only register that samples scan
  logic     reset_seen;  // the only register that samples rst_n
  logic     restored;    // the kept values have been loaded since power-up
  logic     cleared;     // the reset values have been taken
  logic     valid;
  logic     decide;
  logic     reversal;
  logic     event_pending;

  assign valid    = outp ^ outn;
  assign up       = outn;
  assign decide   = (state == SETTLE) && valid && scan_seen && !clear;
  assign clear    = !reset_seen;
  assign cleared  = (outcome == FRESH);
  assign reversal = (changes != NONE) && (up != last_up);

  // HANDSHAKE
  // Each state names the event that moves it on, and the short chain turns that event into a tick.
  // scan and rst_n have no timing relation to tick, so they only ever ask for a tick, and the state
  // moves on the copies that the tick took. An edge at a tick then delays the state by one tick
  // instead of splitting it. While rst_n holds, a conversion is never started, so the chain rests.
  logic start_pending;

  assign start_pending = !clear && (scan || scan_seen);

  always_comb begin
    case (state)
      DRAIN:   event_pending = !valid;
      WAIT:    event_pending = sampled;
      ENDED:   event_pending = !scan || !scan_seen;
      ARMED:   event_pending = !restored || start_pending;
      SETTLE:  event_pending = valid || !scan || !scan_seen;
      RELEASE: event_pending = !valid || !scan || !scan_seen;
      default: event_pending = 1'b1;
    endcase
    if ((rst_n != reset_seen) || (clear && !cleared)) event_pending = 1'b1;
  end

  assign step = event_pending && !tick;

  // OUTPUTS
  assign reset    = (state == ARMED) || (state == ENDED);
  assign pull     = (state == SETTLE) || (state == RELEASE);
  assign req      = (state == SETTLE) || (state == WAIT);
  assign run      = !reset || event_pending;
  assign busy     = !reset;
  assign save     = (state == WAIT);
  assign load     = !restored && !clear;
  assign counting = outcome[1];
  assign move     = decide && !saturated;
  assign first    = decide && (changes == NONE);
  assign repeated = move && (changes == RUN) && (up == last_up);
  assign finish   = (state == DRAIN) && !clear;

  // COMPARATOR CLOCK
  // The settled request clocks the comparator only while the plates are pulled. In WAIT the same
  // delay times the pads' return to ground, and a decision there would cost energy for nothing.
  assign strobe = sampled && pull;

  // SEQUENCE
  always_ff @(posedge tick or negedge ready) begin
    if (!ready) begin
      state      <= ARMED;
      changes    <= NONE;
      last_up    <= 1'b0;
      outcome    <= FRESH;
      scan_seen  <= 1'b0;
      reset_seen <= 1'b1;
      restored   <= 1'b0;
    end else begin
      scan_seen  <= scan;
      reset_seen <= rst_n;
      if (clear) begin
        outcome  <= FRESH;
        changes  <= NONE;
        restored <= 1'b1;
        case (state)
          OPEN, SETTLE, RELEASE: state <= DRAIN;
          DRAIN:                 state <= WAIT;
          WAIT:                  state <= ENDED;
          ENDED:                 if (!scan_seen) state <= ARMED;
          default:               state <= state;
        endcase
      end else begin
        if (load) begin
          outcome  <= kept_outcome;
          restored <= 1'b1;
        end
        case (state)
          DRAIN: state <= WAIT;
          WAIT:  state <= ENDED;
          ENDED: if (!scan_seen) state <= ARMED;
          ARMED: if (restored && scan_seen) begin
            if (outcome == FRESH) outcome <= STARTED;
            state <= OPEN;
          end
          OPEN: begin
            if (scan_seen) begin
              if (outcome == ABORTED) outcome <= FINISHED;
              state <= SETTLE;
            end else begin
              outcome <= ABORTED;
              state   <= DRAIN;
            end
          end
          SETTLE: begin
            if (!scan_seen) begin
              outcome <= ABORTED;
              changes <= NONE;
              state   <= DRAIN;
            end else if (valid) begin
              last_up <= up;
              if (changes == NONE) changes <= RUN;
              else if (reversal) changes <= changes_t'(changes + 2'd1);
              if (saturated || (reversal && changes == TWO)) begin
                outcome <= FINISHED;
                changes <= NONE;
                state   <= DRAIN;
              end else begin
                state <= RELEASE;
              end
            end
          end
          RELEASE: begin
            if (scan_seen) begin
              state <= SETTLE;
            end else begin
              outcome <= ABORTED;
              changes <= NONE;
              state   <= DRAIN;
            end
          end
          default: state <= DRAIN;
        endcase
      end
    end
  end

endmodule
