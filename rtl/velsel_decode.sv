// Velsel address decoder

module velsel_decode #(
    parameter int WIDTH = 3
) (
    input  logic [WIDTH-1:0]    a,
    output logic [2**WIDTH-1:0] en
);

  localparam int CHANNELS = 2 ** WIDTH;

  // Match each address bit, true or complement, against the channel's code
  always_comb begin
    for (int channel = 0; channel < CHANNELS; channel++) begin
      en[channel] = 1'b1;
      for (int position = 0; position < WIDTH; position++)
        en[channel] &= channel[position] ? a[position] : ~a[position];
    end
  end

endmodule
