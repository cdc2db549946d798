`timescale 1s / 1fs

// PARAMETERS carries no type because Icarus 13 cannot read a string-typed parameter in an
// expression. Given at run time, +parameters= and +seed= take the place of PARAMETERS and SEED.
module lasar_model #(
  parameter     PARAMETERS = "",
  parameter int SEED       = 1
) (
  input  logic       CLK,
  input  real        VIN,
  input  logic       TEST,
  input  logic       TS1,
  input  logic       TS2,
  input  logic       TS3,
  input  logic       TS4,
  output logic [5:0] D,
  output logic       DONE
);

  parameter_file #(.PATH(PARAMETERS)) values ();

  // shared parameters
  real vref_span, sample_tau, sample_noise, comparator_noise;
  real delay_t0, delay_v0, delay_tau, droop, droop_tau;
  real selector_delay, loop_delay, start_delay, settle_delay;
  int  seed;

  initial begin
    seed = SEED;
    void'($value$plusargs("seed=%d", seed));
    vref_span        = values.value("vref_span");
    sample_tau       = values.value("sample_tau");
    sample_noise     = values.value("sample_noise");
    comparator_noise = values.value("comparator_noise");
    delay_t0         = values.value("delay_t0");
    delay_v0         = values.value("delay_v0");
    delay_tau        = values.value("delay_tau");
    droop            = values.value("droop");
    droop_tau        = values.value("droop_tau");
    selector_delay   = values.value("selector_delay");
    loop_delay       = values.value("loop_delay");
    start_delay      = values.value("start_delay");
    settle_delay     = values.value("settle_delay");
  end

  real        held;
  real        span;
  wire [4:1]  ck;
  wire [4:1]  ready;
  wire [4:1]  decision;
  wire [23:0] codes;
  wire [23:0] full_step_before;
  wire [23:0] full_step_after;

  // sampling and reference, one noise stream per block
  sampler sampler (
    .CLK, .VIN, .sample_tau, .sample_noise, .seed(seed * 5), .held
  );

  reference reference (
    .vref_span, .droop, .droop_tau, .full_step_before, .full_step_after, .ck, .codes, .span
  );

  // slices
  // The genvar is declared apart from the loop because Icarus 13 rejects an inline one in the
  // bit selects that the comparators drive.
  genvar s;
  for (s = 1; s <= 4; s++) begin : slice
    real unit_p [64];
    real unit_n [64];
    real parasitic_p;
    real parasitic_n;
    real offset;
    real residue;
    wire outp;
    wire rdy;

    initial begin
      for (int k = 0; k < 64; k++) begin
        unit_p[k] = values.unit(s, 0, k);
        unit_n[k] = values.unit(s, 1, k);
      end
      parasitic_p = values.parasitic(s, 0);
      parasitic_n = values.parasitic(s, 1);
      offset = values.value($sformatf("offset%0d", s));
    end

    cdac dac (
      .held, .span, .code(codes[6 * s - 1 -: 6]), .unit_p, .unit_n, .parasitic_p, .parasitic_n,
      .residue
    );

    comparator comp (
      .CK(ck[s]), .residue, .offset, .noise(comparator_noise), .delay_t0, .delay_v0, .delay_tau,
      .seed(int'(seed * 5 + s)), .decision(outp), .ready(rdy)
    );

    assign decision[s] = outp;
    assign ready[s] = rdy;
  end

  // clock selection and SAR logic
  sequencer sequencer (
    .CLK, .TEST, .TS({TS4, TS3, TS2, TS1}), .start_delay, .selector_delay, .loop_delay,
    .settle_delay, .ready, .decision, .ck, .codes, .full_step_before, .full_step_after, .D, .DONE
  );

endmodule
