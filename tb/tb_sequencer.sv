// phomap sequencer testbench
`timescale 1ns/1ps

module tb_sequencer;

  localparam real HALF_NS = 50.0;                       // 10 MHz
  localparam real T_H_NS = 1.5;                         // the macro's hold: the least delay it allows
  localparam int REFRESH_CYCLES = 5;                    // 500 ns
  localparam int AGE_LIMIT = 16 * REFRESH_CYCLES + 1;   // most cycles from a row's write to its next
  localparam int LATENCY = 2;                           // rising edges from acceptance to rd_valid
  localparam int PERIODS = 8;                           // delay periods replayed on each image
  localparam int HOLD_CYCLES = 15000;                   // 1.5 ms of refresh alone, unless +hold_cycles=N
  localparam int WAIT_LIMIT = 4;                        // cycles a request may wait for req_ready
  localparam int IMAGES_MAX = 16;
  localparam int OBJECTS_MAX = 16;
  localparam int EVENTS_MAX = 64;
  localparam int CYCLE_LIMIT = 20000;                   // the run less the hold, by count

  // Centroid tolerance: a CENTRE flag at STATE cell (r, c) stands at the pixel corner (r + 0.5,
  // c + 0.5). It matches an object whose true centroid, the mean row and column of its pixels, is
  // within one pixel of it in both row and column. An object that no flag matches is a miss, and
  // a flag that matches no object is a stray; each is a failed check.
  localparam real TOLERANCE = 1.0;

  // Clock, reset and the sequencer

  logic clk = 1'b0;
  always #(HALF_NS) clk = ~clk;

  logic        rst_n = 1'b1;
  logic        req_valid = 1'b0, req_write = 1'b0, refresh_req = 1'b0;
  logic [3:0]  req_row = 4'd0;
  logic [15:0] req_data = 16'h0000;
  logic        req_ready, rd_valid, re, wb;
  logic [15:0] rd_data, rsel, wsel, d, q;

  phomap_ctrl dut (.clk(clk), .rst_n(rst_n), .req_valid(req_valid), .req_ready(req_ready),
                   .req_row(req_row), .req_write(req_write), .req_data(req_data),
                   .refresh_req(refresh_req), .rd_data(rd_data), .rd_valid(rd_valid),
                   .rsel(rsel), .re(re), .wsel(wsel), .wb(wb), .d(d), .q(q));

  // The macro's inputs lag the sequencer's outputs by the hold time, a transport delay

  logic [15:0] rsel_m, wsel_m, d_m;
  logic        re_m, wb_m;
  always @(rsel) rsel_m <= #(T_H_NS) rsel;
  always @(re) re_m <= #(T_H_NS) re;
  always @(wsel) wsel_m <= #(T_H_NS) wsel;
  always @(wb) wb_m <= #(T_H_NS) wb;
  always @(d) d_m <= #(T_H_NS) d;

  phomap_model model (.clk(clk), .rsel(rsel_m), .re(re_m), .wsel(wsel_m), .wb(wb_m), .d(d_m), .q(q));

  // Counts

  int failures = 0;
  int checks = 0;
  int refreshes = 0;
  int cycles = 0;
  int hold_cycles = HOLD_CYCLES;

  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL %s", message);
  endtask

  // CHECK counts a check and formats its message only when it fails
  `define CHECK(good, message) begin checks = checks + 1; if (!(good)) fail(message); end

  function automatic bit one_hot(input logic [15:0] word);
    return !$isunknown(word) && word != 16'h0000 && (word & (word - 16'h0001)) == 16'h0000;
  endfunction

  function automatic int row_of(input logic [15:0] word);
    for (int row = 0; row < 16; row = row + 1)
      if (word[row])
        return row;
    return -1;
  endfunction

  // Refresh requests: a one-cycle pulse sampled at every REFRESH_CYCLES-th rising edge

  bit running = 1'b0;
  int edges = 0;                // rising edges since reset was released
  int extra_refresh = -1;       // an edge at which the bench samples one more request

  always @(negedge clk)
    refresh_req <= running && ((edges + 1) % REFRESH_CYCLES == 0 || edges + 1 == extra_refresh);

  // The bench's copy of what each row should hold, set as each write is accepted

  logic [15:0] expected [0:15];
  bit          known [0:15];

  // Reads in flight, by the edge at whose sampling their rd_valid is due (acceptance + LATENCY + 1)
  bit          due [0:3];
  int          due_row [0:3];
  logic [15:0] due_word [0:3];
  logic [15:0] returned [0:15];
  int          returns = 0;

  // Rising edge: this block reads every signal as it was before the edge, as the flops sample it
  logic [15:0] last_rd_data;
  int          read_row = -1;    // row the model strobes at this edge
  int          refresh_row = -1; // the last row written back with WB

  always @(posedge clk) begin : rising
    int slot;
    if (running) begin
      edges = edges + 1;
      cycles = cycles + 1;
      if (cycles > CYCLE_LIMIT + hold_cycles)
        $fatal(1, "tb_sequencer: time-out after %0d cycles", cycles);

      // read port at the model
      `CHECK(re_m === 1'b0 || re_m === 1'b1, $sformatf("edge %0d: RE is %b", edges, re_m));
      if (re_m === 1'b1) begin
        `CHECK(one_hot(rsel_m), $sformatf("edge %0d: RE with RSEL %h, not one-hot", edges, rsel_m));
        read_row = row_of(rsel_m);
      end else begin
        `CHECK(rsel_m === 16'h0000, $sformatf("edge %0d: RSEL %h without RE", edges, rsel_m));
        read_row = -1;
      end

      // rd_valid and rd_data of the read accepted LATENCY + 1 edges ago
      slot = edges % 4;
      `CHECK(rd_valid === due[slot],
            $sformatf("edge %0d: rd_valid %b, expected %b", edges, rd_valid, due[slot]));
      if (due[slot] && rd_valid === 1'b1) begin
        `CHECK(rd_data === due_word[slot], $sformatf("edge %0d: read of row %0d gave %h, expected %h",
                                                    edges, due_row[slot], rd_data, due_word[slot]));
        returned[due_row[slot]] = rd_data;
        returns = returns + 1;
      end
      if (rd_valid !== 1'b1 && edges > 1)
        `CHECK(rd_data === last_rd_data, $sformatf("edge %0d: rd_data changed from %h to %h without rd_valid",
                                                  edges, last_rd_data, rd_data));
      last_rd_data = rd_data;
      due[slot] = 1'b0;

      // the request port
      `CHECK(req_ready === 1'b0 || req_ready === 1'b1, $sformatf("edge %0d: req_ready is %b", edges, req_ready));
      if (req_valid && req_ready === 1'b1) begin
        if (req_write) begin
          expected[req_row] = req_data;
          known[req_row] = 1'b1;
        end else begin
          `CHECK(known[req_row], $sformatf("edge %0d: the bench reads row %0d before writing it", edges, req_row));
          slot = (edges + LATENCY + 1) % 4;
          due[slot] = 1'b1;
          due_row[slot] = req_row;
          due_word[slot] = expected[req_row];
        end
      end
    end
  end

  // Falling edge: the write phase at the model, and the refresh age of every row
  int age [0:15];
  bit late [0:15];

  always @(negedge clk) begin : falling
    if (running) begin
      `CHECK(!$isunknown(wsel_m) && (wsel_m == 16'h0000 || one_hot(wsel_m)),
            $sformatf("edge %0d: WSEL %h is neither idle nor one-hot", edges, wsel_m));
      `CHECK(wb_m === 1'b0 || wb_m === 1'b1, $sformatf("edge %0d: WB is %b", edges, wb_m));
      if (wb_m === 1'b1) begin
        // a refresh writes back the row read in the same cycle
        `CHECK(one_hot(wsel_m) && read_row >= 0 && wsel_m === 16'h0001 << read_row,
              $sformatf("edge %0d: write-back to WSEL %h after a read of row %0d", edges, wsel_m, read_row));
        refreshes = refreshes + 1;
        refresh_row = row_of(wsel_m);
      end else if (wsel_m != 16'h0000)
        `CHECK(!$isunknown(d_m), $sformatf("edge %0d: write of D %h", edges, d_m));
      for (int row = 0; row < 16; row = row + 1) begin
        if (wsel_m[row] === 1'b1)
          age[row] = 0;
        else begin
          age[row] = age[row] + 1;
          if (age[row] >= AGE_LIMIT && !late[row]) begin
            late[row] = 1'b1;
            `CHECK(1'b0, $sformatf("edge %0d: row %0d unwritten for %0d cycles", edges, row, age[row]));
          end
        end
        if (age[row] == 0)
          late[row] = 1'b0;
      end
    end
  end

  // Requests: each task starts and ends at a falling edge

  task automatic request(input bit write, input int row, input logic [15:0] word);
    int waited;
    req_valid = 1'b1;
    req_write = write;
    req_row = row[3:0];
    req_data = word;
    waited = 0;
    while (req_ready !== 1'b1 && waited < WAIT_LIMIT) begin
      @(negedge clk);
      waited = waited + 1;
    end
    if (req_ready !== 1'b1)
      $fatal(1, "tb_sequencer: time-out, req_ready low for %0d cycles", WAIT_LIMIT);
    @(negedge clk);
    req_valid = 1'b0;
  endtask

  // read every row, back to back, and wait for the data
  task automatic read_all;
    int waited;
    returns = 0;
    for (int row = 0; row < 16; row = row + 1)
      request(1'b0, row, 16'h0000);
    waited = 0;
    while (returns < 16 && waited < LATENCY + 2) begin
      @(negedge clk);
      waited = waited + 1;
    end
    if (returns < 16)
      $fatal(1, "tb_sequencer: time-out, %0d of 16 reads returned", returns);
  endtask

  task automatic wait_cycles(input int count);
    for (int k = 0; k < count; k = k + 1)
      @(negedge clk);
  endtask

  // Images and their objects

  logic [15:0] image [0:15];            // bit c of row r: pixel (r, c) belongs to an object
  string       image_name;
  int          objects;
  real         object_row [0:OBJECTS_MAX-1];
  real         object_column [0:OBJECTS_MAX-1];
  int          object_pixels [0:OBJECTS_MAX-1];

  function automatic bit pixel(input int r, input int c);
    return (r >= 0 && r < 16 && c >= 0 && c < 16) ? image[r][c] : 1'b0;
  endfunction

  // true centroids: label 4-connected objects by spreading the smallest pixel number
  task automatic find_objects;
    int label [0:255];
    int lowest, count;
    bit changed;
    for (int site = 0; site < 256; site = site + 1)
      label[site] = pixel(site / 16, site % 16) ? site : -1;
    changed = 1'b1;
    for (int pass = 0; pass < 256 && changed; pass = pass + 1) begin
      changed = 1'b0;
      for (int site = 0; site < 256; site = site + 1)
        if (label[site] >= 0) begin
          lowest = label[site];
          if (site % 16 > 0 && label[site - 1] >= 0 && label[site - 1] < lowest) lowest = label[site - 1];
          if (site % 16 < 15 && label[site + 1] >= 0 && label[site + 1] < lowest) lowest = label[site + 1];
          if (site >= 16 && label[site - 16] >= 0 && label[site - 16] < lowest) lowest = label[site - 16];
          if (site < 240 && label[site + 16] >= 0 && label[site + 16] < lowest) lowest = label[site + 16];
          if (lowest != label[site]) begin
            label[site] = lowest;
            changed = 1'b1;
          end
        end
    end
    if (changed)
      $fatal(1, "tb_sequencer: object labels of %s did not settle", image_name);
    objects = 0;
    for (int site = 0; site < 256; site = site + 1)
      if (label[site] == site) begin
        if (objects == OBJECTS_MAX)
          $fatal(1, "tb_sequencer: %s has more than %0d objects", image_name, OBJECTS_MAX);
        object_row[objects] = 0.0;
        object_column[objects] = 0.0;
        count = 0;
        for (int other = 0; other < 256; other = other + 1)
          if (label[other] == site) begin
            object_row[objects] = object_row[objects] + other / 16;
            object_column[objects] = object_column[objects] + other % 16;
            count = count + 1;
          end
        object_row[objects] = object_row[objects] / count;
        object_column[objects] = object_column[objects] / count;
        object_pixels[objects] = count;
        objects = objects + 1;
      end
  endtask

  // Contour reduction. STATE cell (r, c) stands at the corner below and right of pixel (r, c),
  // between pixels r and r + 1 and columns c and c + 1, as the processing sits at pixel corners.

  logic [15:0] threshold [0:15];
  logic [15:0] contour [0:15];
  logic [15:0] state [0:15];            // this period's STATE, as read from the model
  logic [15:0] centre [0:15];           // CENTRE, held in the bench
  int          event_count;
  int          event_row [0:EVENTS_MAX-1];
  int          event_column [0:EVENTS_MAX-1];
  int          event_period [0:EVENTS_MAX-1];

  logic [15:0] next_state [0:15];       // the next period's STATE, to be written

  // STATE and CENTRE of a cell, unset outside the tile
  function automatic bit s_at(input int r, input int c);
    return (r >= 0 && r < 16 && c >= 0 && c < 16) ? state[r][c] === 1'b1 : 1'b0;
  endfunction

  function automatic bit c_at(input int r, input int c);
    return (r >= 0 && r < 16 && c >= 0 && c < 16) ? centre[r][c] === 1'b1 : 1'b0;
  endfunction

  // THRESHOLD and CONTOUR of a binary image. THRESHOLD: the 2 x 2 average of (1) over the corner's
  // pixels past one half, so three or four of them in an object; a binary image needs no
  // wide-field average (2) to compare with. CONTOUR (3): not THRESHOLD, and at least two of the
  // four edges between the corner's pixels (above, below, left and right of the corner).
  task automatic image_planes;
    int filled, edges_in;
    bit top_left, top_right, bottom_left, bottom_right;
    for (int r = 0; r < 16; r = r + 1)
      for (int c = 0; c < 16; c = c + 1) begin
        top_left = pixel(r, c);
        top_right = pixel(r, c + 1);
        bottom_left = pixel(r + 1, c);
        bottom_right = pixel(r + 1, c + 1);
        filled = top_left + top_right + bottom_left + bottom_right;
        edges_in = (top_left != top_right) + (bottom_left != bottom_right)
                 + (top_left != bottom_left) + (top_right != bottom_right);
        threshold[r][c] = (filled >= 3);
        contour[r][c] = !threshold[r][c] && edges_in >= 2;
      end
  endtask

  // One delay period on the STATE just read. CENTRE and RESET carry no delay and are taken cell by
  // cell in raster order within the period, so lateral inhibition (6) sees a CENTRE flagged
  // earlier in the same period. STATE sets (4) carry the delay and all take effect together.
  // A cell that holds CENTRE takes no STATE set, so that (8) finds it unset once its four
  // neighbours fill, also when they fill in the same period as it would.
  task automatic reduce(input int period);
    logic [15:0] was_centre [0:15];
    logic [15:0] reset [0:15];
    int stack_row [0:255];
    int stack_column [0:255];
    int depth, r, c;
    bit neighbour, inhibit;
    for (r = 0; r < 16; r = r + 1) begin
      was_centre[r] = centre[r];
      reset[r] = 16'h0000;
    end

    // (6) to (8): CENTRE
    for (r = 0; r < 16; r = r + 1)
      for (c = 0; c < 16; c = c + 1)
        if (centre[r][c]) begin
          if (!s_at(r, c) && s_at(r, c - 1) && s_at(r - 1, c) && s_at(r, c + 1)
              && s_at(r + 1, c))
            centre[r][c] = 1'b0;
        end else begin
          inhibit = c_at(r - 1, c - 1) || c_at(r - 1, c) || c_at(r - 1, c + 1)
                 || c_at(r, c - 1) || c_at(r, c + 1)
                 || c_at(r + 1, c - 1) || c_at(r + 1, c) || c_at(r + 1, c + 1);
          if (!inhibit && !s_at(r, c) && s_at(r, c - 2) && s_at(r - 2, c)
              && s_at(r, c + 2) && s_at(r + 2, c)) begin
            centre[r][c] = 1'b1;
            if (event_count == EVENTS_MAX)
              $fatal(1, "tb_sequencer: more than %0d CENTRE flags on %s", EVENTS_MAX, image_name);
            event_row[event_count] = r;
            event_column[event_count] = c;
            event_period[event_count] = period;
            event_count = event_count + 1;
          end
        end

    // (5): a CENTRE that falls resets its cell, and RESET spreads at once through set STATE
    depth = 0;
    for (r = 0; r < 16; r = r + 1)
      for (c = 0; c < 16; c = c + 1)
        if (was_centre[r][c] && !centre[r][c]) begin
          reset[r][c] = 1'b1;
          stack_row[depth] = r;
          stack_column[depth] = c;
          depth = depth + 1;
        end
    while (depth > 0) begin
      depth = depth - 1;
      r = stack_row[depth];
      c = stack_column[depth];
      for (int side = 0; side < 4; side = side + 1) begin
        int rr, cc;
        rr = r + (side == 0) - (side == 1);
        cc = c + (side == 2) - (side == 3);
        if (s_at(rr, cc) && !reset[rr][cc]) begin
          reset[rr][cc] = 1'b1;
          stack_row[depth] = rr;
          stack_column[depth] = cc;
          depth = depth + 1;
        end
      end
    end

    // (4): STATE set, then reset
    for (r = 0; r < 16; r = r + 1)
      for (c = 0; c < 16; c = c + 1) begin
        neighbour = s_at(r, c - 1) || s_at(r - 1, c) || s_at(r, c + 1) || s_at(r + 1, c);
        next_state[r][c] = ((state[r][c] === 1'b1) || ((contour[r][c] || (threshold[r][c] && neighbour))
                      && !centre[r][c])) && !reset[r][c];
      end
  endtask

  // Judge the CENTRE flags of one image against its objects
  int centroids = 0, misses = 0, strays = 0;
  real error_max = 0.0;

  task automatic judge;
    real row_error, column_error, error, best;
    int nearest, first;
    bit found [0:OBJECTS_MAX-1];
    real found_error [0:OBJECTS_MAX-1];
    int found_event [0:OBJECTS_MAX-1];
    for (int k = 0; k < objects; k = k + 1)
      found[k] = 1'b0;
    for (int e = 0; e < event_count; e = e + 1) begin
      nearest = -1;
      best = 0.0;
      for (int k = 0; k < objects; k = k + 1) begin
        row_error = event_row[e] + 0.5 - object_row[k];
        column_error = event_column[e] + 0.5 - object_column[k];
        if (row_error < 0.0) row_error = -row_error;
        if (column_error < 0.0) column_error = -column_error;
        error = (row_error > column_error) ? row_error : column_error;
        if (nearest < 0 || error < best) begin
          nearest = k;
          best = error;
        end
      end
      if (nearest >= 0 && best <= TOLERANCE) begin
        if (!found[nearest]) begin
          found[nearest] = 1'b1;
          found_error[nearest] = best;
          found_event[nearest] = e;
        end
      end else begin
        strays = strays + 1;
        `CHECK(1'b0, $sformatf("%s: CENTRE at %.1f %.1f in period %0d matches no object", image_name,
                              event_row[e] + 0.5, event_column[e] + 0.5, event_period[e]));
      end
    end
    for (int k = 0; k < objects; k = k + 1) begin
      centroids = centroids + 1;
      if (found[k]) begin
        first = found_event[k];
        $display("centroid %s object %0d pixels %0d true %.2f %.2f found %.1f %.1f error %.2f period %0d",
                 image_name, k, object_pixels[k], object_row[k], object_column[k],
                 event_row[first] + 0.5, event_column[first] + 0.5, found_error[k], event_period[first]);
        if (found_error[k] > error_max)
          error_max = found_error[k];
        `CHECK(1'b1, "");
      end else begin
        misses = misses + 1;
        $display("centroid %s object %0d pixels %0d true %.2f %.2f found none",
                 image_name, k, object_pixels[k], object_row[k], object_column[k]);
        `CHECK(1'b0, $sformatf("%s: no CENTRE within %.1f pixel of object %0d at %.2f %.2f", image_name,
                              TOLERANCE, k, object_row[k], object_column[k]));
      end
    end
  endtask

  // The macro holds STATE inverted, a 1 for an unset cell. Most cells stay unset, so most hold a
  // 1, the level that leaks away and that refresh must restore. A row whose
  // STATE does not change is not written again, and refresh alone keeps it.
  task automatic replay;
    find_objects;
    image_planes;
    event_count = 0;
    for (int r = 0; r < 16; r = r + 1) begin
      centre[r] = 16'h0000;
      request(1'b1, r, 16'hffff);
    end
    for (int period = 0; period < PERIODS; period = period + 1) begin
      read_all;
      for (int r = 0; r < 16; r = r + 1)
        state[r] = ~returned[r];
      reduce(period);
      for (int r = 0; r < 16; r = r + 1)
        if (next_state[r] !== state[r])
          request(1'b1, r, ~next_state[r]);
    end
    judge;
  endtask

  // Frames file: "images N", then for each image "image NAME" and 16 rows in hex, bit c column c
  task automatic replay_frames;
    string path, word;
    int handle, images, found;
    logic [15:0] row;
    if (!$value$plusargs("frames=%s", path))
      $fatal(1, "tb_sequencer: no +frames=FILE");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "tb_sequencer: cannot open %s", path);
    found = $fscanf(handle, "%s %d", word, images);
    if (found != 2 || word != "images" || images < 1 || images > IMAGES_MAX)
      $fatal(1, "tb_sequencer: %s does not start with images N, N from 1 to %0d", path, IMAGES_MAX);
    for (int k = 0; k < images; k = k + 1) begin
      found = $fscanf(handle, "%s %s", word, image_name);
      if (found != 2 || word != "image")
        $fatal(1, "tb_sequencer: %s lacks image %0d of %0d", path, k + 1, images);
      for (int r = 0; r < 16; r = r + 1) begin
        found = $fscanf(handle, "%h", row);
        if (found != 1)
          $fatal(1, "tb_sequencer: %s lacks row %0d of %s", path, r, image_name);
        image[r] = row;
      end
      replay;
    end
    $fclose(handle);
  endtask

  // A read followed directly by a refresh: the read is accepted at the edge that samples a
  // refresh request, so the refresh takes the next slot. rd_valid must rise LATENCY edges after
  // acceptance and rd_data must hold the read's word while Q turns to the refreshed row's. Every
  // row first gets a word of its own, a zero in column r of row r.
  task automatic read_then_refresh;
    int row, start, refreshed;
    logic [15:0] word;
    for (int r = 0; r < 16; r = r + 1)
      request(1'b1, r, ~(16'h0001 << r));
    while ((edges + 1) % REFRESH_CYCLES != 0)
      @(negedge clk);
    row = (refresh_row + 9) % 16;          // away from the row the refresh will take
    word = expected[row];
    start = edges + 1;
    request(1'b0, row, 16'h0000);          // accepted at edge start
    `CHECK(req_ready === 1'b0, $sformatf("edge %0d: req_ready high with a refresh pending", start));
    @(negedge clk);                        // cycle start + 1: the read's phase at the model
    `CHECK(rd_valid === 1'b0, "read then refresh: rd_valid high one edge after acceptance");
    @(negedge clk);                        // cycle start + 2: the refresh's read phase
    refreshed = read_row;
    `CHECK(refreshed >= 0 && refreshed != row && wb_m === 1'b1,
          $sformatf("read then refresh: cycle %0d is not a refresh of another row", start + 2));
    `CHECK(rd_valid === 1'b1 && rd_data === word,
          $sformatf("read then refresh: at edge %0d rd_valid %b rd_data %h, expected 1 and %h",
                    start + LATENCY, rd_valid, rd_data, word));
    `CHECK(refreshed >= 0 && q === expected[refreshed] && q !== word,
          $sformatf("read then refresh: Q %h does not hold the refreshed row", q));
    @(negedge clk);
    `CHECK(rd_valid === 1'b0 && rd_data === word,
          $sformatf("read then refresh: one edge later rd_valid %b rd_data %h, expected 0 and %h",
                    rd_valid, rd_data, word));
  endtask

  // Refresh requests at two edges in a row: the second arrives while the first is pending and must
  // be counted, so two refreshes take the two slots that follow and req_ready stays low for both.
  task automatic double_refresh;
    int start, counted;
    while ((edges + 1) % REFRESH_CYCLES != 0)
      @(negedge clk);
    start = edges + 1;                     // the generator's request is sampled at edge start
    extra_refresh = start + 1;             // and the bench's at edge start + 1
    counted = refreshes;
    @(negedge clk);
    `CHECK(req_ready === 1'b0, $sformatf("double refresh: req_ready high after edge %0d", start));
    @(negedge clk);
    `CHECK(req_ready === 1'b0, $sformatf("double refresh: req_ready high after edge %0d", start + 1));
    @(negedge clk);
    `CHECK(req_ready === 1'b1, $sformatf("double refresh: req_ready low after edge %0d", start + 2));
    @(negedge clk);
    @(negedge clk);                        // both write-backs are done, the next request is not
    `CHECK(refreshes - counted == 2,
           $sformatf("double refresh: %0d refreshes for two requests", refreshes - counted));
    extra_refresh = -1;
  endtask

  // Idle hold: fill every row with ones, but for a zero in column 0 of row 0, which is written
  // last, so that D, and so WBL in the idle write phases, stays low in column 0 and high in the
  // others. A stored 1 decays fastest against a low bitline (the opposite bitline that the
  // retention rows take), so the one in column 0 of rows 1 to 15 is the one that a missed refresh
  // loses within the hold. A refresh moves at most one bitline and writes at most one zero, which
  // keeps the model's run short: its time goes mostly into following each written zero to its
  // level. Then refresh runs alone for hold_cycles, and every row is read back.
  task automatic hold_and_read_back;
    logic [15:0] pattern [0:15];
    for (int r = 15; r >= 0; r = r - 1) begin
      pattern[r] = (r == 0) ? 16'hfffe : 16'hffff;
      request(1'b1, r, pattern[r]);
    end
    wait_cycles(hold_cycles);
    read_all;
    for (int r = 0; r < 16; r = r + 1)
      `CHECK(returned[r] === pattern[r], $sformatf("hold: row %0d read back %h after %.0f us, written %h",
                                                  r, returned[r], hold_cycles * 2 * HALF_NS / 1000.0, pattern[r]));
  endtask

  initial begin
    for (int r = 0; r < 16; r = r + 1) begin
      known[r] = 1'b0;
      age[r] = 0;
      late[r] = 1'b0;
    end
    for (int s = 0; s < 4; s = s + 1)
      due[s] = 1'b0;
    if ($value$plusargs("hold_cycles=%d", hold_cycles) && hold_cycles < 0)
      $fatal(1, "tb_sequencer: +hold_cycles=%0d", hold_cycles);
    #1 rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    running = 1'b1;
    @(negedge clk);

    replay_frames;
    double_refresh;
    read_then_refresh;
    hold_and_read_back;

    $display("sequencer cycles = %0d", cycles);
    $display("sequencer refreshes = %0d", refreshes);
    $display("sequencer hold_us = %.1f", hold_cycles * 2 * HALF_NS / 1000.0);
    $display("sequencer read_latency_cycles = %0d", LATENCY);
    $display("sequencer centroids = %0d", centroids);
    $display("sequencer centroid_misses = %0d", misses);
    $display("sequencer centroid_strays = %0d", strays);
    $display("sequencer centroid_error_max = %.2f", error_max);
    $display("sequencer checks = %0d", checks);
    $display("sequencer failures = %0d", failures);
    $display("sequencer done");
    $finish;
  end

endmodule
