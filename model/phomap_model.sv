// phomap real-number model
`timescale 1ns/1ps

module phomap_model (
  input  wire        clk,
  input  wire [15:0] rsel,
  input  wire        re,
  input  wire [15:0] wsel,
  input  wire        wb,
  input  wire [15:0] d,
  output reg  [15:0] q
);

  localparam int ROWS = 16;
  localparam int COLUMNS = 16;
  localparam int CELLS = ROWS * COLUMNS;
  localparam int LEVELS_MAX = 64;
  localparam real STEP_V = 0.01;

  // supply and timing, from the leaf blocks
  real vdd;
  real t_clkp_ns;      // CLK to CLKP, timing block
  real t_rwl_ns;       // CLKP to RWL, rwl_driver with its row load
  real t_iso_ns;       // dummy bitline at its trip level to ISO, timing block
  real t_sae_ns;       // dummy bitline at its trip level to SAE, timing block
  real t_latch_ns;     // SAE to Q at the reference input difference, sense_amp
  real tau_ns;         // regeneration time constant, sense_amp
  real dv_latch_mv;    // reference input difference of t_latch_ns

  // bitlines, from the column's devices and the cells' read currents
  real c_rbl_ff, c_refbl_ff, c_dbl_ff;
  real i_ref_ua;       // replica cell holding a fresh 1, bitline at VDD
  real i_dbl_ua;       // the dummy bitline's reading cells together
  real v_trip_dbl;     // dummy bitline level that trips the strobe
  real band_mv;        // offset band: a smaller input difference reads X

  // storage node, from the cell
  real v_one, v_zero;  // SN as the write closes
  real k_wbl;          // SN step for each volt of WBL swing on a held cell

  // read current against SN (uA)
  int  read_levels;
  real read_v [0:LEVELS_MAX-1];
  real read_i [0:LEVELS_MAX-1];

  // leakage into SN (fA, SN moves as i/C) and SN capacitance (fF), with WBL high and low
  int  leak_levels;
  real leak_v [0:LEVELS_MAX-1];
  real leak_i_high [0:LEVELS_MAX-1];
  real leak_c_high [0:LEVELS_MAX-1];
  real leak_i_low [0:LEVELS_MAX-1];
  real leak_c_low [0:LEVELS_MAX-1];

  // array state
  real sn [0:CELLS-1];
  real sn_time [0:CELLS-1];
  reg  unknown [0:CELLS-1];
  reg  [15:0] wbl;
  reg  [15:0] wbl_unknown;

  // last read, for benches
  real dv_mv [0:COLUMNS-1];
  real access_ns [0:COLUMNS-1];
  real wordline_ns;
  real strobe_ns;
  real isolate_ns;

  // write of this cycle, closed by the next rising edge
  reg  [15:0] write_rows;
  reg  [15:0] write_data;
  reg  [15:0] write_unknown;

  // Parameter file

  function automatic int table_index(string name, int index, int levels);
    if (index < 0 || index >= LEVELS_MAX)
      $fatal(1, "phomap_model: %s index %0d outside 0 to %0d", name, index, LEVELS_MAX - 1);
    return (index + 1 > levels) ? index + 1 : levels;
  endfunction

  task automatic load_parameters;
    string path, line, name;
    int handle, found, index, scalars;
    real first, second, third, fourth, value;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "phomap_model: no +model_params=FILE");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "phomap_model: cannot open %s", path);
    read_levels = 0;
    leak_levels = 0;
    scalars = 0;
    while ($fgets(line, handle) > 0) begin
      found = $sscanf(line, "%s", name);
      if (found < 1 || name.substr(0, 0) == "#")
        continue;
      if (name == "read") begin
        found = $sscanf(line, "%s %d %f %f", name, index, first, second);
        if (found != 4)
          $fatal(1, "phomap_model: bad line in %s: %s", path, line);
        read_levels = table_index(name, index, read_levels);
        read_v[index] = first;
        read_i[index] = second;
      end else if (name == "leak") begin
        found = $sscanf(line, "%s %d %f %f %f %f %f", name, index, first, second, third, fourth, value);
        if (found != 7)
          $fatal(1, "phomap_model: bad line in %s: %s", path, line);
        leak_levels = table_index(name, index, leak_levels);
        leak_v[index] = first;
        leak_i_high[index] = second;
        leak_c_high[index] = third;
        leak_i_low[index] = fourth;
        leak_c_low[index] = value;
      end else begin
        found = $sscanf(line, "%s %f", name, value);
        if (found != 2)
          $fatal(1, "phomap_model: bad line in %s: %s", path, line);
        scalars = scalars + 1;
        if (name == "vdd") vdd = value;
        else if (name == "t_clkp_ns") t_clkp_ns = value;
        else if (name == "t_rwl_ns") t_rwl_ns = value;
        else if (name == "t_iso_ns") t_iso_ns = value;
        else if (name == "t_sae_ns") t_sae_ns = value;
        else if (name == "t_latch_ns") t_latch_ns = value;
        else if (name == "tau_ns") tau_ns = value;
        else if (name == "dv_latch_mv") dv_latch_mv = value;
        else if (name == "c_rbl_ff") c_rbl_ff = value;
        else if (name == "c_refbl_ff") c_refbl_ff = value;
        else if (name == "c_dbl_ff") c_dbl_ff = value;
        else if (name == "i_ref_ua") i_ref_ua = value;
        else if (name == "i_dbl_ua") i_dbl_ua = value;
        else if (name == "v_trip_dbl") v_trip_dbl = value;
        else if (name == "band_mv") band_mv = value;
        else if (name == "v_one") v_one = value;
        else if (name == "v_zero") v_zero = value;
        else if (name == "k_wbl") k_wbl = value;
        else begin
          $display("phomap_model: unknown parameter %s in %s", name, path);
          scalars = scalars - 1;
        end
      end
    end
    $fclose(handle);
    if (scalars != 18)
      $fatal(1, "phomap_model: %s gives %0d of the 18 scalar parameters", path, scalars);
    if (read_levels < 2 || leak_levels < 2)
      $fatal(1, "phomap_model: %s gives %0d read and %0d leakage levels", path, read_levels, leak_levels);
  endtask

  // Tables

  function automatic real read_current(real level);
    int k;
    if (level <= read_v[0])
      return read_i[0];
    for (k = 0; k < read_levels - 1; k = k + 1)
      if (level <= read_v[k + 1])
        return read_i[k] + (read_i[k + 1] - read_i[k]) * (level - read_v[k]) / (read_v[k + 1] - read_v[k]);
    return read_i[read_levels - 1];
  endfunction

  // SN slope in V/s; the current is exponential in the level between levels of one sign
  function automatic real slope(real level, bit high);
    int k;
    real share, first, second, current, capacitance;

    // start from the level's place on an even ladder, then step to the right interval
    k = $rtoi((level - leak_v[0]) / (leak_v[1] - leak_v[0]));
    if (k < 0) k = 0;
    if (k > leak_levels - 2) k = leak_levels - 2;
    while (k > 0 && level < leak_v[k]) k = k - 1;
    while (k < leak_levels - 2 && level > leak_v[k + 1]) k = k + 1;

    share = (level - leak_v[k]) / (leak_v[k + 1] - leak_v[k]);
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    first = high ? leak_i_high[k] : leak_i_low[k];
    second = high ? leak_i_high[k + 1] : leak_i_low[k + 1];
    if (first * second > 0.0)
      current = first * $pow(second / first, share);
    else
      current = first + share * (second - first);
    capacitance = high ? leak_c_high[k] + share * (leak_c_high[k + 1] - leak_c_high[k])
                       : leak_c_low[k] + share * (leak_c_low[k + 1] - leak_c_low[k]);
    return current / capacitance;
  endfunction

  // Hold: follow the leakage law from the cell's last event to now
  task automatic hold(int site);
    real remaining, rate, middle_rate, step, next, next_rate;
    bit high;
    remaining = ($realtime - sn_time[site]) * 1e-9;
    sn_time[site] = $realtime;
    if (unknown[site] || wbl_unknown[site % COLUMNS])
      return;
    high = wbl[site % COLUMNS];
    while (remaining > 0.0) begin
      rate = slope(sn[site], high);
      if (rate == 0.0)
        return;

      // midpoint steps of at most STEP_V, stopping where the slope changes sign
      step = STEP_V / (rate > 0.0 ? rate : -rate);
      if (step > remaining)
        step = remaining;
      middle_rate = slope(sn[site] + rate * step / 2.0, high);
      if (middle_rate * rate <= 0.0)
        middle_rate = rate;
      next = sn[site] + middle_rate * step;
      next_rate = slope(next, high);
      if (next_rate * rate < 0.0) begin
        sn[site] = sn[site] + (next - sn[site]) * rate / (rate - next_rate);
        return;
      end
      sn[site] = next;
      remaining = remaining - step;
    end
  endtask

  // Read: the equations of one read phase

  // bitline drop in V after development for the given ns
  function automatic real drop(real current_ua, real capacitance_ff, real time_ns);
    real value;
    value = current_ua * time_ns / capacitance_ff;
    return (value > vdd) ? vdd : value;
  endfunction

  task automatic read_row(int row);
    real develop_ns, difference, delay;
    reg value;
    wordline_ns = t_clkp_ns + t_rwl_ns;
    strobe_ns = wordline_ns + c_dbl_ff * (vdd - v_trip_dbl) / i_dbl_ua;
    isolate_ns = strobe_ns + t_iso_ns;
    develop_ns = isolate_ns - wordline_ns;
    for (int column = 0; column < COLUMNS; column = column + 1) begin
      hold(row * COLUMNS + column);
      difference = drop(read_current(sn[row * COLUMNS + column]), c_rbl_ff, develop_ns)
                 - drop(i_ref_ua, c_refbl_ff, develop_ns);
      dv_mv[column] = 1000.0 * difference;
      if (unknown[row * COLUMNS + column] || (dv_mv[column] < band_mv && dv_mv[column] > -band_mv)) begin
        value = 1'bx;
        difference = band_mv / 1000.0;
      end else
        value = (difference > 0.0);
      if (difference < 0.0)
        difference = -difference;
      delay = strobe_ns + t_sae_ns + t_latch_ns + tau_ns * $ln(dv_latch_mv / (1000.0 * difference));
      access_ns[column] = delay - wordline_ns;
      q[column] <= #(delay) value;
    end
  endtask

  task automatic read_unselected;
    for (int column = 0; column < COLUMNS; column = column + 1) begin
      dv_mv[column] = 0.0;
      q[column] <= #(t_clkp_ns + t_rwl_ns) 1'bx;
    end
  endtask

  // Write: close last cycle's write, set WBL for this one

  task automatic close_write;
    int site;
    for (int row = 0; row < ROWS; row = row + 1)
      if (write_rows[row])
        for (int column = 0; column < COLUMNS; column = column + 1) begin
          site = row * COLUMNS + column;
          sn_time[site] = $realtime;
          unknown[site] = write_unknown[column];
          sn[site] = write_data[column] ? v_one : v_zero;
        end
    write_rows = 16'h0000;
  endtask

  task automatic drive_bitline(int column, reg value);
    int site;
    real swing;
    if (value === 1'bx || value === 1'bz) begin
      for (int row = 0; row < ROWS; row = row + 1)
        hold(row * COLUMNS + column);
      wbl_unknown[column] = 1'b1;
      return;
    end
    if (!wbl_unknown[column] && wbl[column] == value)
      return;

    // hold every site of the column under the old level, then couple the swing onto the held ones
    swing = wbl_unknown[column] ? 0.0 : (value ? vdd : -vdd);
    for (int row = 0; row < ROWS; row = row + 1) begin
      site = row * COLUMNS + column;
      hold(site);
      if (!write_rows[row])
        sn[site] = sn[site] + k_wbl * swing;
    end
    wbl[column] = value;
    wbl_unknown[column] = 1'b0;
  endtask

  // Start up with every site empty and WBL low
  initial begin
    load_parameters;
    for (int site = 0; site < CELLS; site = site + 1) begin
      sn[site] = v_zero;
      sn_time[site] = 0.0;
      unknown[site] = 1'b1;
    end
    wbl = 16'h0000;
    wbl_unknown = 16'h0000;
    write_rows = 16'h0000;
    q = 16'hxxxx;
  end

  // Read phase
  always @(posedge clk) begin
    close_write;
    if (re === 1'b1) begin
      if (!$isunknown(rsel) && rsel != 16'h0000 && (rsel & (rsel - 16'h0001)) == 16'h0000) begin
        for (int row = 0; row < ROWS; row = row + 1)
          if (rsel[row])
            read_row(row);
      end else
        read_unselected;
    end else if (re !== 1'b0)
      read_unselected;
  end

  // Write phase
  always @(negedge clk) begin : write_phase
    reg [15:0] value;
    value = (wb === 1'b1) ? q : (wb === 1'b0) ? d : 16'hxxxx;
    if ($isunknown(wsel)) begin
      write_rows = 16'hffff;
      value = 16'hxxxx;
    end else
      write_rows = wsel;
    for (int column = 0; column < COLUMNS; column = column + 1) begin
      write_data[column] = (value[column] === 1'b1);
      write_unknown[column] = (value[column] !== 1'b0 && value[column] !== 1'b1);
      drive_bitline(column, value[column]);
    end
  end

endmodule
