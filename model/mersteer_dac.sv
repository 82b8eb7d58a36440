// mersteer real-number model

`timescale 1ns / 1fs

module mersteer_dac #(
  parameter string PARAMS = "mersteer_dac.params",
  parameter real   STEP_NS = 0.01
) (
  input  logic       en,
  input  logic       ph1, ph2, ph3, ph1b, ph2b, ph3b,
  input  logic [7:0] d,
  output logic       ready,
  output real        outp,
  output real        outn
);

  localparam int EVENTS = 4;
  localparam real MID = 8'h80;

  // Fitted terms (times in ns, currents in A, glitch areas in fC); the clock terms come with every latch edge
  real t_delay_ns, tau_ns, ring_ghz, ring_damping_per_ns, ring_rel, ring_phase_rad;
  real glitch_t0_ns, glitch_in_fc, glitch_out_fc, boundary_rise_fc, boundary_fall_fc;
  real clock_p_fc, clock_n_fc;
  real base_p, base_n;
  real unary_p [1:63];
  real unary_n [1:63];
  real binary_p [0:1];
  real binary_n [0:1];

  // Recent latch edges: time, step and glitch area of each side
  real edge_ns [EVENTS];
  real step_p [EVENTS];
  real step_n [EVENTS];
  real area_p [EVENTS];
  real area_n [EVENTS];
  int  newest;

  real quiet_ns;
  logic force_q, forceb;
  logic [7:0] captured, latched;
  real level_p, level_n;

  // Read the parameter file
  function automatic void load(string path);
    int fd, items, index, missing;
    string line, name;
    real value;
    int scalars;
    bit got_p [1:63];
    bit got_n [1:63];
    scalars = 0;
    foreach (got_p[k]) begin
      got_p[k] = 0;
      got_n[k] = 0;
    end
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "mersteer_dac: cannot open %s", path);
    while ($fgets(line, fd)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      items = $sscanf(line, "%s %f", name, value);
      if (items != 2) $fatal(1, "mersteer_dac: %s: unreadable line %s", path, line);
      scalars++;
      if (name == "t_delay_ns") t_delay_ns = value;
      else if (name == "tau_ns") tau_ns = value;
      else if (name == "ring_ghz") ring_ghz = value;
      else if (name == "ring_damping_per_ns") ring_damping_per_ns = value;
      else if (name == "ring_rel") ring_rel = value;
      else if (name == "ring_phase_rad") ring_phase_rad = value;
      else if (name == "glitch_t0_ns") glitch_t0_ns = value;
      else if (name == "glitch_in_fc") glitch_in_fc = value;
      else if (name == "glitch_out_fc") glitch_out_fc = value;
      else if (name == "boundary_rise_fc") boundary_rise_fc = value;
      else if (name == "boundary_fall_fc") boundary_fall_fc = value;
      else if (name == "clock_p_fc") clock_p_fc = value;
      else if (name == "clock_n_fc") clock_n_fc = value;
      else if (name == "base_p") base_p = value;
      else if (name == "base_n") base_n = value;
      else if (name == "binary_1_p") binary_p[1] = value;
      else if (name == "binary_1_n") binary_n[1] = value;
      else if (name == "binary_0_p") binary_p[0] = value;
      else if (name == "binary_0_n") binary_n[0] = value;
      else if (name.len() > 8 && name.substr(0, 5) == "unary_") begin
        items = $sscanf(name.substr(6, name.len() - 1), "%d", index);
        if (items != 1 || index < 1 || index > 63) $fatal(1, "mersteer_dac: %s: unknown cell %s", path, name);
        scalars--;
        if (name.substr(name.len() - 2, name.len() - 1) == "_p") begin
          unary_p[index] = value;
          got_p[index] = 1;
        end else begin
          unary_n[index] = value;
          got_n[index] = 1;
        end
      end else $fatal(1, "mersteer_dac: %s: unknown name %s", path, name);
    end
    $fclose(fd);

    // Every fitted term and both currents of every cell must be there
    missing = 0;
    foreach (got_p[k]) if (!got_p[k] || !got_n[k]) missing++;
    if (missing || scalars != 19) $fatal(1, "mersteer_dac: %s lacks %0d cells and holds %0d of 19 terms", path, missing, scalars);
  endfunction

  function automatic bit cell_on(logic [7:0] code, int k);
    return code[7:2] >= k;
  endfunction

  // Static level of each side for a code
  function automatic real static_p(logic [7:0] code);
    real total = base_p;
    for (int k = 1; k <= 63; k++) if (cell_on(code, k)) total += unary_p[k];
    if (code[1]) total += binary_p[1];
    if (code[0]) total += binary_p[0];
    return total;
  endfunction

  function automatic real static_n(logic [7:0] code);
    real total = base_n;
    for (int k = 1; k <= 63; k++) if (!cell_on(code, k)) total += unary_n[k];
    if (!code[1]) total += binary_n[1];
    if (!code[0]) total += binary_n[0];
    return total;
  endfunction

  // Cells that move onto outp (in) and onto outn (out)
  function automatic int moved(logic [7:0] old_code, logic [7:0] new_code, bit to_p);
    int count = 0;
    for (int k = 1; k <= 63; k++) if (cell_on(new_code, k) != cell_on(old_code, k) && cell_on(new_code, k) == to_p) count++;
    for (int b = 0; b < 2; b++) if (new_code[b] != old_code[b] && new_code[b] == to_p) count++;
    return count;
  endfunction

  // Glitch of eq. 4, unit area
  function automatic real triangle(real local_ns);
    if (local_ns <= 0 || local_ns >= 2 * glitch_t0_ns) return 0.0;
    if (local_ns < glitch_t0_ns) return local_ns / (glitch_t0_ns * glitch_t0_ns);
    return (2 * glitch_t0_ns - local_ns) / (glitch_t0_ns * glitch_t0_ns);
  endfunction

  // Remaining part of a unit step: settling exponential (eq. 1) less the damped ring (eq. 2)
  function automatic real remainder(real local_ns);
    real ring;
    if (local_ns < 0) return 1.0;
    ring = ring_rel * $exp(-ring_damping_per_ns * local_ns) * $sin(2.0 * 3.14159265358979 * ring_ghz * local_ns + ring_phase_rad);
    return $exp(-local_ns / tau_ns) - ring;
  endfunction

  // A +mersteer_dac_params=FILE plusarg overrides PARAMS, because Icarus cannot pass a string
  // parameter down from a parameter of the bench.
  initial begin
    string path;
    if (!$value$plusargs("mersteer_dac_params=%s", path)) path = PARAMS;
    load(path);

    // Past this time from its onset an edge's terms are below 1e-8 of its step and are skipped
    quiet_ns = 2 * glitch_t0_ns;
    if (18.5 * tau_ns > quiet_ns) quiet_ns = 18.5 * tau_ns;
    if (ring_damping_per_ns > 0 && 18.5 / ring_damping_per_ns > quiet_ns) quiet_ns = 18.5 / ring_damping_per_ns;
    newest = 0;
    captured = 8'h80;
    latched = 8'h80;
    level_p = 0.0;
    level_n = 0.0;
    foreach (edge_ns[k]) begin
      edge_ns[k] = -1.0e9;
      step_p[k] = 0.0;
      step_n[k] = 0.0;
      area_p[k] = 0.0;
      area_n[k] = 0.0;
    end
  end

  sequencer wake (.clk(ph3), .en(en), .\force (force_q), .forceb(forceb), .ready(ready));

  // L1 takes d and force in ph1
  always @(posedge ph1 or negedge en)
    if (!en) captured <= 8'h80;
    else captured <= force_q ? 8'h80 : d;

  // Latch edge at ck (ph3b while en is high): record the step and its glitches
  always @(posedge ph3b or negedge en) begin
    if (!en) latched <= 8'h80;
    else begin : latch_edge
      logic [7:0] code;
      int into, away, slot;
      real crossing_p, crossing_n, new_p, new_n;
      code = captured;
      into = moved(latched, code, 1);
      away = moved(latched, code, 0);
      new_p = static_p(code);
      new_n = static_n(code);

      // The 0x7F/0x80 crossing counts where binary and unary cells move against each other
      crossing_p = 0.0;
      crossing_n = 0.0;
      if (((latched < MID) != (code < MID)) && into > 0 && away > 0) begin
        crossing_p = (code >= MID) ? boundary_rise_fc : boundary_fall_fc;
        crossing_n = (code >= MID) ? boundary_fall_fc : boundary_rise_fc;
      end

      slot = (newest + 1) % EVENTS;
      edge_ns[slot] = $realtime;
      step_p[slot] = new_p - level_p;
      step_n[slot] = new_n - level_n;
      area_p[slot] = clock_p_fc + into * glitch_in_fc + away * glitch_out_fc + crossing_p;
      area_n[slot] = clock_n_fc + away * glitch_in_fc + into * glitch_out_fc + crossing_n;
      newest = slot;
      level_p = new_p;
      level_n = new_n;
      latched <= code;
    end
  end

  // Powered down, the bias is off and both sides are zero. On en the levels come up at once.
  always @(en) begin
    if (en) begin
      level_p = static_p(latched);
      level_n = static_n(latched);
    end else begin
      level_p = 0.0;
      level_n = 0.0;
    end
    foreach (edge_ns[k]) begin
      step_p[k] = 0.0;
      step_n[k] = 0.0;
      area_p[k] = 0.0;
      area_n[k] = 0.0;
    end
  end

  // Output of one side at the present time. A reader that samples at its own instants (the
  // runner) calls this instead of reading outp and outn, which are only as fresh as STEP_NS.
  function automatic real present(bit positive);
    real total, local_ns;
    total = positive ? level_p : level_n;
    for (int k = 0; k < EVENTS; k++) begin
      local_ns = $realtime - edge_ns[k] - t_delay_ns;
      if (local_ns > quiet_ns) continue;
      if (positive) total += -step_p[k] * remainder(local_ns) + area_p[k] * 1.0e-6 * triangle(local_ns);
      else total += -step_n[k] * remainder(local_ns) + area_n[k] * 1.0e-6 * triangle(local_ns);
    end
    return total;
  endfunction

  // Continuous outputs on the fixed time step, none when STEP_NS is zero
  initial begin
    outp = 0.0;
    outn = 0.0;
    if (STEP_NS > 0)
      forever begin
        #(STEP_NS);
        outp = present(1);
        outn = present(0);
      end
  end

endmodule
