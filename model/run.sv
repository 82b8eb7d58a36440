// Code-file runner for the mersteer model

`timescale 1ns / 1fs

module mersteer_run;

  localparam real PHASE_GAP_NS = 0.1;

  string codes_path, out_path;
  real period_ns, start_ns, en_ns, offset_ns;
  int points, extra;

  logic en = 1'b0;
  logic ph1 = 1'b0, ph2 = 1'b0, ph3 = 1'b0;
  logic [7:0] d = 8'h00;
  logic [7:0] codes [$];
  logic ready;
  real outp, outn;

  // The runner reads the model's present() at each instant, so the fixed-step outputs are off
  mersteer_dac #(.STEP_NS(0.0)) dut (
    .en(en), .ph1(ph1), .ph2(ph2), .ph3(ph3), .ph1b(~ph1), .ph2b(~ph2), .ph3b(~ph3),
    .d(d), .ready(ready), .outp(outp), .outn(outn)
  );

  // Read the settings and the code list
  task automatic setup();
    int fd, items;
    logic [7:0] code;
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "run: no +codes=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "run: no +out=FILE");
    if (!$value$plusargs("period_ns=%f", period_ns)) period_ns = 1.0e3 / 300;
    if (!$value$plusargs("start_ns=%f", start_ns)) start_ns = 5.0;
    if (!$value$plusargs("en_ns=%f", en_ns)) en_ns = start_ns + 0.1;
    if (!$value$plusargs("offset_ns=%f", offset_ns)) offset_ns = 0.0;
    if (!$value$plusargs("points=%d", points)) points = 8;
    if (!$value$plusargs("extra=%d", extra)) extra = 3;
    fd = $fopen(codes_path, "r");
    if (fd == 0) $fatal(1, "run: cannot open %s", codes_path);
    while (!$feof(fd)) begin
      items = $fscanf(fd, "%h\n", code);
      if (items != 1) $fatal(1, "run: %s: not a hex code after %0d codes", codes_path, codes.size());
      codes.push_back(code);
    end
    $fclose(fd);
    if (codes.size() == 0) $fatal(1, "run: %s holds no code", codes_path);
  endtask

  // Phases restart at start_ns with ph3 first, each high for a third of the period less the gap
  // Each wait runs to an absolute time, so rounding to the time precision never accumulates.
  task automatic advance_to(real time_ns);
    if (time_ns > $realtime) #(time_ns - $realtime);
  endtask

  task automatic phases();
    real first;
    for (int period = 0; ; period++) begin
      first = start_ns + period * period_ns;
      advance_to(first);
      ph3 = 1'b1;
      advance_to(first + period_ns / 3 - PHASE_GAP_NS);
      ph3 = 1'b0;
      advance_to(first + period_ns / 3);
      ph1 = 1'b1;
      advance_to(first + 2 * period_ns / 3 - PHASE_GAP_NS);
      ph1 = 1'b0;
      advance_to(first + 2 * period_ns / 3);
      ph2 = 1'b1;
      advance_to(first + period_ns - PHASE_GAP_NS);
      ph2 = 1'b0;
    end
  endtask

  // Launch one code on each rise of ph3
  task automatic launch();
    foreach (codes[index]) begin
      advance_to(start_ns + index * period_ns);
      d = codes[index];
    end
  endtask

  // Write the outputs at points per period, from start_ns plus the offset
  task automatic record();
    int fd, total;
    fd = $fopen(out_path, "w");
    if (fd == 0) $fatal(1, "run: cannot write %s", out_path);
    total = (codes.size() + extra) * points;
    for (int index = 0; index < total; index++) begin
      advance_to(start_ns + offset_ns + index * period_ns / points);
      $fwrite(fd, "%.6f %.9e %.9e %0d\n", $realtime, dut.present(1), dut.present(0), ready === 1'b1);
    end
    $fclose(fd);
    $finish;
  endtask

  initial begin
    setup();
    fork
      phases();
      launch();
      begin
        advance_to(en_ns);
        en = 1'b1;
      end
      record();
    join
  end

endmodule
