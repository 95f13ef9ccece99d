`timescale 1ns / 1fs

module ringclock_model #(
  parameter int TRACK_INTERVAL = 1024
) (
  input  var real vdd,
  input  var real vdd33,
  input  var real vss,
  input  var real vctrl,
  input  var real ibias,
  input  logic    ref_clk,
  input  logic    rst_n,
  input  logic    track,
  output logic    clk_out,
  output logic    done
);

  localparam int ROWS_MAX = 64;
  localparam int TEMPS_MAX = 3;
  localparam int VTOI = 0;
  localparam int DAC = 1;
  localparam int CORE = 2;

  // the ring stops below these
  localparam real VDD33_MIN = 2.5;
  localparam real VDD_MIN = 0.8;
  localparam real F_MIN_HZ = 1.0e6;

  // duty clamp
  localparam real DUTY_MIN = 0.05;
  localparam real DUTY_MAX = 0.95;

  // table
  string table_path;
  string corner;
  real   at_vdd;
  real   at_vdd33;
  real   at_temp;
  real   at_ibias;
  real   mirror;
  real   vtoi_vdd33;
  real   dac_vdd33;
  real   core_vdd33;

  // block tables, one set for each die temperature of the table
  int    temps;
  real   temp_at[TEMPS_MAX];
  real   row_x[TEMPS_MAX][3][ROWS_MAX];
  real   row_y[TEMPS_MAX][3][ROWS_MAX];
  real   row_duty[TEMPS_MAX][ROWS_MAX];
  int    rows[TEMPS_MAX][3];

  real   temp;
  logic  loaded = 1'b0;
  logic  temp_warned = 1'b0;

  // present state of the circuit
  real   i_vi;
  real   i_dac;
  real   iring;
  real   f_hz;
  real   duty;
  logic  running = 1'b0;

  logic [5:0] trim;

  // inputs of the last evaluation, which is skipped while none has changed
  logic       evaluated = 1'b0;
  real        last_vdd;
  real        last_vdd33;
  real        last_vss;
  real        last_vctrl;
  real        last_ibias;
  real        last_temp;
  logic [5:0] last_trim;

  rc_cal #(
    .TRACK_INTERVAL(TRACK_INTERVAL)
  ) cal (
    .ref_clk (ref_clk),
    .ring_clk(clk_out),
    .rst_n   (rst_n),
    .track   (track),
    .trim    (trim),
    .done    (done)
  );

  // table reading
  // Every named line is required once. Block rows follow a line "temp T", which opens
  // the set taken at die temperature T, and the sets ascend in temperature.

  localparam int NAMED_LINES = 9;

  function automatic string line_name(input int index);
    string names[NAMED_LINES];
    names = '{"corner", "mirror", "at vdd", "at vdd33", "at temp", "at ibias", "term vtoi_vdd33",
              "term dac_vdd33", "term core_vdd33"};
    return names[index];
  endfunction

  function automatic int named_line(input string name);
    int index;
    for (index = 0; index < NAMED_LINES; index++)
      if (line_name(index) == name) return index;
    return -1;
  endfunction

  function automatic int section_of(input string keyword);
    if (keyword == "vtoi") return VTOI;
    if (keyword == "dac") return DAC;
    if (keyword == "core") return CORE;
    return -1;
  endfunction

  task automatic read_table();
    int    file;
    int    line_number;
    int    fields;
    int    section;
    string line;
    string keyword;
    string name;
    string extra;
    real   x;
    real   y;
    real   z;
    int    known;
    int    set;
    bit    seen[NAMED_LINES];

    if (!$value$plusargs("ringclock_table=%s", table_path))
      $fatal(1, "model: no +ringclock_table=PATH");
    file = $fopen(table_path, "r");
    if (file == 0) $fatal(1, "model: cannot read table %s", table_path);

    temps = 0;
    line_number = 0;

    while ($fgets(line, file) > 0) begin
      line_number++;
      while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
        line = line.substr(0, line.len() - 2);
      if ($sscanf(line, "%s", keyword) < 1) continue;
      if (keyword.substr(0, 0) == "#") continue;

      if (keyword == "temp") begin
        if ($sscanf(line, "%s %f %s", keyword, x, extra) != 2)
          $fatal(1, "model: %s line %0d not understood: %s", table_path, line_number, line);
        if (temps == TEMPS_MAX)
          $fatal(1, "model: %s has more than %0d temperatures", table_path, TEMPS_MAX);
        if (temps > 0 && x <= temp_at[temps - 1])
          $fatal(1, "model: %s line %0d, temperatures must ascend", table_path, line_number);
        if (temps > 0) check_set(temps - 1);
        temp_at[temps] = x;
        rows[temps][VTOI] = 0;
        rows[temps][DAC] = 0;
        rows[temps][CORE] = 0;
        temps++;
        continue;
      end

      section = section_of(keyword);
      if (section >= 0) begin
        if (temps == 0)
          $fatal(1, "model: %s line %0d, %s row before the first temp line", table_path, line_number,
                 keyword);
        set = temps - 1;
        if (section == CORE) fields = $sscanf(line, "%s %f %f %f %s", keyword, x, y, z, extra);
        else                 fields = $sscanf(line, "%s %f %f %s", keyword, x, y, extra);
        if (fields != (section == CORE ? 4 : 3))
          $fatal(1, "model: %s line %0d not understood: %s", table_path, line_number, line);
        if (rows[set][section] == ROWS_MAX)
          $fatal(1, "model: %s has more than %0d %s rows at one temperature", table_path, ROWS_MAX,
                 keyword);
        if (rows[set][section] > 0 && x <= row_x[set][section][rows[set][section] - 1])
          $fatal(1, "model: %s line %0d, %s rows must ascend", table_path, line_number, keyword);
        if (section == CORE && (y < 0.0 || z <= 0.0 || z >= 1.0))
          $fatal(1, "model: %s line %0d, core frequency or duty out of range", table_path,
                 line_number);
        row_x[set][section][rows[set][section]] = x;
        row_y[set][section][rows[set][section]] = y;
        if (section == CORE) row_duty[set][rows[set][section]] = z;
        rows[set][section]++;
        continue;
      end

      if (keyword == "corner") begin
        fields = $sscanf(line, "%s %s %s", keyword, corner, extra) + 1;
        name = keyword;
      end else if (keyword == "mirror") begin
        fields = $sscanf(line, "%s %f %s", keyword, mirror, extra) + 1;
        name = keyword;
      end else if (keyword == "at" || keyword == "term") begin
        fields = $sscanf(line, "%s %s %f %s", keyword, name, x, extra);
        name = {keyword, " ", name};
      end else begin
        $fatal(1, "model: %s line %0d, unknown keyword %s", table_path, line_number, keyword);
      end
      if (fields != 3)
        $fatal(1, "model: %s line %0d not understood: %s", table_path, line_number, line);

      known = named_line(name);
      if (known < 0) $fatal(1, "model: %s line %0d, unknown %s", table_path, line_number, name);
      if (seen[known]) $fatal(1, "model: %s line %0d repeats %s", table_path, line_number, name);
      seen[known] = 1'b1;

      if (name == "at vdd")               at_vdd = x;
      else if (name == "at vdd33")        at_vdd33 = x;
      else if (name == "at temp")         at_temp = x;
      else if (name == "at ibias")        at_ibias = x;
      else if (name == "term vtoi_vdd33") vtoi_vdd33 = x;
      else if (name == "term dac_vdd33")  dac_vdd33 = x;
      else if (name == "term core_vdd33") core_vdd33 = x;
    end
    $fclose(file);

    for (known = 0; known < NAMED_LINES; known++)
      if (!seen[known]) $fatal(1, "model: %s has no %s line", table_path, line_name(known));
    if (temps == 0) $fatal(1, "model: %s has no temp line", table_path);
    check_set(temps - 1);
    if (at_ibias <= 0.0) $fatal(1, "model: %s, at ibias must be above zero", table_path);

    temp = at_temp;
    if ($value$plusargs("temp=%s", name) && $sscanf(name, "%f %s", temp, extra) != 1)
      $fatal(1, "model: +temp=%s is not a number", name);
  endtask

  task automatic check_set(input int set);
    if (rows[set][VTOI] == 0 || rows[set][DAC] == 0 || rows[set][CORE] == 0)
      $fatal(1, "model: %s lacks vtoi, dac or core rows at %.1f C", table_path, temp_at[set]);
  endtask

  // interpolation
  // Along each block's rows: linear between rows, and off either end along the nearest two
  // rows. Along temperature: the polynomial through the table's temperatures (a parabola
  // through three), with the die temperature held inside their range.

  function automatic int segment(input int set, input int section, input real x);
    int k;
    k = 1;
    while (k < rows[set][section] - 1 && x > row_x[set][section][k]) k++;
    return k;
  endfunction

  function automatic real along(input real x0, input real y0, input real x1, input real y1,
                                input real x);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  function automatic real lookup_at(input int set, input int section, input real x);
    int k;
    if (rows[set][section] == 1) return row_y[set][section][0];
    k = segment(set, section, x);
    return along(row_x[set][section][k - 1], row_y[set][section][k - 1], row_x[set][section][k],
                 row_y[set][section][k], x);
  endfunction

  function automatic real duty_at(input int set, input real x);
    int k;
    if (rows[set][CORE] == 1) return row_duty[set][0];
    k = segment(set, CORE, x);
    return along(row_x[set][CORE][k - 1], row_duty[set][k - 1], row_x[set][CORE][k],
                 row_duty[set][k], x);
  endfunction

  function automatic real die_temp();
    if (temp < temp_at[0]) return temp_at[0];
    if (temp > temp_at[temps - 1]) return temp_at[temps - 1];
    return temp;
  endfunction

  // Lagrange weight of a set at the present die temperature
  function automatic real weight(input int set);
    real t;
    real w;
    int  other;
    t = die_temp();
    w = 1.0;
    for (other = 0; other < temps; other++)
      if (other != set) w = w * (t - temp_at[other]) / (temp_at[set] - temp_at[other]);
    return w;
  endfunction

  function automatic real lookup(input int section, input real x);
    real sum;
    int  set;
    sum = 0.0;
    for (set = 0; set < temps; set++) sum += weight(set) * lookup_at(set, section, x);
    return sum;
  endfunction

  function automatic real lookup_duty(input real x);
    real sum;
    int  set;
    sum = 0.0;
    for (set = 0; set < temps; set++) sum += weight(set) * duty_at(set, x);
    return sum;
  endfunction

  // circuit equations
  // Neither source can reverse, so an extrapolated current below zero is taken as zero.

  task automatic evaluate();
    real v12;
    real v33;
    logic was_running;

    if (evaluated && vdd == last_vdd && vdd33 == last_vdd33 && vss == last_vss && vctrl == last_vctrl
        && ibias == last_ibias && temp == last_temp && trim === last_trim)
      return;
    evaluated = 1'b1;
    last_vdd = vdd;
    last_vdd33 = vdd33;
    last_vss = vss;
    last_vctrl = vctrl;
    last_ibias = ibias;
    last_temp = temp;
    last_trim = trim;

    v12 = vdd - vss;
    v33 = vdd33 - vss;
    if (temp != die_temp() && !temp_warned) begin
      $display("model: die at %.1f C, outside the table's %.1f to %.1f C, is taken at the nearer end",
               temp, temp_at[0], temp_at[temps - 1]);
      temp_warned = 1'b1;
    end

    i_vi = lookup(VTOI, vctrl - vss) * (1.0 + vtoi_vdd33 * (v33 - at_vdd33));
    if (i_vi < 0.0) i_vi = 0.0;

    if ($isunknown(trim)) i_dac = 0.0;
    else i_dac = lookup(DAC, trim) * (ibias / at_ibias) * (1.0 + dac_vdd33 * (v33 - at_vdd33));
    if (i_dac < 0.0) i_dac = 0.0;

    iring = mirror * (i_vi + i_dac);
    f_hz = lookup(CORE, iring) * (1.0 + core_vdd33 * (v33 - at_vdd33));
    duty = lookup_duty(iring);
    if (duty < DUTY_MIN) duty = DUTY_MIN;
    if (duty > DUTY_MAX) duty = DUTY_MAX;

    was_running = running;
    running = v33 >= VDD33_MIN && v12 >= VDD_MIN && iring > 0.0 && f_hz >= F_MIN_HZ
              && !$isunknown(trim);
    if (running && !was_running)
      $display("model: %.3f ns ring runs at %.3f MHz, code %0d", $realtime, f_hz / 1.0e6, trim);
    if (!running && was_running)
      $display("model: %.3f ns ring stops, vdd %.3f V, vdd33 %.3f V, iring %.3g A", $realtime,
               v12, v33, iring);
  endtask

  // ring clock, each half period set from the code and pins at its opening edge

  initial begin
    clk_out = 1'b0;
    read_table();
    $display("model: table %s, corner %s, %.1f C", table_path, corner, temp);
    loaded = 1'b1;

    forever begin
      evaluate();
      if (!running) begin
        clk_out = 1'b0;
        @(vdd or vdd33 or vss or vctrl or ibias or trim);
      end else begin
        clk_out = 1'b1;
        #(duty / f_hz * 1.0e9);
        clk_out = 1'b0;
        evaluate();
        if (running) #((1.0 - duty) / f_hz * 1.0e9);
      end
    end
  end

endmodule
