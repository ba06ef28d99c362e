// model replay testbench
`timescale 1ns/1ps

module tb_replay;

  localparam real PERIOD_NS = 100.0;
  localparam real HOLD_NS = 1.5;

  reg clk = 1'b0;
  reg [15:0] rsel = 16'h0000, wsel = 16'h0000, d = 16'h0000;
  reg re = 1'b0, wb = 1'b0;
  wire [15:0] q;

  phomap_model dut (.clk(clk), .rsel(rsel), .re(re), .wsel(wsel), .wb(wb), .d(d), .q(q));

  string path, line, kind;
  int handle, found, cycle, read_row, write_row, watch;
  int unsigned data, write_back;
  real idle_ns, edge_ns;

  // one-hot select, none for a negative row
  function automatic [15:0] select(int row);
    return (row < 0) ? 16'h0000 : (16'h0001 << row);
  endfunction

  initial begin
    if (!$value$plusargs("stimulus=%s", path))
      $fatal(1, "tb_replay: no +stimulus=FILE");
    if (!$value$plusargs("watch=%d", watch))
      watch = 15;
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "tb_replay: cannot open %s", path);
    cycle = 0;
    #(PERIOD_NS / 2);

    // Each line is a cycle (read row, write row, data, write-back; -1 for none) or an idle time
    while ($fgets(line, handle) > 0) begin
      found = $sscanf(line, "%s", kind);
      if (found < 1 || kind.substr(0, 0) == "#")
        continue;
      if (kind == "idle") begin
        found = $sscanf(line, "%s %f", kind, idle_ns);
        if (found != 2)
          $fatal(1, "tb_replay: bad line %s", line);
        #(HOLD_NS);
        rsel = 16'h0000;
        re = 1'b0;
        #(idle_ns - HOLD_NS);
        continue;
      end
      found = $sscanf(line, "%s %d %d %h %d", kind, read_row, write_row, data, write_back);
      if (found != 5 || kind != "cycle")
        $fatal(1, "tb_replay: bad line %s", line);

      // read side, launched from the falling edge before the cycle
      #(HOLD_NS);
      rsel = select(read_row);
      re = (read_row >= 0);
      #(PERIOD_NS / 2 - HOLD_NS - 5.0);
      if (cycle > 0) begin
        dut.hold(watch * 16);
        dut.hold(watch * 16 + 1);
        $display("late %0d time %.4f sn0 %.6f sn1 %.6f", cycle - 1, $realtime, dut.sn[watch * 16], dut.sn[watch * 16 + 1]);
      end
      #(5.0);

      // rising edge; write side launched after it
      clk = 1'b1;
      edge_ns = $realtime;
      #(HOLD_NS);
      wsel = select(write_row);
      d = data[15:0];
      wb = write_back[0];
      #(5.0 - HOLD_NS);
      dut.hold(watch * 16);
      dut.hold(watch * 16 + 1);
      $display("early %0d time %.4f sn0 %.6f sn1 %.6f", cycle, $realtime, dut.sn[watch * 16], dut.sn[watch * 16 + 1]);
      #(PERIOD_NS / 2 - 10.0);
      dut.hold(watch * 16);
      dut.hold(watch * 16 + 1);
      $display("cycle %0d edge %.4f q %h dv0 %.4f dv1 %.4f access0 %.4f access1 %.4f strobe %.4f sn0 %.6f sn1 %.6f",
               cycle, edge_ns, q, dut.dv_mv[0], dut.dv_mv[1], dut.access_ns[0], dut.access_ns[1],
               dut.strobe_ns, dut.sn[watch * 16], dut.sn[watch * 16 + 1]);
      #(5.0);

      // falling edge opens the write phase
      clk = 1'b0;
      cycle = cycle + 1;
    end
    $display("replay done %0d", cycle);
    $finish;
  end

endmodule
