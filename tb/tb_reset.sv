// phomap sequencer reset test
`timescale 1ns/1ps

module tb_reset;

  localparam real HALF_NS = 50.0;
  localparam int RESET_CYCLES = 3;
  localparam int IDLE_CYCLES = 8;
  localparam int OUTPUT_BITS = 1 + 16 + 1 + 16 + 1 + 16 + 1 + 16;

  logic clk = 1'b0;
  always #(HALF_NS) clk = ~clk;

  logic        rst_n = 1'b1;
  logic        req_valid = 1'b0, refresh_req = 1'b0;
  logic        req_write = 1'bx;
  logic [3:0]  req_row = 4'bxxxx;
  logic [15:0] req_data = 16'hxxxx, q = 16'hxxxx;
  logic        req_ready, rd_valid, re, wb;
  logic [15:0] rd_data, rsel, wsel, d;

  phomap_ctrl dut (.clk(clk), .rst_n(rst_n), .req_valid(req_valid), .req_ready(req_ready),
                   .req_row(req_row), .req_write(req_write), .req_data(req_data),
                   .refresh_req(refresh_req), .rd_data(rd_data), .rd_valid(rd_valid),
                   .rsel(rsel), .re(re), .wsel(wsel), .wb(wb), .d(d), .q(q));

  int samples = 0;
  bit [OUTPUT_BITS-1:0] unknown = '0;    // output bits found X or Z at any sample

  task automatic sample(input string when);
    logic [OUTPUT_BITS-1:0] bits;
    int found;
    bits = {req_ready, rd_data, rd_valid, rsel, re, wsel, wb, d};
    found = 0;
    for (int k = 0; k < OUTPUT_BITS; k = k + 1)
      if (bits[k] !== 1'b0 && bits[k] !== 1'b1) begin
        unknown[k] = 1'b1;
        found = found + 1;
      end
    samples = samples + 1;
    if (found > 0)
      $display("FAIL %s: %0d unknown output bits: req_ready %b rd_data %h rd_valid %b rsel %h re %b %s",
               when, found, req_ready, rd_data, rd_valid, rsel, re,
               $sformatf("wsel %h wb %b d %h", wsel, wb, d));
  endtask

  initial begin
    #10 rst_n = 1'b0;
    #1 sample("reset asserted, before any clock edge");
    for (int k = 0; k < RESET_CYCLES; k = k + 1) begin
      @(posedge clk) #1 sample($sformatf("reset, rising edge %0d", k + 1));
      @(negedge clk) #1 sample($sformatf("reset, falling edge %0d", k + 1));
    end
    #20 rst_n = 1'b1;
    for (int k = 0; k < IDLE_CYCLES; k = k + 1) begin
      @(posedge clk) #1 sample($sformatf("idle, rising edge %0d after release", k + 1));
      @(negedge clk) #1 sample($sformatf("idle, falling edge %0d after release", k + 1));
    end
    $display("reset output_bits = %0d", OUTPUT_BITS);
    $display("reset samples = %0d", samples);
    $display("reset unknowns = %0d", $countones(unknown));
    $display("reset done");
    $finish;
  end

endmodule
