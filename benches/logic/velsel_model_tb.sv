// Velsel model testbench

module velsel_model_tb;

  timeunit 1ns;
  timeprecision 1ps;

  import velsel_model_params::*;

  localparam real SETTLE_NS = 100.0;
  localparam real GLITCH_NS = 10.0;
  localparam real SHORT_ENABLE_NS = 20.0;
  localparam real TIME_TOLERANCE_NS = 0.01;
  localparam real VOLT_TOLERANCE = 1e-4;
  localparam int HELD = 5;

  real inputs_a [8];
  real inputs_b [8];
  logic [2:0] address_a, address_b;
  logic enable_a, enable_b;
  real outs [2];
  logic [1:0] actives;
  real net;
  logic conflict;

  int checks = 0;
  int failures = 0;

  // Two muxes on one resolver
  velsel_model mux_a (
      .in0(inputs_a[0]), .in1(inputs_a[1]), .in2(inputs_a[2]), .in3(inputs_a[3]),
      .in4(inputs_a[4]), .in5(inputs_a[5]), .in6(inputs_a[6]), .in7(inputs_a[7]),
      .a0(address_a[0]), .a1(address_a[1]), .a2(address_a[2]), .en(enable_a),
      .out(outs[0]), .active(actives[0]));

  velsel_model mux_b (
      .in0(inputs_b[0]), .in1(inputs_b[1]), .in2(inputs_b[2]), .in3(inputs_b[3]),
      .in4(inputs_b[4]), .in5(inputs_b[5]), .in6(inputs_b[6]), .in7(inputs_b[7]),
      .a0(address_b[0]), .a1(address_b[1]), .a2(address_b[2]), .en(enable_b),
      .out(outs[1]), .active(actives[1]));

  velsel_resolver #(.N(2)) resolver (.value(outs), .active(actives), .net(net), .conflict(conflict));

  // Record the edges of each active
  realtime rose_at [2];
  realtime fell_at [2];
  int rises [2];
  int falls [2];

  for (genvar mux = 0; mux < 2; mux++) begin : edges
    always @(posedge actives[mux]) begin
      rises[mux]++;
      rose_at[mux] = $realtime;
    end
    always @(negedge actives[mux]) begin
      falls[mux]++;
      fell_at[mux] = $realtime;
    end
  end

  // Count the closings of each channel of mux a
  int closings [8];

  for (genvar channel = 0; channel < 8; channel++) begin : closing
    always @(posedge mux_a.closed[channel])
      closings[channel]++;
  end

  // Fail whenever a mux closes two channels at once
  always @(mux_a.closed)
    if ($countones(mux_a.closed) > 1) begin
      failures++;
      $display("FAIL at %0.3f ns: mux a closes %b", $realtime, mux_a.closed);
    end

  always @(mux_b.closed)
    if ($countones(mux_b.closed) > 1) begin
      failures++;
      $display("FAIL at %0.3f ns: mux b closes %b", $realtime, mux_b.closed);
    end

  // Fail whenever the resolver sees two active muxes outside the overlap test
  logic overlap_allowed = 1'b0;
  int conflicts = 0;

  always @(posedge conflict) begin
    conflicts++;
    if (!overlap_allowed) begin
      failures++;
      $display("FAIL at %0.3f ns: both muxes active", $realtime);
    end
  end

  // Helpers
  function automatic real distance(real first, real second);
    return first > second ? first - second : second - first;
  endfunction

  // Divide a source over the source resistor, Ron and the load, iterated to convergence
  function automatic real routed(real source);
    real level;
    level = source * LOAD_OHM / (SOURCE_OHM + LOAD_OHM);
    for (int pass = 0; pass < 20; pass++)
      level = source * LOAD_OHM / (SOURCE_OHM + ron_ohm(level * (1.0 + ron_ohm(level) / (2.0 * LOAD_OHM)))
                                   + LOAD_OHM);
    return level;
  endfunction

  task automatic check(bit passed, string what);
    checks++;
    if (!passed) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  task automatic check_delay(realtime edge_time, realtime start, real delay_ns, string what);
    check(distance(edge_time - start, delay_ns) <= TIME_TOLERANCE_NS,
          $sformatf("%s after %0.3f ns, expected %0.3f ns", what, edge_time - start, delay_ns));
  endtask

  task automatic check_routed(int mux, real source, string what);
    real value;
    value = mux == 0 ? outs[0] : outs[1];
    check(actives[mux] === 1'b1 && distance(value, routed(source)) <= VOLT_TOLERANCE,
          $sformatf("%s: active %b, out %0.6f V, expected %0.6f V", what, actives[mux], value, routed(source)));
  endtask

  task automatic check_open(int mux, string what);
    real value;
    value = mux == 0 ? outs[0] : outs[1];
    check(actives[mux] === 1'b0 && value == 0.0,
          $sformatf("%s: active %b, out %0.6f V, expected open", what, actives[mux], value));
  endtask

  task automatic clear_edges();
    rises = '{0, 0};
    falls = '{0, 0};
  endtask

  // Change mux a's address from a settled code and check both edges
  task automatic transition(int from, int to);
    realtime start;
    address_a = from;
    #(SETTLE_NS);
    check_routed(0, inputs_a[from], $sformatf("code %0d before the change to %0d", from, to));

    clear_edges();
    start = $realtime;
    address_a = to;
    #((OPEN_NS + CLOSE_NS) / 2.0);
    check_open(0, $sformatf("change %0d to %0d, inside the gap", from, to));
    #(SETTLE_NS - (OPEN_NS + CLOSE_NS) / 2.0);

    check(falls[0] == 1 && rises[0] == 1,
          $sformatf("change %0d to %0d: %0d falls and %0d rises of active", from, to, falls[0], rises[0]));
    check_delay(fell_at[0], start, OPEN_NS, $sformatf("change %0d to %0d: opened", from, to));
    check_delay(rose_at[0], start, CLOSE_NS, $sformatf("change %0d to %0d: closed", from, to));
    check(rose_at[0] - fell_at[0] >= GAP_NS - TIME_TOLERANCE_NS,
          $sformatf("change %0d to %0d: gap %0.3f ns, expected at least %0.3f ns", from, to,
                    rose_at[0] - fell_at[0], GAP_NS));
    check_routed(0, inputs_a[to], $sformatf("code %0d after the change from %0d", to, from));
  endtask

  // Leave the held code for a glitch shorter than the closing delay, then come back
  task automatic glitch(int code);
    realtime start;
    int previous;
    address_a = HELD;
    #(SETTLE_NS);
    previous = closings[code];
    clear_edges();
    start = $realtime;
    address_a = code;
    #(GLITCH_NS);
    address_a = HELD;
    #(SETTLE_NS);

    check(closings[code] == previous, $sformatf("glitch to %0d closed channel %0d", code, code));
    check_delay(fell_at[0], start, OPEN_NS, $sformatf("glitch to %0d: held channel opened", code));
    check_delay(rose_at[0], start, GLITCH_NS + CLOSE_NS, $sformatf("glitch to %0d: held channel closed", code));
    check_routed(0, inputs_a[HELD], $sformatf("code %0d after the glitch to %0d", HELD, code));
  endtask

  // Hand the net from one mux to the other with one edge on both enables
  task automatic handover(int from);
    realtime start;
    int to;
    to = 1 - from;
    clear_edges();
    conflicts = 0;
    start = $realtime;
    if (from == 0) begin
      enable_a = 1'b0;
      enable_b = 1'b1;
    end else begin
      enable_b = 1'b0;
      enable_a = 1'b1;
    end
    #((ENABLE_OFF_NS + ENABLE_ON_NS) / 2.0);
    check(actives === 2'b00 && net == 0.0,
          $sformatf("handover from mux %0d, inside the gap: actives %b, net %0.6f V", from, actives, net));
    #(SETTLE_NS - (ENABLE_OFF_NS + ENABLE_ON_NS) / 2.0);

    check_delay(fell_at[from], start, ENABLE_OFF_NS, $sformatf("handover from mux %0d: it opened", from));
    check_delay(rose_at[to], start, ENABLE_ON_NS, $sformatf("handover from mux %0d: mux %0d closed", from, to));
    check(rose_at[to] - fell_at[from] >= ENABLE_ON_NS - ENABLE_OFF_NS - TIME_TOLERANCE_NS,
          $sformatf("handover from mux %0d: gap %0.3f ns", from, rose_at[to] - fell_at[from]));
    check(conflicts == 0 && conflict === 1'b0, $sformatf("handover from mux %0d: conflict raised", from));
    check(distance(net, routed(to == 0 ? inputs_a[address_a] : inputs_b[address_b])) <= VOLT_TOLERANCE,
          $sformatf("handover from mux %0d: net %0.6f V", from, net));
  endtask

  initial begin
    realtime start;
    int previous;
    for (int channel = 0; channel < 8; channel++) begin
      inputs_a[channel] = 0.2 + 0.4 * channel;
      inputs_b[channel] = 3.1 - 0.4 * channel;
    end
    address_a = 0;
    address_b = 0;
    enable_a = 1'b1;
    enable_b = 1'b0;
    clear_edges();
    $display("velsel_model_tb: open %0.1f ns, close %0.1f ns, tOFF(EN) %0.1f ns, tON(EN) %0.1f ns",
             OPEN_NS, CLOSE_NS, ENABLE_OFF_NS, ENABLE_ON_NS);

    // Route every code and check break-before-make on every ordered pair
    $display("codes and break-before-make");
    for (int from = 0; from < 8; from++)
      for (int to = 0; to < 8; to++)
        if (to != from)
          transition(from, to);

    // Filter a glitch to every other code
    $display("glitches");
    for (int code = 0; code < 8; code++)
      if (code != HELD)
        glitch(code);

    // Open with en low, whatever the address
    $display("enable");
    address_a = 3;
    #(SETTLE_NS);
    clear_edges();
    start = $realtime;
    enable_a = 1'b0;
    #(SETTLE_NS);
    check_delay(fell_at[0], start, ENABLE_OFF_NS, "en falling: opened");
    check(rises[0] == 0, "en falling: active rose");
    check_open(0, "en low at code 3");
    for (int code = 0; code < 8; code++) begin
      address_a = code;
      #(SETTLE_NS);
      check(rises[0] == 0, $sformatf("en low: active rose at code %0d", code));
      check_open(0, $sformatf("en low at code %0d", code));
    end

    // Close after tON(EN)
    address_a = 6;
    #(SETTLE_NS);
    clear_edges();
    start = $realtime;
    enable_a = 1'b1;
    #(SETTLE_NS);
    check_delay(rose_at[0], start, ENABLE_ON_NS, "en rising: closed");
    check_routed(0, inputs_a[6], "code 6 after en rising");

    // Filter an enable pulse shorter than tON(EN)
    enable_a = 1'b0;
    #(SETTLE_NS);
    clear_edges();
    enable_a = 1'b1;
    #(SHORT_ENABLE_NS);
    enable_a = 1'b0;
    #(SETTLE_NS);
    check(rises[0] == 0, "a short en pulse closed a channel");

    // Change en and the address together, both ways
    address_a = 1;
    #(SETTLE_NS);
    clear_edges();
    start = $realtime;
    enable_a = 1'b1;
    address_a = 2;
    #(SETTLE_NS);
    check_delay(rose_at[0], start, ENABLE_ON_NS, "en rising with the change to 2: closed");
    check_routed(0, inputs_a[2], "code 2 after en rising with the change");
    clear_edges();
    previous = closings[7];
    start = $realtime;
    enable_a = 1'b0;
    address_a = 7;
    #(SETTLE_NS);
    check_delay(fell_at[0], start, ENABLE_OFF_NS, "en falling with the change to 7: opened");
    check(rises[0] == 0 && closings[7] == previous && actives[0] === 1'b0,
          "en falling with the change to 7: a channel closed");

    // Hand one net between two muxes, both ways
    $display("two muxes on one resolver");
    address_a = 2;
    address_b = 5;
    enable_a = 1'b1;
    enable_b = 1'b0;
    #(SETTLE_NS);
    check(distance(net, routed(inputs_a[2])) <= VOLT_TOLERANCE && conflict === 1'b0,
          $sformatf("mux a alone on the net: net %0.6f V, conflict %b", net, conflict));
    handover(0);
    handover(1);

    // Enable both, which the resolver must flag
    overlap_allowed = 1'b1;
    conflicts = 0;
    start = $realtime;
    enable_b = 1'b1;
    #(SETTLE_NS);
    check(conflicts == 1 && conflict === 1'b1, $sformatf("both muxes enabled: conflict %b", conflict));
    check(distance(net, (routed(inputs_a[2]) + routed(inputs_b[5])) / 2.0) <= VOLT_TOLERANCE,
          $sformatf("both muxes enabled: net %0.6f V, expected the mean", net));
    enable_a = 1'b0;
    #(SETTLE_NS);
    check(conflict === 1'b0 && distance(net, routed(inputs_b[5])) <= VOLT_TOLERANCE,
          $sformatf("mux a disabled again: conflict %b, net %0.6f V", conflict, net));
    overlap_allowed = 1'b0;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
