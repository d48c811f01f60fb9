// Velsel address decoder

module velsel_decode #(
    parameter int WIDTH = 3
) (
    input  logic [WIDTH-1:0]    a,
    input  logic                en,
    output logic [2**WIDTH-1:0] select
);

  localparam int CHANNELS = 2 ** WIDTH;

  // Match each address bit, true or complement, against the channel's code, and gate it by the enable
  always_comb begin
    for (int channel = 0; channel < CHANNELS; channel++) begin
      select[channel] = en;
      for (int position = 0; position < WIDTH; position++)
        select[channel] &= channel[position] ? a[position] : ~a[position];
    end
  end

endmodule
