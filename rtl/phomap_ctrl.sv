// phomap refresh sequencer

// Outputs change at their launching edges here. The flow's hold repair, against the output hold
// constraints of flow/constraint.sdc, delays them past the macro's 1.5 ns hold time.
module phomap_ctrl (
  input  logic        clk, rst_n,
  input  logic        req_valid,
  output logic        req_ready,
  input  logic [3:0]  req_row,
  input  logic        req_write,
  input  logic [15:0] req_data,
  input  logic        refresh_req,
  output logic [15:0] rd_data,
  output logic        rd_valid,
  output logic [15:0] rsel, output logic re,
  output logic [15:0] wsel, output logic wb, output logic [15:0] d,
  input  logic [15:0] q);

  // the refresh pointer counts 0 to LAST_ROW and wraps to 0
  localparam logic [3:0] LAST_ROW = 4'd15;

  // Refresh requests arrive one a cycle at most and a pending one takes the very next slot, so the
  // count never passes 1 as written; the two bits and the saturation keep a request from being
  // lost should the slot rule change.
  localparam logic [1:0] PENDING_MAX = 2'd3;

  // slot kinds
  localparam logic [1:0] IDLE = 2'd0, READ = 2'd1, WRITE = 2'd2, REFRESH = 2'd3;

  // row decoder, 4-bit row to one-hot select
  function automatic logic [15:0] decode(input logic [3:0] row);
    decode = 16'h0001 << row;
  endfunction

  logic        active;       // high from the first rising edge after reset
  logic [1:0]  pending;      // refresh requests not yet served
  logic [3:0]  pointer;      // next row to refresh
  logic [1:0]  slot;         // the slot the macro carries out in this cycle
  logic [3:0]  slot_row;
  logic [15:0] slot_data;
  logic        user_read;    // the read phase that RSEL and RE now select belongs to a user read
  logic        captured;     // q_captured holds Q of a user read, for the next rising edge
  logic [15:0] q_captured;

  logic take_refresh, accept;
  logic [1:0] pending_next;

  assign take_refresh = active && (pending != 2'd0);
  assign req_ready = active && (pending == 2'd0);
  assign accept = req_valid && req_ready;

  always_comb begin
    pending_next = pending;
    if (take_refresh)
      pending_next = pending_next - 2'd1;
    if (refresh_req && pending_next != PENDING_MAX)
      pending_next = pending_next + 2'd1;
  end

  // Rising edge: slot, pointer and the write phase of the slot taken at the previous edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active <= 1'b0;
      pending <= 2'd0;
      pointer <= 4'd0;
      slot <= IDLE;
      slot_row <= 4'd0;
      slot_data <= 16'h0000;
      wsel <= 16'h0000;
      wb <= 1'b0;
      d <= 16'h0000;
      rd_data <= 16'h0000;
      rd_valid <= 1'b0;
    end else begin
      active <= 1'b1;
      pending <= pending_next;

      if (take_refresh) begin
        slot <= REFRESH;
        slot_row <= pointer;
        pointer <= (pointer == LAST_ROW) ? 4'd0 : pointer + 4'd1;
      end else if (accept) begin
        slot <= req_write ? WRITE : READ;
        slot_row <= req_row;
        if (req_write)
          slot_data <= req_data;
      end else
        slot <= IDLE;

      // write phase of the slot taken at the previous edge; D holds its last value otherwise
      wsel <= (slot == WRITE || slot == REFRESH) ? decode(slot_row) : 16'h0000;
      wb <= (slot == REFRESH);
      if (slot == WRITE)
        d <= slot_data;

      // data of a user read, captured at the last falling edge
      rd_valid <= captured;
      if (captured)
        rd_data <= q_captured;
    end
  end

  // Falling edge: the read phase of the slot taken at the last rising edge, and Q of the read
  // strobed at the last rising edge. Q is taken here, over 40 ns after it is valid, because the
  // macro holds it only until its next strobe.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rsel <= 16'h0000;
      re <= 1'b0;
      user_read <= 1'b0;
      captured <= 1'b0;
      q_captured <= 16'h0000;
    end else begin
      captured <= user_read;
      if (user_read)
        q_captured <= q;
      rsel <= (slot == READ || slot == REFRESH) ? decode(slot_row) : 16'h0000;
      re <= (slot == READ || slot == REFRESH);
      user_read <= (slot == READ);
    end
  end

endmodule
