module test_ctrl (
  input  logic       TEST,
  input  logic [1:0] TSEL,
  input  logic       TCK,
  input  logic       RST_N,
  input  logic       DONE,
  input  logic [5:0] D,
  output logic       TS1,
  output logic       TS2,
  output logic       TS3,
  output logic       TS4,
  output logic       TDO
);

  // slice select
  assign TS1 = TEST & (TSEL == 2'd0);
  assign TS2 = TEST & (TSEL == 2'd1);
  assign TS3 = TEST & (TSEL == 2'd2);
  assign TS4 = TEST & (TSEL == 2'd3);

  // DONE side
  // The handshake state steps 00, 10, 11, 01 and back, one bit per DONE edge, so the TCK
  // side can synchronise both bits separately. The request is registered by one DONE edge
  // before the code is captured at the next, because it arrives asynchronously.
  // Every DONE-side flop takes the falling edge (the next track phase). D changes together
  // with the rising edge, at the sixth decision, and then holds until the next sixth decision.
  logic       request;
  logic       seen;
  logic       acknowledge;
  logic [5:0] code;

  always_ff @(negedge DONE or negedge RST_N)
    if (!RST_N) begin
      seen        <= 1'b0;
      acknowledge <= 1'b0;
    end else begin
      seen        <= acknowledge ? seen & request : seen | request;
      acknowledge <= seen;
    end

  always_ff @(negedge DONE)
    if (seen && !acknowledge)
      code <= D;

  // TCK side
  // A frame slot is 32 TCK cycles. The request is raised from cycle 8 once the DONE side is
  // idle, and a request without an acknowledge by the end of the slot is cancelled, so the
  // slot sends a frame with valid = 0 and data 000000.
  logic       active_n;
  logic [1:0] seen_sync;
  logic [1:0] acknowledge_sync;
  logic [4:0] cycle;
  logic [7:0] frame;
  logic       load;
  logic       valid;
  logic       idle;

  assign active_n = RST_N & TEST;
  assign load     = &cycle;
  assign valid    = request & acknowledge_sync[1];
  assign idle     = !seen_sync[1] && !acknowledge_sync[1];
  assign TDO      = frame[7];

  always_ff @(posedge TCK or negedge active_n)
    if (!active_n) begin
      seen_sync        <= 2'b00;
      acknowledge_sync <= 2'b00;
      cycle            <= 5'd0;
      request          <= 1'b0;
      frame            <= 8'd0;
    end else begin
      seen_sync        <= {seen_sync[0], seen};
      acknowledge_sync <= {acknowledge_sync[0], acknowledge};
      cycle            <= cycle + 5'd1;
      if (load) begin
        request <= 1'b0;
        frame   <= {1'b1, valid, valid ? code : 6'd0};
      end else begin
        request <= request | (cycle[4] | cycle[3]) & idle;
        frame   <= {frame[6:0], 1'b0};
      end
    end

endmodule
