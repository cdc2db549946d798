task automatic check(input bit condition, input string what);
  if (condition) passed++;
  else begin
    failed++;
    $display("FAIL at %0t: %s", $realtime, what);
  end
endtask

task automatic check_known(input string when);
  int unknown;
  unknown = (ts1 !== 1'b0 && ts1 !== 1'b1) + (ts2 !== 1'b0 && ts2 !== 1'b1)
          + (ts3 !== 1'b0 && ts3 !== 1'b1) + (ts4 !== 1'b0 && ts4 !== 1'b1)
          + (tdo !== 1'b0 && tdo !== 1'b1);
  reset_unknowns += unknown;
  check(unknown == 0, {"outputs are known ", when});
endtask
