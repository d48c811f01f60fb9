// Velsel real-number model

`include "velsel_model_params.svh"

module velsel_model
  import velsel_model_params::*;
#(
    parameter real OPEN_DELAY_NS       = OPEN_NS,
    parameter real CLOSE_DELAY_NS      = CLOSE_NS,
    parameter real ENABLE_OFF_DELAY_NS = ENABLE_OFF_NS,
    parameter real ENABLE_ON_DELAY_NS  = ENABLE_ON_NS,
    parameter real SOURCE_RESISTANCE   = SOURCE_OHM,
    parameter real LOAD_RESISTANCE     = LOAD_OHM
) (
    input  real  in0,
    input  real  in1,
    input  real  in2,
    input  real  in3,
    input  real  in4,
    input  real  in5,
    input  real  in6,
    input  real  in7,
    input  logic a0,
    input  logic a1,
    input  logic a2,
    input  logic en,
    output real  out,
    output logic active
);

  timeunit 1ns;
  timeprecision 1ps;

  wire [7:0] request;
  wire [7:0] request_late;
  wire       enable_late;
  wire [7:0] closed;

  // Refuse delays that would let the new channel close before the old one opens
  initial begin
    if (CLOSE_DELAY_NS <= OPEN_DELAY_NS)
      $fatal(1, "velsel_model: closing delay %0.3f ns is not longer than the opening delay %0.3f ns",
             CLOSE_DELAY_NS, OPEN_DELAY_NS);
    if (ENABLE_ON_DELAY_NS <= ENABLE_OFF_DELAY_NS)
      $fatal(1, "velsel_model: tON(EN) %0.3f ns is not longer than tOFF(EN) %0.3f ns",
             ENABLE_ON_DELAY_NS, ENABLE_OFF_DELAY_NS);
  end

  // Decode the address; an unknown bit requests no channel
  for (genvar channel = 0; channel < 8; channel++) begin : decode
    assign request[channel] = ({a2, a1, a0} === channel);
  end

  // Delay the closing and opening edges
  // The delays are inertial, so a request or an enable pulse shorter than its closing delay never
  // closes a channel, as in the delay cells.
  for (genvar channel = 0; channel < 8; channel++) begin : delay
    assign #(CLOSE_DELAY_NS, OPEN_DELAY_NS) request_late[channel] = request[channel];
  end
  assign #(ENABLE_ON_DELAY_NS, ENABLE_OFF_DELAY_NS) enable_late = (en === 1'b1);

  // Close a channel once both its request and the enable have passed their delays
  // A delayed net is x until its first edge has passed, and that is read as open, because the enable
  // shifter holds every channel open from when vdd33 is up until vdd12 first comes up (the model has
  // no supplies).
  for (genvar channel = 0; channel < 8; channel++) begin : gate
    assign closed[channel] = (request_late[channel] === 1'b1) && (enable_late === 1'b1);
  end

  // Flag the activity unknown while en, or the address of an enabled mux, is unknown
  assign active = ($isunknown(en) || (en !== 1'b0 && $isunknown({a2, a1, a0}))) ? 1'bx : |closed;

  // Pick the source of the closed channel
  function automatic real source_of(int channel);
    case (channel)
      0: return in0;
      1: return in1;
      2: return in2;
      3: return in3;
      4: return in4;
      5: return in5;
      6: return in6;
      default: return in7;
    endcase
  endfunction

  // Divide the source over its resistance, Ron and the load, with Ron taken at the switch's midpoint
  function automatic real divided(real source);
    real level;
    real ron;
    level = source * LOAD_RESISTANCE / (SOURCE_RESISTANCE + LOAD_RESISTANCE);
    ron = ron_ohm(level);
    repeat (4) begin
      level = source * LOAD_RESISTANCE / (SOURCE_RESISTANCE + ron + LOAD_RESISTANCE);
      ron = ron_ohm(level + level / LOAD_RESISTANCE * ron / 2.0);
    end
    return source * LOAD_RESISTANCE / (SOURCE_RESISTANCE + ron + LOAD_RESISTANCE);
  endfunction

  // Drive out from the closed channel, or 0 V (the load's return) when every channel is open
  // The list is spelt out, because @* does not see the inputs that source_of reads.
  always @(closed, in0, in1, in2, in3, in4, in5, in6, in7) begin
    out = 0.0;
    for (int channel = 0; channel < 8; channel++)
      if (closed[channel])
        out = divided(source_of(channel));
  end

endmodule
