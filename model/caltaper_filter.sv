`timescale 1fs / 1fs

// Real-number model of the four-path shunt filter seen from its RF node, where
// the 25 ohm Thevenin equivalent of the RF source and load and the node's own
// capacitance meet four switches, each a conductance looked up from its
// gate-to-source voltage, into their baseband capacitors. Every rising tick
// advances the node and the four capacitors by one backward Euler step, which
// stays stable although R_on times C_rf is only a few ps. Each gate pulse is
// built from its path's measured crossings and 20 to 80% times with a common
// edge shape. Every parameter comes from the text file named by +params.
module caltaper_filter (
  input  logic tick,
  input  real  source,
  output real  rf
);
  localparam int PATHS = 4;
  localparam int TABLE_MAX = 1024;

  real flo, period, vdd, r_source, r_load, c_rf;
  real c_bb [PATHS];
  real gate_up [PATHS];
  real gate_down [PATHS];
  real gate_rise [PATHS];
  real gate_fall [PATHS];
  int  edge_points;
  real edge_levels [TABLE_MAX];
  real shape_time [2][TABLE_MAX];
  real shape_level [2][TABLE_MAX];
  int  table_points;
  real table_vgs [TABLE_MAX];
  real conductance [PATHS][TABLE_MAX];

  real r_thevenin, source_share;
  real baseband [PATHS];
  real gate [PATHS];
  real last_time;

  // parameter file
  int    fd;
  string file;

  task automatic expect_key(input string name);
    string key;
    if ($fscanf(fd, " %s", key) != 1)
      $fatal(1, "caltaper_filter: %s ends before %s", file, name);
    if (key != name)
      $fatal(1, "caltaper_filter: %s has %s where %s is expected", file, key, name);
  endtask

  task automatic read_number(input string name, output real value);
    if ($fscanf(fd, " %f", value) != 1)
      $fatal(1, "caltaper_filter: %s: %s is missing a number", file, name);
  endtask

  task automatic read_positive(input string name, output real value);
    read_number(name, value);
    if (!(value > 0.0))
      $fatal(1, "caltaper_filter: %s: %s = %g must be positive", file, name, value);
  endtask

  task automatic read_count(input string name, output int count);
    real value;
    expect_key(name);
    read_positive(name, value);
    count = int'(value);
    if (count < 2 || count > TABLE_MAX || value != count)
      $fatal(1, "caltaper_filter: %s: %s = %g, expected 2 to %0d", file, name, value, TABLE_MAX);
  endtask

  initial begin : load
    string name;

    if (!$value$plusargs("params=%s", file))
      $fatal(1, "caltaper_filter: no +params=FILE");
    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "caltaper_filter: cannot open %s", file);

    expect_key("flo");       read_positive("flo", flo);
    expect_key("vdd");       read_positive("vdd", vdd);
    expect_key("r_source");  read_positive("r_source", r_source);
    expect_key("r_load");    read_positive("r_load", r_load);
    expect_key("c_rf");      read_positive("c_rf", c_rf);
    expect_key("c_bb");
    for (int k = 0; k < PATHS; k++) read_positive("c_bb", c_bb[k]);
    expect_key("gate_up");
    for (int k = 0; k < PATHS; k++) read_number("gate_up", gate_up[k]);
    expect_key("gate_down");
    for (int k = 0; k < PATHS; k++) read_number("gate_down", gate_down[k]);
    expect_key("gate_rise");
    for (int k = 0; k < PATHS; k++) read_positive("gate_rise", gate_rise[k]);
    expect_key("gate_fall");
    for (int k = 0; k < PATHS; k++) read_positive("gate_fall", gate_fall[k]);

    // edge shape, kept per direction in order of time
    read_count("edge_points", edge_points);
    expect_key("edge_levels");
    for (int i = 0; i < edge_points; i++) begin
      read_number("edge_levels", edge_levels[i]);
      if (edge_levels[i] < 0.0 || edge_levels[i] > 1.0 || (i > 0 && !(edge_levels[i] > edge_levels[i - 1])))
        $fatal(1, "caltaper_filter: %s: edge_levels must rise within 0 to 1", file);
    end
    expect_key("rise_shape");
    for (int i = 0; i < edge_points; i++) begin
      read_number("rise_shape", shape_time[0][i]);
      shape_level[0][i] = edge_levels[i];
      if (i > 0 && !(shape_time[0][i] > shape_time[0][i - 1]))
        $fatal(1, "caltaper_filter: %s: rise_shape does not rise at point %0d", file, i);
    end
    expect_key("fall_shape");
    for (int i = edge_points - 1; i >= 0; i--) begin
      read_number("fall_shape", shape_time[1][i]);
      shape_level[1][i] = edge_levels[edge_points - 1 - i];
    end
    for (int i = 1; i < edge_points; i++)
      if (!(shape_time[1][i] > shape_time[1][i - 1]))
        $fatal(1, "caltaper_filter: %s: fall_shape does not fall with the level", file);

    read_count("table_points", table_points);
    expect_key("table_vgs");
    for (int i = 0; i < table_points; i++) begin
      read_number("table_vgs", table_vgs[i]);
      if (i > 0 && !(table_vgs[i] > table_vgs[i - 1]))
        $fatal(1, "caltaper_filter: %s: table_vgs does not rise at point %0d", file, i);
    end
    for (int k = 0; k < PATHS; k++) begin
      name = $sformatf("conductance%0d", k);
      expect_key(name);
      for (int i = 0; i < table_points; i++) begin
        read_number(name, conductance[k][i]);
        if (conductance[k][i] < 0.0 || (i > 0 && conductance[k][i] < conductance[k][i - 1]))
          $fatal(1, "caltaper_filter: %s: %s falls or is negative at point %0d", file, name, i);
      end
    end
    if ($fscanf(fd, " %s", name) == 1)
      $fatal(1, "caltaper_filter: %s has %s after the last table", file, name);
    $fclose(fd);

    period = 1.0 / flo;
    r_thevenin = r_source * r_load / (r_source + r_load);
    source_share = r_load / (r_source + r_load);
    rf = 0.0;
    last_time = 0.0;
    for (int k = 0; k < PATHS; k++) begin
      baseband[k] = 0.0;
      gate[k] = 0.0;
    end
  end

  // share of the supply on an edge, s in 20 to 80% times from its middle
  // (direction 0 rising, 1 falling), the end segments extended to the rails
  function automatic real edge_level(int direction, real s);
    int i;
    real level;
    i = 0;
    while (i < edge_points - 2 && s > shape_time[direction][i + 1]) i++;
    level = shape_level[direction][i] + (s - shape_time[direction][i])
            * (shape_level[direction][i + 1] - shape_level[direction][i])
            / (shape_time[direction][i + 1] - shape_time[direction][i]);
    if (level < 0.0) level = 0.0;
    if (level > 1.0) level = 1.0;
    return level;
  endfunction

  // gate of path k at time t
  function automatic real gate_voltage(int k, real t);
    real high, low, since_up, rising, falling;
    high = gate_down[k] - gate_up[k];
    high = high - period * $floor(high / period);
    low = period - high;

    // time from the rising crossing, wrapped into the period centred on the pulse
    since_up = t - gate_up[k] + low / 2.0;
    since_up = since_up - period * $floor(since_up / period) - low / 2.0;

    rising = edge_level(0, since_up / gate_rise[k]);
    falling = edge_level(1, (since_up - high) / gate_fall[k]);
    return vdd * (rising < falling ? rising : falling);
  endfunction

  // switch conductance of path k, linear between table points and held beyond them
  function automatic real switch_conductance(int k, real vgs);
    int low, high, middle;
    real share;
    if (vgs <= table_vgs[0]) return conductance[k][0];
    if (vgs >= table_vgs[table_points - 1]) return conductance[k][table_points - 1];
    low = 0;
    high = table_points - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (table_vgs[middle] <= vgs) low = middle;
      else high = middle;
    end
    share = (vgs - table_vgs[low]) / (table_vgs[high] - table_vgs[low]);
    return conductance[k][low] + share * (conductance[k][high] - conductance[k][low]);
  endfunction

  // one backward Euler step of the star network
  always @(posedge tick) begin : step
    real now, h, node_conductance, node_current, vgs, g, hold;
    real keep [PATHS];

    now = $realtime * 1e-15;
    h = now - last_time;
    last_time = now;
    if (h > 0.0) begin
      node_conductance = 1.0 / r_thevenin + c_rf / h;
      node_current = source * source_share / r_thevenin + c_rf * rf / h;

      // The switch's source is the lower of its two terminals, taken from
      // the previous step.
      for (int k = 0; k < PATHS; k++) begin
        gate[k] = gate_voltage(k, now);
        vgs = gate[k] - (rf < baseband[k] ? rf : baseband[k]);
        g = switch_conductance(k, vgs);
        hold = c_bb[k] / h;
        keep[k] = hold / (hold + g);
        node_conductance += g * keep[k];
        node_current += g * keep[k] * baseband[k];
      end

      rf = node_current / node_conductance;
      for (int k = 0; k < PATHS; k++)
        baseband[k] = keep[k] * baseband[k] + (1.0 - keep[k]) * rf;
    end
  end
endmodule
