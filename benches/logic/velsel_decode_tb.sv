// Velsel decoder testbench

module velsel_decode_tb;

  timeunit 1ns;
  timeprecision 1ps;

  parameter int WIDTH = 3;
  localparam int CHANNELS = 2 ** WIDTH;

  logic [WIDTH-1:0] a;
  logic en;
  logic [CHANNELS-1:0] select;
  int checks = 0;
  int failures = 0;

  velsel_decode #(.WIDTH(WIDTH)) dut (.a(a), .en(en), .select(select));

  // Expected selects, a single one at the code while enabled and none while disabled
  function automatic logic [CHANNELS-1:0] expected(int code, logic enable);
    logic [CHANNELS-1:0] single = 1;
    return enable ? single << code : '0;
  endfunction

  // Drive one code and enable, let them settle and compare every select
  task automatic apply(int code, logic enable, int previous);
    a = code[WIDTH-1:0];
    en = enable;
    #10;
    checks++;
    if (select !== expected(code, enable)) begin
      failures++;
      if (previous < 0)
        $display("FAIL code %0d, en %b: select = %b, expected %b", code, enable, select, expected(code, enable));
      else
        $display("FAIL change %0d to %0d, en %b: select = %b, expected %b", previous, code, enable, select,
                 expected(code, enable));
    end
  endtask

  initial begin
    $display("velsel_decode_tb: WIDTH = %0d, %0d channels", WIDTH, CHANNELS);

    // Check every code in turn, enabled
    for (int code = 0; code < CHANNELS; code++)
      apply(code, 1'b1, -1);

    // Disable, enable and disable again with each code held
    for (int code = 0; code < CHANNELS; code++) begin
      apply(code, 1'b0, -1);
      apply(code, 1'b1, -1);
      apply(code, 1'b0, -1);
    end

    // Check every ordered pair of distinct codes, enabled
    for (int from = 0; from < CHANNELS; from++)
      for (int to = 0; to < CHANNELS; to++)
        if (to != from) begin
          apply(from, 1'b1, -1);
          apply(to, 1'b1, from);
        end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
