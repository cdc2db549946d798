`timescale 1s / 1fs

module lasar_model_tb;

  // input updates per track phase when the source is a sine
  localparam int SINE_STEPS = 16;

  logic       CLK = 1'b0;
  real        VIN = 0.0;
  logic       TEST = 1'b0;
  logic [4:1] TS = 4'b0;
  logic [5:0] D;
  logic       DONE;

  lasar_model model (
    .CLK, .VIN, .TEST, .TS1(TS[1]), .TS2(TS[2]), .TS3(TS[3]), .TS4(TS[4]), .D, .DONE
  );

  real   inputs [$];
  real   period = 25.0e-9;
  real   amplitude;
  real   frequency;
  bit    sine = 1'b0;
  int    count = 0;
  int    slice = 0;
  bit    done_seen = 1'b0;

  always @(posedge DONE) done_seen = 1'b1;

  function automatic real wave(realtime now);
    return amplitude * $sin(2.0 * 3.14159265358979323846 * frequency * now);
  endfunction

  function automatic real number_plusarg(string name, real fallback);
    string text;
    real   number;
    string extra;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if ($sscanf(text, "%f%s", number, extra) != 1) $fatal(1, "+%s=%s is not a number", name, text);
    return number;
  endfunction

  // input list, one differential voltage per line
  function automatic void read_inputs(string path);
    int    file;
    int    line_number = 0;
    string line;
    string extra;
    real   number;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "%s: cannot open the input list", path);
    while ($fgets(line, file)) begin
      line_number++;
      if ($sscanf(line, "%f %s", number, extra) != 1)
        $fatal(1, "%s:%0d: unreadable input: %s", path, line_number, line);
      inputs.push_back(number);
    end
    $fclose(file);
    if (inputs.size() == 0) $fatal(1, "%s: the input list is empty", path);
  endfunction

  task automatic wait_until(realtime moment);
    if (moment > $realtime) #(moment - $realtime);
  endtask

  task automatic report(int index, real vin);
    $display("conversion %0d vin %.6f bits %b %b %b %b %b %b done %0d",
             index, vin, D[5], D[4], D[3], D[2], D[1], D[0], done_seen);
  endtask

  initial begin
    string   path;
    string   text;
    realtime track;
    real     sampled;

    // source
    if ($value$plusargs("inputs=%s", path)) begin
      read_inputs(path);
      count = inputs.size();
    end
    if ($value$plusargs("sine=%s", text)) begin
      if (count != 0) $fatal(1, "give either +inputs= or +sine=, not both");
      if ($sscanf(text, "%f,%f", amplitude, frequency) != 2)
        $fatal(1, "+sine=%s is not amplitude,frequency", text);
      sine = 1'b1;
      if (!$value$plusargs("conversions=%d", count) || count <= 0)
        $fatal(1, "+sine= needs +conversions= with a positive count");
    end
    if (count == 0) $fatal(1, "no source: give +inputs= or +sine=");

    // clock and mode
    period = number_plusarg("period", period);
    if (period <= 0.0) $fatal(1, "+period= must be positive");
    void'($value$plusargs("slice=%d", slice));
    if (slice < 0 || slice > 4)
      $fatal(1, "+slice=%0d is not 0 (normal mode) or a slice 1 to 4", slice);
    TEST = slice != 0;
    if (slice != 0) TS[slice] = 1'b1;
    track = period / 4.0;

    // Times are taken from the conversion number rather than summed, so rounding to the
    // time precision does not accumulate over a long sine record.
    for (int k = 0; k <= count; k++) begin
      if (k < count) VIN = sine ? wave($realtime) : inputs[k];
      CLK = 1'b1;
      if (sine)
        for (int step = 1; step <= SINE_STEPS; step++) begin
          wait_until(k * period + track * step / SINE_STEPS);
          VIN = wave($realtime);
        end
      else
        wait_until(k * period + track);

      if (k > 0) report(k - 1, sampled);
      if (k == count) break;

      sampled = VIN;
      CLK = 1'b0;
      done_seen = 1'b0;
      wait_until((k + 1) * period);
    end

    $display("conversions %0d", count);
    $finish;
  end

endmodule
