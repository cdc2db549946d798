`timescale 1s / 1fs

module cdac (
  input  real        held,
  input  real        span,
  input  logic [5:0] code,
  input  real        unit_p [64],
  input  real        unit_n [64],
  input  real        parasitic_p,
  input  real        parasitic_n,
  output real        residue
);

  localparam int         DUMMY = 63;

  real weight [6];

  // bit weights
  always @* begin
    real bit_p [6];
    real bit_n [6];
    real total_p;
    real total_n;

    total_p = parasitic_p + unit_p[DUMMY];
    total_n = parasitic_n + unit_n[DUMMY];
    for (int b = 0; b < 6; b++) begin
      bit_p[b] = 0.0;
      bit_n[b] = 0.0;
      for (int i = 0; i < 2 ** b; i++) begin
        bit_p[b] += unit_p[2 ** b - 1 + i];
        bit_n[b] += unit_n[2 ** b - 1 + i];
      end
      total_p += bit_p[b];
      total_n += bit_n[b];
    end
    for (int b = 0; b < 6; b++)
      weight[b] = bit_p[b] / total_p + bit_n[b] / total_n;
  end

  // residue, with bits counted from the track code 100000
  always @* begin
    real trial;
    trial = -weight[5];
    for (int b = 0; b < 6; b++)
      if (code[b]) trial += weight[b];
    residue = held - span * trial;
  end

endmodule
