  // track windows
  // A track window lasts TRACK_WINDOW reference cycles, and its band and live count are
  // those of a calibration window scaled to it. Each read, on the search edge after a
  // window closes, is checked against the track law: a valid count outside the band
  // steps the code when the valid read before it lay on the same side, a dead or full
  // read changes nothing, and no read steps once track has been low for
  // TRACK_SETTLE_EDGES reference edges.
  // The including bench must declare ref_clk, ref_on, ref_edges, rst_n, track,
  // track_full and the watched_ signals of its calibration logic ahead of the include,
  // and a fail task anywhere in the module.

  localparam int TRACK_WINDOW = 32;
  localparam int TRACK_SCALE = TRACK_WINDOW / 8;
  localparam int TRACK_LOW = 99 * TRACK_SCALE;
  localparam int TRACK_HIGH = 101 * TRACK_SCALE;
  localparam int TRACK_ALIVE = 16 * TRACK_SCALE;
  localparam int TRACK_SETTLE_EDGES = 4;

  int interval = 1024;
  int gated_edges = 0;
  int search_edges = 0;
  int track_edges = 0;
  int watched_trim_changes = 0;
  int track_low_edges = 0;

  always @(posedge watched_count_clk) gated_edges++;
  always @(posedge watched_search_clk) search_edges++;
  always @(posedge watched_track_clk) track_edges++;
  always @(watched_trim) watched_trim_changes++;
  always @(posedge ref_clk) track_low_edges = track ? 0 : track_low_edges + 1;

  int    open_edges[$];
  int    read_edges[$];
  int    read_counts[$];
  int    read_codes[$];
  int    read_steps[$];
  int    law_misses = 0;
  string law_trace = "";
  bit    pending_high = 1'b0;
  bit    pending_low = 1'b0;

  always @(posedge watched_window) if (watched_done === 1'b1) open_edges.push_back(ref_edges);

  always @(negedge rst_n) begin
    pending_high = 1'b0;
    pending_low = 1'b0;
  end

  int window_misses = 0;

  always @(negedge watched_window)
    if (watched_done === 1'b1) begin : track_read
      int count;
      int code;
      int expected;
      bit either;
      if (open_edges.size() == 0 || ref_edges - open_edges[open_edges.size() - 1] != TRACK_WINDOW)
        window_misses++;
      @(posedge watched_search_clk);
      count = watched_count;
      code = watched_trim;
      expected = code;
      either = 1'b0;
      if (track_low_edges >= TRACK_SETTLE_EDGES) begin
        pending_high = 1'b0;
        pending_low = 1'b0;
      end else if (count >= TRACK_ALIVE && count != track_full) begin
        if (count > TRACK_HIGH && pending_high && code > 0) expected = code - 1;
        if (count < TRACK_LOW && pending_low && code < 63) expected = code + 1;
        pending_high = count > TRACK_HIGH && !pending_high;
        pending_low = count < TRACK_LOW && !pending_low;
        either = track_low_edges > 0;
      end
      #1.0;
      read_edges.push_back(ref_edges);
      read_counts.push_back(count);
      read_codes.push_back(code);
      read_steps.push_back(watched_trim - code);
      if (watched_trim !== expected[5:0] && !(either && watched_trim === code[5:0])) begin
        law_misses++;
        if (law_trace.len() == 0)
          law_trace = $sformatf("read on reference edge %0d at %.1f ns, count %0d at code %0d, code %0d after, %0d expected",
                                ref_edges, $realtime, count, code, watched_trim, expected);
      end
    end

  // law marks, taken as each track case calibrates
  int law_mark = 0;
  int window_mark = 0;

  task automatic mark_law();
    law_mark = law_misses;
    window_mark = window_misses;
  endtask

  // waits

  // until the read count reaches target, allowing an interval of edges for each read
  task automatic wait_reads(input int target);
    int edge_index;
    int guard;
    guard = (target - read_edges.size() + 1) * (interval + 16);
    for (edge_index = 0; read_edges.size() < target && edge_index < guard; edge_index++)
      @(posedge ref_clk);
    if (read_edges.size() < target)
      fail($sformatf("%0d reads, not %0d", read_edges.size(), target));
  endtask

  task automatic wait_window_open(input int into_window_edges);
    int opened;
    int edge_index;
    opened = open_edges.size();
    for (edge_index = 0; open_edges.size() == opened && edge_index < interval + 16; edge_index++)
      @(posedge ref_clk);
    if (open_edges.size() == opened) fail("no window opened");
    repeat (into_window_edges) @(posedge ref_clk);
  endtask

  // the next rise of track_trial, which opens the count gate
  task automatic wait_trial();
    int edge_index;
    bit seen_low;
    seen_low = watched_track_trial !== 1'b1;
    for (edge_index = 0; !(seen_low && watched_track_trial === 1'b1) && edge_index < 2 * interval; edge_index++) begin
      @(posedge ref_clk);
      if (watched_track_trial !== 1'b1) seen_low = 1'b1;
    end
    if (watched_track_trial !== 1'b1) fail("no track trial began");
  endtask

  // records

  function automatic int window_after(input int window_index, input int start_edge);
    if (window_index >= open_edges.size()) return -1;
    return open_edges[window_index] - start_edge;
  endfunction

  // spacing of the first two windows from window_index on
  function automatic int window_spacing(input int window_index);
    return window_after(window_index + 1, window_after(window_index, 0));
  endfunction

  function automatic int read_count(input int read_index);
    if (read_index >= read_counts.size()) return -1;
    return read_counts[read_index];
  endfunction

  function automatic int distance(input int from, input int to);
    return (to > from) ? to - from : from - to;
  endfunction

  // One step of the track law from a code that counts count: the next code, the code
  // itself once no step is due, or -1 when the count lies within one of a band edge,
  // where the read can fall on either side.
  function automatic int law_step(input real count, input int code);
    if ((count > TRACK_LOW - 1 && count < TRACK_LOW) || (count > TRACK_HIGH && count < TRACK_HIGH + 1))
      return -1;
    if (count >= TRACK_HIGH + 1 && code > 0) return code - 1;
    if (count <= TRACK_LOW - 1 && code < 63) return code + 1;
    return code;
  endfunction

  // checks

  // Steps must fall on every second read from first_step (counted from one), in the
  // given direction, and on no other read from first_read on.
  task automatic check_steps(input int first_read, input int first_step, input int steps,
                             input int direction, output string found);
    int read_index;
    int position;
    int expected;
    found = "";
    for (read_index = first_read; read_index < read_steps.size(); read_index++) begin
      position = read_index - first_read + 1;
      expected = (position >= first_step && position < first_step + 2 * steps
                  && (position - first_step) % 2 == 0) ? direction : 0;
      if (read_steps[read_index] != 0)
        found = {found, (found.len() > 0) ? " " : "", $sformatf("%0d", position)};
      if (read_steps[read_index] != expected)
        fail($sformatf("read %0d stepped by %0d, expected %0d", position, read_steps[read_index],
                       expected));
    end
    if (found.len() == 0) found = "none";
  endtask

  // the steps from start to target, the first on read first_step
  task automatic check_walk(input int first_read, input int first_step, input int start,
                            input int target, output string found);
    check_steps(first_read, first_step, distance(start, target), (target > start) ? 1 : -1, found);
  endtask

  task automatic check_spacing(input int first_window, input int last_window, output int windows);
    int window_index;
    int bad;
    bad = 0;
    for (window_index = first_window + 1; window_index <= last_window; window_index++)
      if (open_edges[window_index] - open_edges[window_index - 1] != interval) begin
        if (bad == 0)
          fail($sformatf("window %0d opened %0d reference edges after the one before, not %0d",
                         window_index - first_window + 1,
                         open_edges[window_index] - open_edges[window_index - 1], interval));
        bad++;
      end
    windows = last_window - first_window + 1;
  endtask

  task automatic check_law();
    if (law_misses != law_mark)
      fail($sformatf("%0d reads against the track law, first %s", law_misses - law_mark,
                     law_trace));
    if (window_misses != window_mark)
      fail($sformatf("%0d windows not open for %0d reference cycles", window_misses - window_mark,
                     TRACK_WINDOW));
    law_trace = "";
  endtask

  // count and search clocks stay still between two windows
  task automatic check_idle(output int idle_edges);
    int gated_before;
    int search_before;
    idle_edges = interval - TRACK_WINDOW - 20;
    repeat (10) @(posedge ref_clk);
    gated_before = gated_edges;
    search_before = search_edges;
    repeat (idle_edges) @(posedge ref_clk);
    if (gated_edges != gated_before || search_edges != search_before)
      fail($sformatf("%0d counter and %0d search clock edges between windows",
                     gated_edges - gated_before, search_edges - search_before));
  endtask

  // case steps

  // After the law moves, the reads step the code from start to target on reads 2, 4 and
  // so on, then extra_reads hold it. The first window must open an interval after
  // start_edge.
  task automatic check_track_run(input int first_read, input int first_window, input int start_edge,
                                 input int start, input int target, input int extra_reads,
                                 output int windows, output int idle_edges, output string found);
    wait_reads(first_read + 2 * distance(start, target) + extra_reads);
    check_idle(idle_edges);
    if (window_after(first_window, start_edge) < interval
        || window_after(first_window, start_edge) > interval + 4)
      fail($sformatf("first window %0d reference edges after done or track", window_after(first_window, start_edge)));
    check_spacing(first_window, open_edges.size() - 1, windows);
    check_walk(first_read, 2, start, target, found);
  endtask

  // steps, most steps in any span of reads, and the range of codes from first_read on
  task automatic count_steps(input int first_read, input int span, output int steps, output int worst,
                             output int code_low, output int code_high);
    int read_index;
    int offset;
    int in_span;
    steps = 0;
    worst = 0;
    code_low = 63;
    code_high = 0;
    for (read_index = first_read; read_index < read_steps.size(); read_index++) begin
      if (read_steps[read_index] != 0) steps++;
      if (read_codes[read_index] < code_low) code_low = read_codes[read_index];
      if (read_codes[read_index] > code_high) code_high = read_codes[read_index];
    end
    for (read_index = first_read; read_index + span <= read_steps.size(); read_index++) begin
      in_span = 0;
      for (offset = 0; offset < span; offset++)
        if (read_steps[read_index + offset] != 0) in_span++;
      if (in_span > worst) worst = in_span;
    end
  endtask

  // The reference stops for stop_ns lead_edges after a read, and again
  // into_window_edges into the next window for window_stop_ns.
  task automatic stop_reference(input int lead_edges, input real stop_ns, input int into_window_edges,
                                input real window_stop_ns);
    int trim_before;
    int gated_before;
    int search_before;

    // stop between windows
    repeat (lead_edges) @(posedge ref_clk);
    #3.0;
    trim_before = watched_trim_changes;
    gated_before = gated_edges;
    search_before = search_edges;
    ref_on = 1'b0;
    #(stop_ns);
    if (watched_trim_changes != trim_before) fail("code moved with the reference stopped between windows");
    if (gated_edges != gated_before || search_edges != search_before)
      fail("counter or search clock ran with the reference stopped between windows");
    ref_on = 1'b1;

    // stop inside the next window
    wait_window_open(into_window_edges);
    #3.0;
    trim_before = watched_trim_changes;
    ref_on = 1'b0;
    #(window_stop_ns);
    if (watched_trim_changes != trim_before) fail("code moved with the reference stopped inside a window");
    ref_on = 1'b1;
  endtask

  // the reads after stop_reference, with the stopped window read full
  task automatic check_stopped_run(input int first_read, input int first_window, input int start,
                                   input int target, output int windows, output string found);
    wait_reads(first_read + 2 * distance(start, target) + 3);
    if (read_count(first_read + 1) != track_full)
      fail($sformatf("the stopped window read %0d, not a full counter", read_count(first_read + 1)));
    check_spacing(first_window, open_edges.size() - 1, windows);
    check_walk(first_read, 3, start, target, found);
  endtask

  // Track falls into_window_edges into the next window, stays low for off_intervals
  // intervals, and rises again. The code must step from start to target from the second
  // read after, with two reads between first_read and the fall.
  task automatic track_off_on_run(input int first_read, input int start, input int target,
                                  input int into_window_edges, input int off_intervals,
                                  output int off_code, output int still_edges, output int first_after,
                                  output int windows, output string found);
    int resumed_read;
    int resumed_window;
    int trim_before;
    int gated_before;
    int search_before;
    int track_before;
    int rise_edge;

    // off inside the window, then every clock but the gates' stops once that trial is over
    wait_window_open(into_window_edges);
    #3.0;
    track = 1'b0;
    off_code = watched_trim;
    trim_before = watched_trim_changes;
    repeat (TRACK_WINDOW + 12) @(posedge ref_clk);
    gated_before = gated_edges;
    search_before = search_edges;
    track_before = track_edges;
    still_edges = off_intervals * interval;
    repeat (still_edges) @(posedge ref_clk);
    if (watched_trim_changes != trim_before)
      fail($sformatf("code moved from %0d to %0d with track low", off_code, watched_trim));
    if (gated_edges != gated_before || search_edges != search_before || track_edges != track_before)
      fail($sformatf("%0d counter, %0d search and %0d interval clock edges with track low",
                     gated_edges - gated_before, search_edges - search_before, track_edges - track_before));

    // on again
    #3.0;
    track = 1'b1;
    rise_edge = ref_edges;
    resumed_read = read_edges.size();
    resumed_window = open_edges.size();
    wait_reads(resumed_read + 2 * distance(start, target) + 2);
    first_after = window_after(resumed_window, rise_edge);
    if (first_after < 0 || first_after > interval + 4)
      fail($sformatf("first window %0d reference edges after track rose", first_after));
    check_spacing(resumed_window, open_edges.size() - 1, windows);
    check_walk(resumed_read, 2, start, target, found);
    if (resumed_read - first_read != 2)
      fail($sformatf("%0d reads before track fell, not 2", resumed_read - first_read));
  endtask

  // the dead read and the full one after first_read, with the verdict held over both
  task automatic check_dead_full(input int first_read, input string full_cause, input bit verdict_dead,
                                 input bit verdict_full);
    if (read_count(first_read + 1) < 0 || read_count(first_read + 1) >= 16)
      fail($sformatf("the dead window read %0d", read_count(first_read + 1)));
    if (read_count(first_read + 2) != track_full)
      fail($sformatf("the %s window read %0d, not a full counter", full_cause, read_count(first_read + 2)));
    if (!verdict_dead || !verdict_full) fail("the verdict did not hold over the dead and full windows");
  endtask

  task automatic check_code_reached(input int target);
    if (watched_trim !== target[5:0]) fail($sformatf("code %0d, not %0d", watched_trim, target));
  endtask
