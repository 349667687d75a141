`timescale 1ns/1ps

// Mode and state controller of the regulating rectifier. Every decision is
// taken on the falling edge of the coil clock, half a cycle before the rising
// edge where the VDDA gate logic loads cfg_low, cfg_high and boost. Each state
// pairs two adjacent modes (State 0: 1X and boosted 1X, State 1: 1X and 2X,
// State 2: 2X and 3X) and cmp1 picks the upper mode of the pair while VREC is
// below target. State steps up at the end of a 16-cycle detector window and
// steps down at once when VREC overshoots the window.

module controller (
    input  logic       clk,
    input  logic       st,
    input  logic       bgood,
    input  logic       cmp1,
    input  logic       win_hi,
    input  logic       win_lo,
    input  logic       pup,
    input  logic       pdown,
    input  logic       tm_en,
    input  logic [1:0] tm_mode,
    output logic [1:0] cfg_low,
    output logic [1:0] cfg_high,
    output logic       boost,
    output logic       run,
    output logic       en_top,
    output logic       dither,
    output logic       det_rst,
    output logic [1:0] state,
    output logic       pup_o,
    output logic       pdown_o
);

  // rail codes
  localparam logic [1:0] GND  = 2'd0;
  localparam logic [1:0] N1   = 2'd1;
  localparam logic [1:0] N2   = 2'd2;
  localparam logic [1:0] VREC = 2'd3;

  // mode codes, as tm_mode
  localparam logic [1:0] MODE_1X       = 2'b00;
  localparam logic [1:0] MODE_1X_BOOST = 2'b10;
  localparam logic [1:0] MODE_2X       = 2'b01;
  localparam logic [1:0] MODE_3X       = 2'b11;

  // states
  localparam logic [1:0] STATE_LOW  = 2'd0;
  localparam logic [1:0] STATE_MID  = 2'd1;
  localparam logic [1:0] STATE_HIGH = 2'd2;

  logic       supply_ok;
  logic       ready_meta, ready;
  logic       rotation_2x;
  logic [1:0] rotation_3x;
  logic [3:0] window_count;
  logic       window_end;
  logic       entered;
  logic       dithered;
  logic [1:0] state_next;
  logic [1:0] mode;
  logic [1:0] low_next, high_next;

  // reset synchroniser
  // st and bgood together form the asynchronous active-low reset. A fall of
  // either clears the controller at once, and the release passes two flops,
  // so every other flop leaves reset synchronously. Every flop runs on the
  // falling edge and the kit has rising-edge flops only, so synthesis places
  // one inverter at the clock root.
  assign supply_ok = st & bgood;

  always_ff @(negedge clk or negedge supply_ok) begin
    if (!supply_ok) begin
      ready_meta <= 1'b0;
      ready      <= 1'b0;
    end else begin
      ready_meta <= 1'b1;
      ready      <= ready_meta;
    end
  end

  assign window_end = (window_count == 4'd15);

  // state steps
  // Before VREC has first entered the window a step down needs only win_hi,
  // which bounds the overshoot of a start-up. Afterwards it also needs a
  // window in which the upper mode never ran. The step is applied to the
  // decision taken on the same edge, so a step down leaves the upper mode at once.
  always_comb begin
    state_next = state;
    if (!tm_en) begin
      if (win_hi && state != STATE_LOW && (!entered || !dithered))
        state_next = state - 2'd1;
      else if (window_end && pup && win_lo && state != STATE_HIGH)
        state_next = state + 2'd1;
    end
  end

  // mode choice
  always_comb begin
    if (tm_en)
      mode = tm_mode;
    else
      case (state_next)
        STATE_LOW: mode = cmp1 ? MODE_1X_BOOST : MODE_1X;
        STATE_MID: mode = cmp1 ? MODE_2X : MODE_1X;
        default:   mode = cmp1 ? MODE_3X : MODE_2X;
      endcase
  end

  // rotation tables
  always_comb begin
    case (mode)
      MODE_2X: begin
        low_next  = rotation_2x ? N1 : GND;
        high_next = rotation_2x ? VREC : N1;
      end
      MODE_3X: begin
        case (rotation_3x)
          2'd0:    begin low_next = GND; high_next = N1;   end
          2'd1:    begin low_next = N1;  high_next = N2;   end
          default: begin low_next = N2;  high_next = VREC; end
        endcase
      end
      default: begin
        low_next  = GND;
        high_next = VREC;
      end
    endcase
  end

  // decision registers
  // The duty-ratio detector is held in reset along with the controller.
  // cmp1, win_hi, win_lo and pup are sampled without synchronisers, because
  // one more flop would add a cycle of loop delay, so they must be settled
  // at the falling edge.
  always_ff @(negedge clk or negedge ready) begin
    if (!ready) begin
      run          <= 1'b0;
      state        <= STATE_MID;
      cfg_low      <= GND;
      cfg_high     <= VREC;
      boost        <= 1'b0;
      en_top       <= 1'b0;
      dither       <= 1'b0;
      det_rst      <= 1'b1;
      rotation_2x  <= 1'b0;
      rotation_3x  <= 2'd0;
      window_count <= 4'd0;
      entered      <= 1'b0;
      dithered     <= 1'b0;
    end else begin
      run      <= 1'b1;
      state    <= state_next;
      cfg_low  <= low_next;
      cfg_high <= high_next;
      // the boost goes only into an upper mode, never into the braking one
      boost    <= (mode == MODE_3X) || (mode == MODE_1X_BOOST);
      en_top   <= (mode == MODE_3X) || (!tm_en && state_next == STATE_HIGH);
      dither   <= cmp1;

      if (mode == MODE_2X)
        rotation_2x <= ~rotation_2x;
      if (mode == MODE_3X)
        rotation_3x <= (rotation_3x == 2'd2) ? 2'd0 : rotation_3x + 2'd1;

      // detector window
      // The cycle decided on the window's last edge runs while det_rst is
      // high, and it is counted in the new window to avoid a false step down.
      window_count <= window_count + 4'd1;
      det_rst      <= window_end;
      dithered     <= (window_end ? 1'b0 : dithered) | cmp1;

      if (!win_hi && !win_lo)
        entered <= 1'b1;
    end
  end

  // observation pins
  assign pup_o   = pup;
  assign pdown_o = pdown;

endmodule
