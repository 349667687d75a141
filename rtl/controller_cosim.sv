`timescale 1ns/1ps

// d_cosim top: one input and one output vector, most significant bit first
module controller_cosim (
    input  logic [10:0] pins_in,
    output logic [12:0] pins_out
);

  // The shim sets its inputs before any process waits, so a St that is
  // already high at time zero gives no reset edge. A bench that starts
  // pre-charged (St and bias-good high at once) stands for a receiver that
  // left reset long ago, so the controller starts out of reset in its reset
  // state with the switches running. Any other start gets a power-on pulse.
  logic power_on = 1'b1;

  initial begin
    #0.1;
    if (pins_in[9] && pins_in[8]) begin
      core.ready_meta = 1'b1;
      core.ready      = 1'b1;
      core.run        = 1'b1;
      core.state      = 2'd1;
      core.cfg_low    = 2'd0;
      core.cfg_high   = 2'd3;
      core.boost      = 1'b0;
      core.en_top     = 1'b0;
      core.dither     = 1'b0;
      core.det_rst    = 1'b1;
      core.rotation_2x  = 1'b0;
      core.rotation_3x  = 2'd0;
      core.window_count = 4'd0;
      core.entered    = 1'b0;
      core.dithered   = 1'b0;
    end else begin
      power_on = 1'b0;
      #1 power_on = 1'b1;
    end
  end

  controller core (
      .clk      (pins_in[10]),
      .st       (pins_in[9] & power_on),
      .bgood    (pins_in[8]),
      .cmp1     (pins_in[7]),
      .win_hi   (pins_in[6]),
      .win_lo   (pins_in[5]),
      .pup      (pins_in[4]),
      .pdown    (pins_in[3]),
      .tm_en    (pins_in[2]),
      .tm_mode  (pins_in[1:0]),
      .cfg_low  (pins_out[12:11]),
      .cfg_high (pins_out[10:9]),
      .boost    (pins_out[8]),
      .run      (pins_out[7]),
      .en_top   (pins_out[6]),
      .dither   (pins_out[5]),
      .det_rst  (pins_out[4]),
      .state    (pins_out[3:2]),
      .pup_o    (pins_out[1]),
      .pdown_o  (pins_out[0])
  );

endmodule
