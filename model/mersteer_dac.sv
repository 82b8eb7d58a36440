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
  localparam int CELLS = 65;
  localparam real MID = 8'h80;
  localparam real TWO_PI = 2.0 * 3.14159265358979;

  // Fitted terms (times in ns, currents in A, glitch areas in fC); the clock terms come with every latch edge
  real t_delay_ns, tau_ns, ring_ghz, ring_damping_per_ns, ring_rel, ring_phase_rad;
  real glitch_t0_ns, glitch_in_fc, glitch_out_fc, boundary_rise_fc, boundary_fall_fc;
  real clock_p_fc, clock_n_fc;
  real base_p, base_n;
  real unary_p [1:63];
  real unary_n [1:63];
  real binary_p [0:1];
  real binary_n [0:1];

  // Handover of each cell (unary 1 to 63, then binary 1 and 0) turning on and turning off, in ns
  // against the mean of a full-scale step, and the later handover per cell fewer than all 65
  real handover_on [CELLS];
  real handover_off [CELLS];
  real step_shift_on_ns, step_shift_off_ns;

  // Recent latch edges: time, the clock and boundary glitches of each side, and every moved
  // cell's onset, step and glitch area
  real edge_ns [EVENTS];
  real shared_onset [EVENTS];
  real area_p [EVENTS];
  real area_n [EVENTS];
  int  moved_count [EVENTS];
  real onset [EVENTS][CELLS];
  real cell_step_p [EVENTS][CELLS];
  real cell_step_n [EVENTS][CELLS];
  real cell_area_p [EVENTS][CELLS];
  real cell_area_n [EVENTS][CELLS];
  real last_onset [EVENTS];

  // Sums that hold once every moved cell of an edge has started (see present)
  real settle_sum_p [EVENTS];
  real settle_sum_n [EVENTS];
  real ring_cos_p [EVENTS];
  real ring_cos_n [EVENTS];
  real ring_sin_p [EVENTS];
  real ring_sin_n [EVENTS];
  int  newest;

  // Static level of each side for every code, summed once after the parameters are read
  real level_table_p [256];
  real level_table_n [256];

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
    bit got_on [CELLS];
    bit got_off [CELLS];
    scalars = 0;
    foreach (got_p[k]) begin
      got_p[k] = 0;
      got_n[k] = 0;
    end
    foreach (got_on[k]) begin
      got_on[k] = 0;
      got_off[k] = 0;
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
      else if (name == "step_shift_on_ns") step_shift_on_ns = value;
      else if (name == "step_shift_off_ns") step_shift_off_ns = value;
      else if (name.len() > 12 && name.substr(0, 11) == "handover_on_") begin
        index = cell_index(name.substr(12, name.len() - 1));
        if (index < 0) $fatal(1, "mersteer_dac: %s: unknown cell %s", path, name);
        scalars--;
        handover_on[index] = value;
        got_on[index] = 1;
      end
      else if (name.len() > 13 && name.substr(0, 12) == "handover_off_") begin
        index = cell_index(name.substr(13, name.len() - 1));
        if (index < 0) $fatal(1, "mersteer_dac: %s: unknown cell %s", path, name);
        scalars--;
        handover_off[index] = value;
        got_off[index] = 1;
      end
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
    foreach (got_on[k]) if (!got_on[k] || !got_off[k]) missing++;
    if (missing || scalars != 21) $fatal(1, "mersteer_dac: %s lacks %0d cells and holds %0d of 21 terms", path, missing, scalars);
  endfunction

  // Index of a cell name: unary 1 to 63 at 0 to 62, b1 at 63, b0 at 64, else -1
  function automatic int cell_index(string label);
    int number, items;
    if (label == "b1") return 63;
    if (label == "b0") return 64;
    items = $sscanf(label, "%d", number);
    if (items != 1 || number < 1 || number > 63) return -1;
    return number - 1;
  endfunction

  function automatic bit index_on(logic [7:0] code, int index);
    if (index == 63) return code[1];
    if (index == 64) return code[0];
    return cell_on(code, index + 1);
  endfunction

  function automatic real on_current(int index, bit positive);
    if (index == 63) return positive ? binary_p[1] : binary_n[1];
    if (index == 64) return positive ? binary_p[0] : binary_n[0];
    return positive ? unary_p[index + 1] : unary_n[index + 1];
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

  // Cells that move onto outp (in) and onto outn (out): the unary cells between the two
  // thermometer codes, and each binary bit that changes
  function automatic int moved(logic [7:0] old_code, logic [7:0] new_code, bit to_p);
    int count;
    if (to_p) count = new_code[7:2] > old_code[7:2] ? new_code[7:2] - old_code[7:2] : 0;
    else count = old_code[7:2] > new_code[7:2] ? old_code[7:2] - new_code[7:2] : 0;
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
  // A settling time of zero makes the step complete at its onset.
  function automatic real remainder(real local_ns);
    real ring;
    if (local_ns < 0) return 1.0;
    ring = ring_rel * $exp(-ring_damping_per_ns * local_ns) * $sin(TWO_PI * ring_ghz * local_ns + ring_phase_rad);
    return (tau_ns > 0 ? $exp(-local_ns / tau_ns) : 0.0) - ring;
  endfunction

  // A +mersteer_dac_params=FILE plusarg overrides PARAMS, because Icarus cannot pass a string
  // parameter down from a parameter of the bench.
  initial begin
    string path;
    if (!$value$plusargs("mersteer_dac_params=%s", path)) path = PARAMS;
    load(path);
    for (int code = 0; code < 256; code++) begin
      level_table_p[code] = static_p(code);
      level_table_n[code] = static_n(code);
    end

    // Past this time from its onset an edge's terms are below 1e-8 of its step and are skipped
    quiet_ns = 2 * glitch_t0_ns;
    if (18.5 * tau_ns > quiet_ns) quiet_ns = 18.5 * tau_ns;
    if (ring_damping_per_ns > 0 && 18.5 / ring_damping_per_ns > quiet_ns) quiet_ns = 18.5 / ring_damping_per_ns;
    newest = 0;
    captured = 8'h80;
    latched = 8'h80;
    level_p = 0.0;
    level_n = 0.0;
    foreach (edge_ns[k]) clear(k);
  end

  sequencer wake (.clk(ph3), .en(en), .\force (force_q), .forceb(forceb), .ready(ready));

  // L1 takes d and force in ph1
  always @(posedge ph1 or negedge en)
    if (!en) captured <= 8'h80;
    else captured <= force_q ? 8'h80 : d;

  // Forget the terms of one edge
  function automatic void clear(int slot);
    edge_ns[slot] = -1.0e9;
    moved_count[slot] = 0;
    shared_onset[slot] = 0.0;
    last_onset[slot] = 0.0;
    area_p[slot] = 0.0;
    area_n[slot] = 0.0;
    settle_sum_p[slot] = 0.0;
    settle_sum_n[slot] = 0.0;
    ring_cos_p[slot] = 0.0;
    ring_cos_n[slot] = 0.0;
    ring_sin_p[slot] = 0.0;
    ring_sin_n[slot] = 0.0;
  endfunction

  // Latch edge at ck (ph3b while en is high): record every moved cell's step, onset and glitch
  always @(posedge ph3b or negedge en) begin
    if (!en) latched <= 8'h80;
    else begin : latch_edge
      logic [7:0] code;
      int into, away, slot, count, lowest, highest;
      real crossing_p, crossing_n, shift, mean_onset, weight, cosine, sine;
      bit turns_on;
      code = captured;
      into = moved(latched, code, 1);
      away = moved(latched, code, 0);
      slot = (newest + 1) % EVENTS;
      clear(slot);
      edge_ns[slot] = $realtime;

      // Each moved cell starts at its own handover, later in a step of fewer cells
      count = 0;
      mean_onset = 0.0;
      lowest = code[7:2] < latched[7:2] ? code[7:2] : latched[7:2];
      highest = code[7:2] < latched[7:2] ? latched[7:2] : code[7:2];
      // Visit the unary cells between the two codes, then jump to the binary cells
      for (int index = lowest; index < CELLS; index++) begin
        if (index == highest && index < 63) index = 63;
        if (index_on(code, index) == index_on(latched, index)) continue;
        turns_on = index_on(code, index);
        shift = turns_on ? handover_on[index] + step_shift_on_ns * (CELLS - into - away)
                         : handover_off[index] + step_shift_off_ns * (CELLS - into - away);
        onset[slot][count] = shift;
        cell_step_p[slot][count] = turns_on ? on_current(index, 1) : -on_current(index, 1);
        cell_step_n[slot][count] = turns_on ? -on_current(index, 0) : on_current(index, 0);
        cell_area_p[slot][count] = turns_on ? glitch_in_fc : glitch_out_fc;
        cell_area_n[slot][count] = turns_on ? glitch_out_fc : glitch_in_fc;
        if (count == 0 || shift > last_onset[slot]) last_onset[slot] = shift;
        mean_onset += shift;

        // Sums of the settling and ring terms over the cells, for times after the last onset
        weight = tau_ns > 0 ? $exp(shift / tau_ns) : 0.0;
        settle_sum_p[slot] += cell_step_p[slot][count] * weight;
        settle_sum_n[slot] += cell_step_n[slot][count] * weight;
        weight = $exp(ring_damping_per_ns * shift);
        cosine = weight * $cos(TWO_PI * ring_ghz * shift);
        sine = weight * $sin(TWO_PI * ring_ghz * shift);
        ring_cos_p[slot] += cell_step_p[slot][count] * cosine;
        ring_cos_n[slot] += cell_step_n[slot][count] * cosine;
        ring_sin_p[slot] += cell_step_p[slot][count] * sine;
        ring_sin_n[slot] += cell_step_n[slot][count] * sine;
        count++;
      end
      moved_count[slot] = count;
      if (count > 0) shared_onset[slot] = mean_onset / count;

      // The 0x7F/0x80 crossing counts where binary and unary cells move against each other
      crossing_p = 0.0;
      crossing_n = 0.0;
      if (((latched < MID) != (code < MID)) && into > 0 && away > 0) begin
        crossing_p = (code >= MID) ? boundary_rise_fc : boundary_fall_fc;
        crossing_n = (code >= MID) ? boundary_fall_fc : boundary_rise_fc;
      end
      area_p[slot] = crossing_p;
      area_n[slot] = crossing_n;
      newest = slot;
      level_p = level_table_p[code];
      level_n = level_table_n[code];
      latched <= code;
    end
  end

  // Powered down, the bias is off and both sides are zero. On en the levels come up at once.
  always @(en) begin
    if (en) begin
      level_p = level_table_p[latched];
      level_n = level_table_n[latched];
    end else begin
      level_p = 0.0;
      level_n = 0.0;
    end
    foreach (edge_ns[k]) clear(k);
  end

  // Output of one side at the present time. A reader that samples at its own instants (the
  // runner) calls this instead of reading outp and outn, which are only as fresh as STEP_NS.
  // Once every moved cell of an edge has started and its glitches have passed, the cells' terms
  // are summed in closed form from the sums kept at the edge.
  function automatic real present(bit positive);
    real total, local_ns, decay, angle;
    total = positive ? level_p : level_n;
    for (int k = 0; k < EVENTS; k++) begin
      local_ns = $realtime - edge_ns[k] - t_delay_ns;
      if (local_ns - last_onset[k] > quiet_ns) continue;

      // Clock feedthrough at the edge, boundary glitch with the moved cells
      total += (positive ? clock_p_fc : clock_n_fc) * 1.0e-6 * triangle(local_ns);
      total += (positive ? area_p[k] : area_n[k]) * 1.0e-6 * triangle(local_ns - shared_onset[k]);

      if (local_ns >= last_onset[k] + 2 * glitch_t0_ns) begin
        decay = tau_ns > 0 ? $exp(-local_ns / tau_ns) : 0.0;
        angle = TWO_PI * ring_ghz * local_ns + ring_phase_rad;
        total -= decay * (positive ? settle_sum_p[k] : settle_sum_n[k]);
        total += ring_rel * $exp(-ring_damping_per_ns * local_ns)
               * ($sin(angle) * (positive ? ring_cos_p[k] : ring_cos_n[k]) - $cos(angle) * (positive ? ring_sin_p[k] : ring_sin_n[k]));
      end else
        for (int c = 0; c < moved_count[k]; c++) begin
          if (positive) total += -cell_step_p[k][c] * remainder(local_ns - onset[k][c]) + cell_area_p[k][c] * 1.0e-6 * triangle(local_ns - onset[k][c]);
          else total += -cell_step_n[k][c] * remainder(local_ns - onset[k][c]) + cell_area_n[k][c] * 1.0e-6 * triangle(local_ns - onset[k][c]);
        end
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
