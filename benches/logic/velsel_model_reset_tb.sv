// Velsel model reset test

module velsel_model_reset_tb;

  timeunit 1ns;
  timeprecision 1ps;

  import velsel_model_params::*;

  localparam int MUXES = 8;
  localparam int FAST_STEPS = 8;
  localparam int SLOW_STEPS = 16;
  localparam int FAST_NS = 7;
  localparam int SLOW_NS = 60;
  localparam int SAMPLE_NS = FAST_STEPS * FAST_NS + SLOW_STEPS * SLOW_NS + 100;

  logic [MUXES*3-1:0] address;
  logic [MUXES-1:0] enable;
  real outs [MUXES];
  logic [MUXES-1:0] actives;
  real net;
  logic conflict;
  int samples = 0;
  int unknown = 0;
  int failures = 0;

  // Start one mux on each code, half of them enabled, and step them all on one resolver
  // The first steps are shorter than the closing delay, so they reach the model's delays while
  // they still hold their power-up state.
  for (genvar start = 0; start < MUXES; start++) begin : power_up
    real inputs [8];

    velsel_model mux (
        .in0(inputs[0]), .in1(inputs[1]), .in2(inputs[2]), .in3(inputs[3]),
        .in4(inputs[4]), .in5(inputs[5]), .in6(inputs[6]), .in7(inputs[7]),
        .a0(address[start*3]), .a1(address[start*3+1]), .a2(address[start*3+2]), .en(enable[start]),
        .out(outs[start]), .active(actives[start]));

    initial begin
      for (int channel = 0; channel < 8; channel++)
        inputs[channel] = 0.2 + 0.4 * channel + 0.01 * start;
      address[start*3 +: 3] = start;
      enable[start] = start % 2;
      for (int step = 1; step < FAST_STEPS + SLOW_STEPS; step++) begin
        #(step < FAST_STEPS ? FAST_NS : SLOW_NS);
        address[start*3 +: 3] = (start + 3 * step) % 8;
        enable[start] = (start + step) % 3 != 0;
      end
    end
  end

  velsel_resolver #(.N(MUXES)) resolver (.value(outs), .active(actives), .net(net), .conflict(conflict));

  // Count unknown logic outputs and real outputs that are not numbers
  task automatic sample();
    samples++;
    for (int mux = 0; mux < MUXES; mux++) begin
      if ($isunknown(actives[mux])) begin
        unknown++;
        $display("UNKNOWN at %0d ns: mux %0d, active = %b", $time, mux, actives[mux]);
      end
      if (outs[mux] != outs[mux]) begin
        unknown++;
        $display("UNKNOWN at %0d ns: mux %0d, out is not a number", $time, mux);
      end

      // Every channel of the model starts open at time zero and stays open until the shortest closing delay has passed
      if ($realtime < CLOSE_NS && $realtime < ENABLE_ON_NS && actives[mux] !== 1'b0) begin
        failures++;
        $display("FAIL at %0d ns: mux %0d is active before its closing delay", $time, mux);
      end
    end
    if ($isunknown(conflict)) begin
      unknown++;
      $display("UNKNOWN at %0d ns: conflict = %b", $time, conflict);
    end
    if (net != net) begin
      unknown++;
      $display("UNKNOWN at %0d ns: net is not a number", $time);
    end
  endtask

  // Sample at time zero, then once each nanosecond
  // The two #0 let every power_up block drive its address and enable first.
  initial begin
    #0 #0 sample();
    repeat (SAMPLE_NS) begin
      #1;
      sample();
    end
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
