`timescale 1ns / 1ps

module test_ctrl_tb;

  localparam real TCK_PERIOD  = 100.0;
  localparam real DONE_PERIOD = 50.37;
  localparam int  SLOT        = 32;
  localparam int  FRAME_BITS  = 9;

  logic       test = 1'b0;
  logic [1:0] tsel = 2'd0;
  logic       tck = 1'b0;
  logic       rst_n = 1'b1;
  logic       done = 1'b0;
  logic [5:0] d = 6'd0;
  logic       ts1, ts2, ts3, ts4, tdo;

  int passed = 0;
  int failed = 0;
  int reset_unknowns = 0;

  test_ctrl dut (
    .TEST(test), .TSEL(tsel), .TCK(tck), .RST_N(rst_n), .DONE(done), .D(d),
    .TS1(ts1), .TS2(ts2), .TS3(ts3), .TS4(ts4), .TDO(tdo)
  );

  always #(TCK_PERIOD / 2) tck = ~tck;

  `include "checks.svh"

  // converter model
  // Every conversion moves the code bit by bit from d1 to d6 and raises DONE after the
  // last bit, like sar_logic, so a capture away from the DONE edge sees a mix of two codes.
  bit        converting = 1'b0;
  bit        slice_alive = 1'b1;
  real       done_time[$];
  bit [5:0]  done_code[$];
  real       request_time[$];

  task automatic convert(input bit [5:0] code);
    done = 1'b0;
    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      #1.3 d[bit_index] = code[bit_index];
    end
    #0.4 done = 1'b1;
    done_time.push_back($realtime);
    done_code.push_back(code);
  endtask

  initial begin
    forever begin
      #(DONE_PERIOD - 8.2);
      if (converting && slice_alive) convert($urandom);
      else done = 1'b0;
    end
  end

  int late_acknowledges = 0;

  always @(posedge dut.request) request_time.push_back($realtime);
  always @(posedge dut.acknowledge) if (!dut.request) late_acknowledges++;

  // frame receiver and reference
  int valid_frames = 0;
  int invalid_frames = 0;
  bit expect_invalid = 1'b0;
  bit expect_valid = 1'b0;

  function automatic bit fresh_code(input bit [5:0] code, input real window_start, input real window_end);
    for (int i = 0; i < done_time.size(); i++)
      if (done_time[i] > window_start && done_time[i] < window_end && done_code[i] == code) return 1'b1;
    return 1'b0;
  endfunction

  function automatic real last_request(input real limit);
    real found = -1.0;
    foreach (request_time[i]) if (request_time[i] < limit) found = request_time[i];
    return found;
  endfunction

  task automatic receive_frames(input int count);
    bit       valid;
    bit [5:0] code;
    real      start;
    real      requested;
    for (int frame = 0; frame < count; frame++) begin
      @(negedge tck);
      while (tdo !== 1'b1) begin
        check(tdo === 1'b0, "TDO is 0 between frames");
        @(negedge tck);
      end
      start = $realtime;
      @(negedge tck) valid = tdo;
      for (int bit_index = 5; bit_index >= 0; bit_index--) @(negedge tck) code[bit_index] = tdo;
      check((^{valid, code}) !== 1'bx, "frame bits are known");
      if (valid) begin
        valid_frames++;
        requested = last_request(start);
        check(requested > 0.0, "a valid frame follows a request");
        check(fresh_code(code, requested, start),
              $sformatf("valid frame %06b is one whole conversion after its request", code));
        check(!expect_invalid, "no valid frame while DONE is stopped");
      end else begin
        invalid_frames++;
        check(code == 6'd0, "an invalid frame carries 000000");
        check(!expect_valid, "no invalid frame while DONE runs");
      end
    end
  endtask


  initial begin
    // reset
    $timeformat(-9, 1, " ns", 0);
    #1 rst_n = 1'b0;
    repeat (2) @(negedge tck);
    check_known("in reset");
    @(negedge tck) rst_n = 1'b1;
    repeat (3) begin
      @(negedge tck);
      check_known("after reset");
    end

    // normal mode ignores TCK
    converting = 1'b1;
    repeat (2 * SLOT) begin
      @(negedge tck);
      check({ts1, ts2, ts3, ts4, tdo} === 5'b0, "normal mode keeps TS1..TS4 and TDO low");
    end

    // slice select
    test = 1'b1;
    for (int s = 0; s < 4; s++) begin
      tsel = s[1:0];
      #1;
      check({ts4, ts3, ts2, ts1} === 4'b1 << s, $sformatf("TSEL = %0d selects one slice", s));
    end
    tsel = 2'd2;
    repeat (3) begin
      @(negedge tck);
      check_known("entering test mode");
    end

    // frames while the slice converts, the first may still be invalid
    receive_frames(1);
    expect_valid = 1'b1;
    receive_frames(12);
    expect_valid = 1'b0;

    // dead slice
    slice_alive = 1'b0;
    receive_frames(2);
    expect_invalid = 1'b1;
    receive_frames(4);
    expect_invalid = 1'b0;

    // slice that stops right after the request has been seen, for a late acknowledge, and
    // on odd trials gives one more DONE and stops again
    slice_alive = 1'b1;
    for (int trial = 0; trial < 6; trial++) begin
      wait (dut.request === 1'b1);
      @(posedge done);
      #1 slice_alive = 1'b0;
      repeat (SLOT - 12 + 5 * trial) @(posedge tck);
      slice_alive = 1'b1;
      if (trial % 2) begin
        @(posedge done);
        #1 slice_alive = 1'b0;
        repeat (2 * SLOT) @(posedge tck);
        slice_alive = 1'b1;
      end
      receive_frames(2);
    end

    // recovery
    receive_frames(1);
    expect_valid = 1'b1;
    receive_frames(6);
    expect_valid = 1'b0;

    // back to normal mode
    test = 1'b0;
    repeat (SLOT) begin
      @(negedge tck);
      check({ts1, ts2, ts3, ts4, tdo} === 5'b0, "normal mode after test mode");
    end

    check(valid_frames >= 20, $sformatf("%0d valid frames seen", valid_frames));
    check(invalid_frames >= 4, $sformatf("%0d invalid frames seen", invalid_frames));
    check(late_acknowledges > 0, "a cancelled request was acknowledged late");
    $display("%0d valid frames, %0d invalid frames, %0d late acknowledges",
             valid_frames, invalid_frames, late_acknowledges);
    $display("passed = %0d", passed);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failed);
    $finish_and_return(failed != 0);
  end

  initial begin
    #5ms;
    check(1'b0, "the bench finished within its time limit");
    $display("passed = %0d", passed);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failed);
    $finish_and_return(1);
  end

endmodule
