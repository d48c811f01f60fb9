// Velsel bus resolver

module velsel_resolver #(
    parameter int N = 2
) (
    input  real          value [N],
    input  logic [N-1:0] active,
    output real          net,
    output logic         conflict
);

  timeunit 1ns;
  timeprecision 1ps;

  // Refuse a net with one mux
  initial begin
    if (N < 2)
      $fatal(1, "velsel_resolver: N = %0d, at least 2 muxes must share the net", N);
  end

  real sums [N+1];
  int  counts [N+1];

  // Add up the values of the active muxes
  assign sums[0] = 0.0;
  assign counts[0] = 0;
  for (genvar index = 0; index < N; index++) begin : add
    assign sums[index+1] = sums[index] + (active[index] === 1'b1 ? value[index] : 0.0);
    assign counts[index+1] = counts[index] + (active[index] === 1'b1);
  end

  // Pass the active mux's value, 0 V (the load's return) when none is active
  // Two or more active muxes short their sources through their switches. The net then takes the mean
  // of their values, as equal source resistances would give, and conflict is raised. An unknown
  // active bit makes conflict unknown and the net 0 V.
  assign conflict = $isunknown(active) ? 1'bx : counts[N] > 1;
  assign net = $isunknown(active) || counts[N] == 0 ? 0.0 : sums[N] / counts[N];

endmodule
