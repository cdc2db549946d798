`timescale 1s / 1fs

module comparator (
  input  logic CK,
  input  real  residue,
  input  real  offset,
  input  real  noise,
  input  real  delay_t0,
  input  real  delay_v0,
  input  real  delay_tau,
  input  int   seed,
  output logic decision,
  output logic ready
);

  // far beyond any conversion window, so the sequencer's cut-off ends such a decision
  localparam real LONGEST = 1.0e-6;

  int   state = 0;
  int   firing = 0;
  int   arrival = 0;
  logic sampling = 1'b0;
  logic verdict;

  initial begin
    decision = 1'b0;
    ready = 1'b0;
  end

  always @(seed) state = seed;

  function automatic real decision_time(real overdrive);
    real magnitude = overdrive < 0.0 ? -overdrive : overdrive;
    real law;
    if (magnitude == 0.0) return LONGEST;
    law = delay_t0 + delay_tau * $ln(delay_v0 / magnitude);
    if (law < delay_t0 / 4.0) return delay_t0 / 4.0;
    if (law > LONGEST) return LONGEST;
    return law;
  endfunction

  // The firing also refreshes the reference and may move a DAC in the same time step, so the
  // residue is taken in the nonblocking region, after those updates have settled.
  always @(posedge CK) sampling <= 1'b1;

  always @(posedge sampling) begin
    sampling = 1'b0;
    firing++;
    verdict = residue + noise * $dist_normal(state, 0, 1000000) / 1.0e6 > offset;
    arrival <= #(decision_time(residue - offset)) firing;
  end

  always @(arrival)
    if (arrival == firing && CK) begin
      decision = verdict;
      ready = 1'b1;
    end

  // precharge, which also drops a decision still pending
  always @(negedge CK) begin
    firing++;
    ready = 1'b0;
  end

endmodule
