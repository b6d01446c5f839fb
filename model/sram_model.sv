// Real-number model of the SRAM core: the read path's equations with figures from a parameter
// file (+params=PATH, lines "name value" in SI units, # comments). It stands in for the core
// with the ports of tests/rtl/core_model.sv.
//
// A read launched at CLK rise, in seconds:
//   c_rbl   = c_rbl_fixed + (bitline_cells + off_ports) * c_port
//   t_eval  = (c_rbl / c_rbl_timing) * c_timing * (vdd - v_timing_trip) / i_timing + t_detect
//               from RWLD up: the timing line falls from VDD to the SENSE detector's trip,
//               then SENSE rises; c_rbl_timing is c_rbl with timing_cells cells, the bitline
//               the timing line is drawn for, so a longer bitline grows the line with it
//   t_cell  = t_eval + t_row_lead
//               the row's wordline is up before RWLD, whose dummy row is loaded to come last
//   v_one   = vdd - (i_cell      + n_other * i_leak_mid) * t_cell / c_rbl
//   v_zero  = vdd - (i_cell_zero + n_other * i_leak_high) * t_cell / c_rbl
//               n_other = bitline_cells + off_ports - 1; an idle port's current is the same
//               whatever its data, so the other ports set both levels the same way
//   v_vgnd  = vdd - i_vgnd[trim] * t_cell / (c_vgnd + zeros * c_o1)
//               the trim replica discharges VGND through its port and the 1-2-4 legs from
//               the dummy row's read wordline, which rises as a row's, so for t_cell as the
//               cells; each buffer reading a zero ties its stage-1 output to VGND
//   v_trip  = trip_base + trip_slope * v_vgnd
//   bit     = 1 when its bitline is below v_trip at SENSE, else 0
//   access  = t_clk_wlen + (t_wordline + t_eval) + t_capture + t_lvlup
//               (capture and level shifter taken for the edge Q makes)
// q changes at CLK rise plus the access of its edge; the controller samples it at CLK fall.
// The core does nothing while sleep is high, and q holds.
`timescale 1ns/1ps

module sram_model (
  input  logic        clk, sleep, we, re,
  input  logic [3:0]  a,
  input  logic [15:0] d,
  input  logic [2:0]  trim,
  output logic [15:0] q
);

  // ---- parameters --------------------------------------------------------------------------
  localparam int N = 35;
  string names [N];
  real   figure [N];
  bit    given [N];

  // supplies (V) and the array: columns sharing VGND, cells and off ports on a bitline, and
  // the bitline length the timing line is drawn for
  real vdd, vddd, columns, bitline_cells, off_ports, timing_cells;
  // data bitline: capacitance a port and the rest (F), port currents (A): a reading one, a
  // reading zero, an idle port with the line at mid-supply and at VDD (positive discharges)
  real c_port, c_rbl_fixed, i_cell, i_cell_zero, i_leak_mid, i_leak_high;
  // timing line: capacitance (F), discharge current (A), the detector's trip (V), TBL trip to
  // SENSE (s)
  real c_timing, i_timing, v_timing_trip, t_detect;
  // VGND: capacitance with every buffer reading a one, added by each zero (F), the trim
  // replica's current per code (A); the read buffer's trip against VGND (V, V/V)
  real c_vgnd, c_o1, trip_base, trip_slope;
  real i_vgnd [8];
  // stage delays (s): CLK to WLENR, WLENR to RWLD up, the row's wordline up ahead of RWLD,
  // SENSE to the read buffer's Q, and the level shifter, for each edge of Q
  real t_clk_wlen, t_wordline, t_row_lead, t_capture_rise, t_capture_fall, t_lvlup_rise,
       t_lvlup_fall;

  initial begin
    names = '{
      "vdd", "vddd", "columns", "bitline_cells", "off_ports", "timing_cells",
      "c_port", "c_rbl_fixed", "i_cell", "i_cell_zero", "i_leak_mid", "i_leak_high",
      "c_timing", "i_timing", "v_timing_trip", "t_detect",
      "c_vgnd", "c_o1", "i_vgnd_0", "i_vgnd_1", "i_vgnd_2", "i_vgnd_3", "i_vgnd_4", "i_vgnd_5",
      "i_vgnd_6", "i_vgnd_7", "trip_base", "trip_slope",
      "t_clk_wlen", "t_wordline", "t_row_lead", "t_capture_rise", "t_capture_fall",
      "t_lvlup_rise", "t_lvlup_fall"};
  end

  function automatic real get(input string name);
    for (int k = 0; k < N; k++) if (names[k] == name) return figure[k];
    $fatal(1, "sram_model: no parameter '%s'", name);
    return 0.0;
  endfunction

  task automatic assign_params;
    vdd = get("vdd");                   vddd = get("vddd");
    columns = get("columns");           bitline_cells = get("bitline_cells");
    off_ports = get("off_ports");       timing_cells = get("timing_cells");
    c_port = get("c_port");             c_rbl_fixed = get("c_rbl_fixed");
    i_cell = get("i_cell");             i_cell_zero = get("i_cell_zero");
    i_leak_mid = get("i_leak_mid");     i_leak_high = get("i_leak_high");
    c_timing = get("c_timing");         i_timing = get("i_timing");
    v_timing_trip = get("v_timing_trip"); t_detect = get("t_detect");
    c_vgnd = get("c_vgnd");             c_o1 = get("c_o1");
    trip_base = get("trip_base");       trip_slope = get("trip_slope");
    for (int c = 0; c < 8; c++) i_vgnd[c] = get($sformatf("i_vgnd_%0d", c));
    t_clk_wlen = get("t_clk_wlen");     t_wordline = get("t_wordline");
    t_row_lead = get("t_row_lead");
    t_capture_rise = get("t_capture_rise"); t_capture_fall = get("t_capture_fall");
    t_lvlup_rise = get("t_lvlup_rise"); t_lvlup_fall = get("t_lvlup_fall");
  endtask

  // a plain decimal number with an optional exponent, nothing else
  function automatic bit is_number(input string s);
    int i = 0;
    int digits = 0;
    if (s.len() == 0) return 0;
    if (s[0] == "+" || s[0] == "-") i++;
    while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
    if (i < s.len() && s[i] == ".") begin
      i++;
      while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < s.len() && (s[i] == "e" || s[i] == "E")) begin
      i++;
      if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
      digits = 0;
      while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == s.len();
  endfunction

  function automatic int index_of(input string s);
    for (int k = 0; k < N; k++) if (names[k] == s) return k;
    return -1;
  endfunction

  task automatic read_params;
    string path, line, name, text, extra;
    int fd, n, line_no, k, cut;
    real v;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "sram_model: no parameter file given (+params=PATH)");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "sram_model: can't open parameter file '%s'", path);
    line_no = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      line_no++;
      // drop a comment and the line end
      cut = 0;
      while (cut < line.len() && line[cut] != "#" && line[cut] != 8'd10 && line[cut] != 8'd13)
        cut++;
      line = line.substr(0, cut - 1);
      name = "";
      text = "";
      extra = "";
      n = $sscanf(line, "%s %s %s", name, text, extra);
      if (n <= 0 || name == "") continue;
      if (n != 2)
        $fatal(1, "sram_model: %s line %0d: expected 'name value', got '%s'", path, line_no, line);
      k = index_of(name);
      if (k < 0)
        $fatal(1, "sram_model: %s line %0d: unknown parameter '%s'", path, line_no, name);
      if (given[k])
        $fatal(1, "sram_model: %s line %0d: '%s' given twice", path, line_no, name);
      if (!is_number(text))
        $fatal(1, "sram_model: %s line %0d: '%s' is not a number for '%s'", path, line_no, text,
               name);
      void'($sscanf(text, "%g", v));
      figure[k] = v;
      given[k] = 1;
    end
    $fclose(fd);
    for (k = 0; k < N; k++)
      if (!given[k])
        $fatal(1, "sram_model: %s: parameter '%s' is missing", path, names[k]);
    assign_params();
  endtask

  // ---- the read's equations ----------------------------------------------------------------
  real c_rbl, c_rbl_timing, t_eval, t_cell, v_one, v_zero, n_other;

  function automatic real floor0(input real v);
    return (v < 0.0) ? 0.0 : v;
  endfunction

  task automatic derive;
    c_rbl        = c_rbl_fixed + (bitline_cells + off_ports) * c_port;
    c_rbl_timing = c_rbl_fixed + (timing_cells + off_ports) * c_port;
    n_other      = bitline_cells + off_ports - 1.0;
    t_eval       = (c_rbl / c_rbl_timing) * c_timing * (vdd - v_timing_trip)
                   / i_timing + t_detect;
    t_cell       = t_eval + t_row_lead;
    v_one  = floor0(vdd - (i_cell + n_other * i_leak_mid) * t_cell / c_rbl);
    v_zero = floor0(vdd - (i_cell_zero + n_other * i_leak_high) * t_cell / c_rbl);
  endtask

  // VGND at SENSE for a trim code and the number of buffers reading a zero
  function automatic real vgnd_at_sense(input int code, input int zeros);
    return floor0(vdd - i_vgnd[code] * t_cell / (c_vgnd + zeros * c_o1));
  endfunction

  function automatic real trip_at(input real v_vgnd);
    return trip_base + trip_slope * v_vgnd;
  endfunction

  // access of a Q edge, in ns
  function automatic real access_ns(input bit rising);
    real t;
    t = t_clk_wlen + t_wordline + t_eval
        + (rising ? t_capture_rise + t_lvlup_rise
                  : t_capture_fall + t_lvlup_fall);
    return t * 1e9;
  endfunction

  function automatic logic [15:0] read_word(input logic [15:0] word, input int code);
    logic [15:0] word_read;
    real trip;
    int zeros;
    zeros = 0;
    for (int b = 0; b < 16; b++) if (!word[b]) zeros++;
    // the macro's 16 columns share VGND; a model of more columns scales the zeros
    trip = trip_at(vgnd_at_sense(code, int'(zeros * columns / 16.0)));
    for (int b = 0; b < 16; b++)
      word_read[b] = ((word[b] ? v_one : v_zero) < trip);
    return word_read;
  endfunction

  // ---- state -------------------------------------------------------------------------------
  logic [15:0] mem [16];
  real         t_rise_ns, t_fall_ns;

  initial begin
    read_params();
    derive();
    t_rise_ns = access_ns(1);
    t_fall_ns = access_ns(0);
    q = '0;
    foreach (mem[i]) mem[i] = '0;
  end

  always @(posedge clk)
    if (sleep === 1'b0) begin
      if (re === 1'b1) begin
        logic [15:0] word_read;
        if ($isunknown(a) || $isunknown(trim)) word_read = 'x;
        else word_read = read_word(mem[a], trim);
        for (int b = 0; b < 16; b++)
          if (word_read[b] === 1'b1)      q[b] <= #(t_rise_ns) 1'b1;
          else if (word_read[b] === 1'b0) q[b] <= #(t_fall_ns) 1'b0;
          else                        q[b] <= #(t_fall_ns) 1'bx;
      end
      if (we === 1'b1) begin
        if ($isunknown(a)) foreach (mem[i]) mem[i] = 'x;
        else mem[a] <= d;
      end
    end

endmodule
