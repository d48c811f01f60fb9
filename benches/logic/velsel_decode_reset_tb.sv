// Velsel decoder reset test

module velsel_decode_reset_tb;

  timeunit 1ns;
  timeprecision 1ps;

  parameter int WIDTH = 3;
  localparam int CHANNELS = 2 ** WIDTH;
  localparam int STEPS = 4 * CHANNELS;

  logic [CHANNELS*WIDTH-1:0] a;
  logic [CHANNELS-1:0] en;
  logic [CHANNELS*CHANNELS-1:0] select;
  int samples = 0;
  int unknown = 0;

  // Power up one decoder on each code, half of them disabled, since the shifters can hold any state
  for (genvar start = 0; start < CHANNELS; start++) begin : power_up
    velsel_decode #(.WIDTH(WIDTH)) dut (.a(a[start*WIDTH +: WIDTH]), .en(en[start]),
                                        .select(select[start*CHANNELS +: CHANNELS]));

    initial begin
      a[start*WIDTH +: WIDTH] = start;
      en[start] = start % 2;
      for (int step = 1; step < STEPS; step++) begin
        #7;
        a[start*WIDTH +: WIDTH] = (start + 3 * step) % CHANNELS;
        en[start] = (start + step) % 3 != 0;
      end
    end
  end

  // Count unknown or floating selects
  task automatic sample();
    samples++;
    for (int bit_index = 0; bit_index < CHANNELS * CHANNELS; bit_index++)
      if (select[bit_index] !== 1'b0 && select[bit_index] !== 1'b1) begin
        unknown++;
        $display("UNKNOWN at %0d ns: decoder %0d, select%0d = %b",
                 $time, bit_index / CHANNELS, bit_index % CHANNELS, select[bit_index]);
      end
  endtask

  // Sample at time zero, then once each nanosecond
  // The two #0 let every power_up block drive its address and enable and the decoders settle first.
  initial begin
    #0 #0 sample();
    repeat (7 * STEPS) begin
      #1;
      sample();
    end
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
