`timescale 1ns / 1ps

module logic_tb;

  parameter string PARAMETERS = "model_parameters.txt";
  parameter int    SEED       = 1;

  // CLK at 20 MS/s, TCK at about 10.3 MHz and no integer ratio to it
  localparam real CLK_PERIOD = 50.0;
  localparam real TRACK      = 12.5;
  localparam real TCK_HALF   = 48.659;
  localparam real TCK_PERIOD = 2 * TCK_HALF;
  localparam real SAME_TIME  = 0.0005;
  localparam int  SLOT       = 32;
  localparam int  TRIALS     = 24;

  logic       clk = 1'b1;
  logic       tck = 1'b0;
  logic       test = 1'b1;
  logic [1:0] tsel = 2'd0;
  logic       rst_n = 1'b1;
  real        vin = 0.0;
  wire  [5:0] d;
  wire        done;
  wire        ts1, ts2, ts3, ts4, tdo;

  lasar_model #(.PARAMETERS(PARAMETERS), .SEED(SEED)) converter (
    .CLK(clk), .VIN(vin), .TEST(test), .TS1(ts1), .TS2(ts2), .TS3(ts3), .TS4(ts4),
    .D(d), .DONE(done)
  );

  test_ctrl controller (
    .TEST(test), .TSEL(tsel), .TCK(tck), .RST_N(rst_n), .DONE(done), .D(d),
    .TS1(ts1), .TS2(ts2), .TS3(ts3), .TS4(ts4), .TDO(tdo)
  );

  int passed = 0;
  int failed = 0;
  int reset_unknowns = 0;

  `include "checks.svh"

  function automatic int selected();
    case ({ts4, ts3, ts2, ts1})
      4'b0000: return 0;
      4'b0001: return 1;
      4'b0010: return 2;
      4'b0100: return 3;
      4'b1000: return 4;
      default: return -1;
    endcase
  endfunction

  // clocks and input
  // CLK is held high (track) while hold is set, so the selected slice never raises DONE.
  bit     hold = 1'b0;
  integer vin_seed = 7;

  always #(TCK_HALF) tck = ~tck;

  initial forever begin
    clk = 1'b1;
    vin = 0.79 * ($random(vin_seed) % 1000) / 1000.0;
    #(TRACK);
    if (!hold) clk = 1'b0;
    #(CLK_PERIOD - TRACK);
  end

  // event records
  real      tck_rise[$];
  real      done_time[$];
  bit [5:0] done_code[$];
  int       done_slice[$];
  real      request_time[$];
  int       request_slice[$];
  real      done_rise = -1.0;
  real      active_since = 0.0;

  always @(posedge tck) tck_rise.push_back($realtime);

  always @(posedge (rst_n & test)) active_since = $realtime;

  always @(posedge controller.request) begin
    request_time.push_back($realtime);
    request_slice.push_back(selected());
  end

  bit [5:0] rise_code;
  int       rise_slice;

  always @(posedge done) begin
    done_rise = $realtime;
    #0.001;
    check((^d) !== 1'bx, "D is known at DONE");
    rise_code  = d;
    rise_slice = test ? selected() : 0;
  end

  real d_change = 0.0;

  always @(d) d_change = $realtime;

  // The DONE side of test_ctrl acts on the falling edge, so a conversion is counted there,
  // with the code that D held from the rising edge.
  always @(negedge done)
    if (done_rise >= 0.0) begin
      check(d_change < done_rise + SAME_TIME, "D holds while DONE is high");
      done_time.push_back($realtime);
      done_code.push_back(rise_code);
      done_slice.push_back(rise_slice);
    end

  // normal mode
  int normal_checks = 0;
  int normal_dones = 0;

  always @(negedge tck or posedge done)
    if (test === 1'b0 && rst_n === 1'b1) begin
      normal_checks++;
      if (done === 1'b1) normal_dones++;
      check({ts1, ts2, ts3, ts4, tdo} === 5'b0, "normal mode keeps TS1..TS4 and TDO low");
    end

  // frame reference
  // A frame is valid exactly when the second DONE after the slot's request came at least two
  // TCK rising edges before the load, because the acknowledge passes two flip-flops, and its
  // code is the one on D at that DONE. Events in the same time step have no defined order in
  // the RTL, so a frame that hinges on such a pair is counted as ambiguous and not judged.
  int valid_frames = 0;
  int invalid_frames = 0;
  int ambiguous_frames = 0;
  int near_misses = 0;
  int just_in_time = 0;
  int cancelled_requests = 0;
  int slice_frames[5];
  bit seen_code[64];
  real last_load = -1.0;

  task automatic count_edges(input real from_time, input real to_time,
                             output int count, output bit close);
    count = 0;
    close = 1'b0;
    foreach (tck_rise[i]) begin
      if (tck_rise[i] > from_time + SAME_TIME && tck_rise[i] < to_time - SAME_TIME) count++;
      if (tck_rise[i] >= from_time - SAME_TIME && tck_rise[i] <= from_time + SAME_TIME)
        close = 1'b1;
    end
  endtask

  task automatic judge(input real load, input bit valid, input bit [5:0] code);
    real start;
    int  request = -1;
    int  first = -1;
    int  edges;
    bit  close = 1'b0;
    bit  expect_valid = 1'b0;
    bit  ambiguous = 1'b0;

    // slot timing
    start = last_load > active_since ? last_load : active_since;
    if (last_load > active_since)
      check(load - last_load > (SLOT - 0.5) * TCK_PERIOD
            && load - last_load < (SLOT + 0.5) * TCK_PERIOD, "frames are one slot apart");
    else
      check(load - active_since > (SLOT - 1) * TCK_PERIOD
            && load - active_since < SLOT * TCK_PERIOD, "the first frame ends the first slot");
    last_load = load;

    // the slot's request and the two DONEs after it
    foreach (request_time[i]) if (request_time[i] > start && request_time[i] < load) request = i;
    if (request >= 0) begin
      foreach (done_time[i])
        if (first < 0 && done_time[i] > request_time[request] - SAME_TIME) first = i;
      if (first >= 0 && done_time[first] < request_time[request] + SAME_TIME) ambiguous = 1'b1;
      if (first >= 0 && first + 1 < done_time.size()
          && done_time[first + 1] < load + SAME_TIME) begin
        if (done_time[first + 1] > load - SAME_TIME) ambiguous = 1'b1;
        count_edges(done_time[first + 1], load, edges, close);
        if (close) ambiguous = 1'b1;
        expect_valid = edges >= 2;
        if (edges == 1) near_misses++;
        if (edges == 2) just_in_time++;
      end else cancelled_requests++;
    end

    if (ambiguous) begin
      ambiguous_frames++;
      $display("note: the frame loaded at %0t is not judged, two of its events coincide", load);
      return;
    end
    if (valid) valid_frames++;
    else invalid_frames++;
    if (expect_valid) begin
      check(valid, $sformatf("the frame loaded at %0t is valid", load));
      check(code == done_code[first + 1],
            $sformatf("frame code %06b is the code %06b of the second DONE after the request",
                      code, done_code[first + 1]));
      check(done_slice[first + 1] == request_slice[request] && request_slice[request] > 0,
            $sformatf("the framed conversion is from slice %0d, selected at the request",
                      request_slice[request]));
      if (valid && request_slice[request] > 0) begin
        slice_frames[request_slice[request]]++;
        seen_code[code] = 1'b1;
      end
    end else begin
      check(!valid, $sformatf("the frame loaded at %0t is invalid", load));
      check(code == 6'd0, "an invalid frame carries 000000");
    end
  endtask

  // frame receiver
  bit   monitoring = 1'b0;
  event frame_seen;

  initial begin
    bit       valid;
    bit [5:0] code;
    real      load;
    forever begin
      @(negedge tck);
      if (monitoring && test === 1'b1 && rst_n === 1'b1 && tdo !== 1'b0) begin
        load = tck_rise[$];
        @(negedge tck) valid = tdo;
        for (int bit_index = 5; bit_index >= 0; bit_index--) @(negedge tck) code[bit_index] = tdo;
        check((^{valid, code}) !== 1'bx, "frame bits are known");
        judge(load, valid, code);
        ->frame_seen;
      end
    end
  end

  task automatic frames(input int count);
    repeat (count) @(frame_seen);
  endtask

  // Selects a slice in the track phase of CLK, so no conversion mixes two slices.
  task automatic select(input int slice_index);
    @(posedge clk) #1;
    tsel = slice_index[1:0];
    #1 check({ts4, ts3, ts2, ts1} === 4'b1 << slice_index,
             $sformatf("TSEL = %0d selects slice %0d alone", slice_index, slice_index + 1));
  endtask

  // reset

  task automatic reset(input int cycles);
    rst_n = 1'b0;
    #0.1 check_known("as reset is asserted");
    repeat (cycles) begin
      @(posedge tck) #0.1 check_known("in reset");
      @(negedge tck) check_known("in reset");
    end
    rst_n = 1'b1;
    repeat (2 * SLOT) @(negedge tck) check_known("after reset");
  endtask

  // CLK held in track from the first DONE after the next request until ticks TCK periods
  // after that request
  task automatic hold_after_request(input real ticks);
    real requested;
    @(posedge controller.request) requested = $realtime;
    @(posedge done);
    hold = 1'b1;
    #(ticks * TCK_PERIOD - ($realtime - requested));
    hold = 1'b0;
  endtask

  initial begin
    int  codes;
    $timeformat(-9, 3, " ns", 0);

    // reset with the converter and TCK running in test mode
    #1;
    fork
      reset(4);
      begin
        @(posedge rst_n) monitoring = 1'b1;
      end
    join

    // normal mode
    @(frame_seen);
    @(posedge clk) #1 test = 1'b0;
    repeat (2 * SLOT) @(negedge tck);
    @(posedge clk) #1 test = 1'b1;

    // each slice in turn
    for (int slice_index = 0; slice_index < 4; slice_index++) begin
      select(slice_index);
      frames(6);
    end

    // each slice held dead, then alive again
    for (int slice_index = 0; slice_index < 4; slice_index++) begin
      select(slice_index);
      hold = 1'b1;
      frames(3);
      hold = 1'b0;
      frames(2);
    end

    // acknowledges swept across the end of the slot
    // After the first DONE has registered the request, CLK is held and released later on
    // each trial, so the second DONE lands on every TCK cycle around the load.
    select(2);
    frames(2);
    for (int trial = 0; trial < TRIALS; trial++) begin
      hold_after_request(18 + 0.25 * trial);
      frames(3);
    end

    // acknowledges held past a load
    // One DONE is let through after the cancelled request, so its late acknowledge stays
    // high through the next slot.
    for (int trial = 0; trial < 4; trial++) begin
      hold_after_request(24.5 + 0.5 * trial);
      @(posedge done);
      hold = 1'b1;
      #(1.5 * SLOT * TCK_PERIOD);
      hold = 1'b0;
      frames(3);
    end

    // first DONE only, held into the next slot
    for (int trial = 0; trial < 2; trial++) begin
      hold_after_request(36 + 3 * trial);
      frames(3);
    end

    // reset while a request is pending
    @(posedge controller.request);
    repeat (3) @(posedge tck);
    #(0.3 * TCK_PERIOD);
    reset(2);
    frames(4);

    // back to normal mode
    @(frame_seen);
    @(posedge clk) #1 test = 1'b0;
    repeat (2 * SLOT) @(negedge tck);

    // coverage
    codes = 0;
    foreach (seen_code[i]) codes += seen_code[i];
    for (int slice_number = 1; slice_number <= 4; slice_number++)
      check(slice_frames[slice_number] >= 3,
            $sformatf("%0d valid frames from slice %0d", slice_frames[slice_number], slice_number));
    check(valid_frames >= 40, $sformatf("%0d valid frames", valid_frames));
    check(invalid_frames >= 12, $sformatf("%0d invalid frames", invalid_frames));
    check(codes >= 16, $sformatf("%0d distinct codes framed", codes));
    check(near_misses > 0, "an acknowledge came one TCK edge before a load");
    check(just_in_time > 0, "an acknowledge came two TCK edges before a load");
    check(cancelled_requests > 0, "a request was cancelled before its second DONE");
    check(normal_dones > 4, $sformatf("%0d DONEs checked in normal mode", normal_dones));
    check(ambiguous_frames <= 2, $sformatf("%0d frames left unjudged", ambiguous_frames));
    summary();
    $finish_and_return(failed != 0);
  end

  task automatic summary();
    $display("valid_frames = %0d", valid_frames);
    $display("invalid_frames = %0d", invalid_frames);
    $display("ambiguous_frames = %0d", ambiguous_frames);
    $display("near_misses = %0d", near_misses);
    $display("just_in_time = %0d", just_in_time);
    $display("cancelled_requests = %0d", cancelled_requests);
    $display("normal_checks = %0d", normal_checks);
    $display("passed = %0d", passed);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failed);
  endtask

  initial begin
    #2ms;
    check(1'b0, "the bench finished within its time limit");
    summary();
    $finish_and_return(1);
  end

endmodule
