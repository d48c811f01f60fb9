// Velsel decoder testbench

module velsel_decode_tb;

  timeunit 1ns;
  timeprecision 1ps;

  parameter int WIDTH = 3;
  localparam int CHANNELS = 2 ** WIDTH;

  logic [WIDTH-1:0] a;
  logic [CHANNELS-1:0] en;
  int checks = 0;
  int failures = 0;

  velsel_decode #(.WIDTH(WIDTH)) dut (.a(a), .en(en));

  // Expected enables, a single one at the code
  function automatic logic [CHANNELS-1:0] expected(int code);
    logic [CHANNELS-1:0] single = 1;
    return single << code;
  endfunction

  // Drive one code, let it settle and compare every enable
  task automatic apply(int code, int previous);
    a = code[WIDTH-1:0];
    #10;
    checks++;
    if (en !== expected(code)) begin
      failures++;
      if (previous < 0)
        $display("FAIL code %0d: en = %b, expected %b", code, en, expected(code));
      else
        $display("FAIL change %0d to %0d: en = %b, expected %b", previous, code, en, expected(code));
    end
  endtask

  initial begin
    $display("velsel_decode_tb: WIDTH = %0d, %0d channels", WIDTH, CHANNELS);

    // Check every code in turn
    for (int code = 0; code < CHANNELS; code++)
      apply(code, -1);

    // Check every ordered pair of distinct codes
    for (int from = 0; from < CHANNELS; from++)
      for (int to = 0; to < CHANNELS; to++)
        if (to != from) begin
          apply(from, -1);
          apply(to, from);
        end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
