`timescale 1s / 1fs

module sequencer (
  input  logic        CLK,
  input  logic        TEST,
  input  logic [4:1]  TS,
  input  real         start_delay,
  input  real         selector_delay,
  input  real         loop_delay,
  input  real         settle_delay,
  input  logic [4:1]  ready,
  input  logic [4:1]  decision,
  output logic [4:1]  ck,
  output logic [23:0] codes,
  output logic [23:0] full_step_before,
  output logic [23:0] full_step_after,
  output logic [5:0]  D,
  output logic        DONE
);

  localparam logic [5:0] TRACK = 6'b100000;

  // Every delayed action is a nonblocking assignment of the conversion number to its own
  // variable, and it acts only if that number is still the current conversion, so a
  // cut-off conversion leaves nothing behind.
  int         conversion = 0;
  bit         converting = 1'b0;
  bit         finished = 1'b0;
  bit         test_mode = 1'b0;
  int         test_slice = 0;
  int         pending = 1;
  logic [5:0] bits = 6'b0;
  int         fire_slice [1:6];
  int         fire_due [1:6];
  int         move_due [1:6];
  int         done_due = 0;

  // bit w_n (n = 1 for the MSB) of DAC s
  function automatic int at(int s, int n);
    return 6 * s - n;
  endfunction

  // look-ahead switching after decision n, where n = 0 is START
  function automatic logic [23:0] look_ahead(int n, logic d, logic [23:0] now);
    int one = n % 2 == 1 ? 1 : 3;
    int zero = one + 1;
    if (n >= 1)
      for (int s = 1; s <= 4; s++) now[at(s, n)] = d;
    if (n + 2 <= 6) begin
      now[at(one, n + 1)] = 1'b1;
      now[at(zero, n + 1)] = 1'b0;
      now[at(one, n + 2)] = 1'b1;
      now[at(zero, n + 2)] = 1'b1;
    end
    return now;
  endfunction

  function automatic int next_slice(int n, logic d);
    if (n % 2 == 1) return d ? 3 : 4;
    return d ? 1 : 2;
  endfunction

  function automatic int selected_slice(logic [4:1] select);
    int chosen = 0;
    for (int s = 1; s <= 4; s++)
      if (select[s] === 1'b1) chosen = chosen == 0 ? s : -1;
    return chosen < 0 ? 0 : chosen;
  endfunction

  function automatic bit current(int due);
    return converting && due == conversion;
  endfunction

  initial begin
    ck = 4'b0;
    codes = {4{TRACK}};
    D = 6'b0;
    DONE = 1'b0;
    full_step_before = look_ahead(0, 1'b0, {4{TRACK}});
    full_step_after = look_ahead(1, 1'b0, full_step_before);
  end

  // sample and start
  always @(negedge CLK) begin
    conversion++;
    converting = 1'b1;
    finished = 1'b0;
    pending = 1;
    bits = 6'b0;
    test_mode = TEST === 1'b1;
    test_slice = selected_slice(TS);
    fire_slice[1] = test_mode ? test_slice : 1;
    if (fire_slice[1] != 0) fire_due[1] <= #(start_delay) conversion;
  end

  // firing, moves and registers
  // START fires comparator 1 and sets up DAC3 and DAC4 in the same instant. In test mode
  // the one slice steps its own DAC, loop_delay after each decision as in normal mode.
  task automatic fire(int n);
    if (n == 1 && !test_mode) codes = look_ahead(0, 1'b0, codes);
    ck[fire_slice[n]] = 1'b1;
  endtask

  task automatic move(int n);
    if (test_mode) begin
      codes[at(test_slice, n)] = bits[6 - n];
      if (n < 6) codes[at(test_slice, n + 1)] = 1'b1;
    end else
      codes = look_ahead(n, bits[6 - n], codes);
  endtask

  task automatic decided(int s);
    int   n = pending;
    logic d = decision[s];
    ck[s] = 1'b0;
    if (!converting || n > 6) return;

    bits[6 - n] = d;
    pending = n + 1;
    if (test_mode) begin
      move_due[n] <= #(loop_delay) conversion;
      if (n < 6) begin
        fire_slice[n + 1] = s;
        fire_due[n + 1] <= #(settle_delay) conversion;
      end
    end else if (n < 6) begin
      move_due[n] <= #(loop_delay) conversion;
      fire_slice[n + 1] = next_slice(n, d);
      fire_due[n + 1] <= #(selector_delay) conversion;
    end
    if (n == 6) done_due <= #(selector_delay) conversion;
  endtask

  for (genvar s = 1; s <= 4; s++) begin : slice
    always @(posedge ready[s]) decided(s);
  end

  for (genvar n = 1; n <= 6; n++) begin : step
    always @(fire_due[n]) if (current(fire_due[n])) fire(n);
    always @(move_due[n]) if (current(move_due[n])) move(n);
  end

  always @(done_due)
    if (current(done_due)) begin
      D = bits;
      DONE = 1'b1;
      finished = 1'b1;
    end

  // track, which cuts off an unfinished conversion and leaves D at the code before it
  always @(posedge CLK) begin
    converting = 1'b0;
    DONE = 1'b0;
    ck = 4'b0;
    codes = {4{TRACK}};
  end

endmodule
