`timescale 1s / 1fs

module reference (
  input  real         vref_span,
  input  real         droop,
  input  real         droop_tau,
  input  logic [23:0] full_step_before,
  input  logic [23:0] full_step_after,
  input  logic [4:1]  ck,
  input  logic [23:0] codes,
  output real         span
);

  real         sag = 0.0;
  realtime     updated = 0.0;
  logic [23:0] previous = {4{6'b100000}};

  // p-side units whose bottom plate moves, which is the code of the moved bits in each DAC
  function automatic int switched(logic [23:0] from_codes, logic [23:0] to_codes);
    logic [23:0] moved = from_codes ^ to_codes;
    return moved[5:0] + moved[11:6] + moved[17:12] + moved[23:18];
  endfunction

  function automatic void recover();
    realtime elapsed = $realtime - updated;
    if (elapsed > 0)
      sag = droop_tau > 0.0 ? sag * $exp(-elapsed / droop_tau) : 0.0;
    updated = $realtime;
  endfunction

  int full_step_units;

  always @(full_step_before, full_step_after)
    full_step_units = switched(full_step_before, full_step_after);

  // droop, scaled to the d1 = 0 step of the switching table
  always @(codes) begin
    int units;
    recover();
    units = switched(previous, codes);
    if (units > 0)
      sag += droop * units / full_step_units;
    previous = codes;
    span = vref_span - sag;
  end

  // refresh at every firing
  always @(ck, vref_span) begin
    recover();
    span = vref_span - sag;
  end

endmodule
