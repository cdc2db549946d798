`timescale 1s / 1fs

module sampler (
  input  logic CLK,
  input  real  VIN,
  input  real  sample_tau,
  input  real  sample_noise,
  input  int   seed,
  output real  held
);

  real     tracked = 0.0;
  real     last_input = 0.0;
  realtime last_time = 0.0;
  bit      tracking = 1'b0;
  int      state = 0;

  always @(seed) state = seed;

  // first-order track, exact for an input that is linear between its changes
  function automatic void follow();
    realtime step = $realtime - last_time;
    real     lag;
    if (tracking && step > 0) begin
      lag = (VIN - last_input) / step * sample_tau;
      tracked = VIN - lag + (tracked - last_input + lag) * $exp(-step / sample_tau);
    end
    last_input = VIN;
    last_time = $realtime;
  endfunction

  // An input change and a clock edge in the same time step can wake these blocks in either
  // order. follow() reads the input's new value in both, so the held value does not depend on it.
  always @(VIN) follow();

  always @(posedge CLK) begin
    tracking = 1'b0;
    follow();
    tracking = 1'b1;
  end

  always @(negedge CLK) begin
    follow();
    tracking = 1'b0;
    held = tracked + sample_noise * $dist_normal(state, 0, 1000000) / 1.0e6;
  end

endmodule
