// Model bench: the phase logic clocking the real-number stage, on a ramp or on listed input levels
`timescale 1ns / 1ps

module model_tb;

  localparam realtime HALF_PERIOD = 156.25;
  localparam int FRAME_TICKS = 16;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic p1;
  logic p1e;
  logic p2;
  logic en_out;
  logic en_vbn;
  logic sleep;
  real  vin;
  real  vref;
  real  vcm;
  real  out;

  brosca_phases phases (
    .clk(clk), .rst_n(rst_n), .test_en(1'b0), .test_sel(2'b00), .pd(1'b0),
    .p1(p1), .p1e(p1e), .p2(p2), .en_out(en_out), .en_vbn(en_vbn), .sleep(sleep)
  );

  brosca_stage_model stage (
    .vin(vin), .vref(vref), .vcm(vcm), .p1(p1), .p1e(p1e), .p2(p2), .sleep(sleep), .out(out)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // Settings
  string samples_path;
  string levels_path;
  int    ramp_frames = 0;
  real   ramp_low;
  real   ramp_high;
  int    warm_frames = 2;
  int    samples_file;
  real   levels [$];

  // Input sampled where p1e falls, output where p2 falls
  // The charge on vm is frozen when S3 opens, so a moving input counts at p1e's fall, not p1's.
  real vin_sampled;
  int  frame = 0;
  int  written = 0;

  always @(negedge p1e) if (rst_n) vin_sampled = vin;

  always @(negedge p2) begin
    if (rst_n) begin
      if (frame >= warm_frames) begin
        $fdisplay(samples_file, "%.9e %.9e", vin_sampled, out);
        written++;
      end
      frame++;
    end
  end

  // Input for the present frame
  // A ramp moves vin every step of the model's clock, so the value sampled at p1e's fall lies
  // between levels; listed levels change at the start of each phase 2, well before the next sample.
  function automatic real ramp_at(input realtime now, input realtime start, input realtime span);
    real share;
    share = (now - start) / span;
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    return ramp_low + (ramp_high - ramp_low) * share;
  endfunction

  task automatic read_levels(input string path);
    int file;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_tb: cannot open %s", path);
    while ($fscanf(file, "%f", value) == 1) levels.push_back(value);
    $fclose(file);
    if (levels.size() == 0) $fatal(1, "model_tb: no levels in %s", path);
  endtask

  initial begin
    realtime frame_time;
    realtime start;
    if (!$value$plusargs("samples=%s", samples_path)) $fatal(1, "model_tb: no +samples=FILE");
    if (!$value$plusargs("vref=%f", vref)) $fatal(1, "model_tb: no +vref=");
    if (!$value$plusargs("vcm=%f", vcm)) $fatal(1, "model_tb: no +vcm=");
    void'($value$plusargs("warm=%d", warm_frames));
    if ($value$plusargs("levels=%s", levels_path)) begin
      read_levels(levels_path);
    end else if ($value$plusargs("ramp=%d", ramp_frames)) begin
      if (!$value$plusargs("low=%f", ramp_low) || !$value$plusargs("high=%f", ramp_high))
        $fatal(1, "model_tb: a ramp needs +low= and +high=");
    end else begin
      $fatal(1, "model_tb: give +levels=FILE or +ramp=FRAMES");
    end

    samples_file = $fopen(samples_path, "w");
    if (samples_file == 0) $fatal(1, "model_tb: cannot write %s", samples_path);

    frame_time = FRAME_TICKS * 2 * HALF_PERIOD;
    vin = levels.size() > 0 ? levels[0] : ramp_low;

    // Reset as a falling edge, which the RTL's asynchronous resets need, released away from the
    // clock's edges
    #(1.0);
    rst_n = 1'b0;
    #(HALF_PERIOD * 3.5 - 1.0);
    rst_n = 1'b1;

    if (levels.size() > 0) begin
      // warm-up frames at the first level, then one frame a level
      repeat (warm_frames) @(negedge p2);
      foreach (levels[k]) begin
        vin = levels[k];
        @(negedge p2);
      end
    end else begin
      repeat (warm_frames) @(negedge p2);
      start = $realtime;
      while (written < ramp_frames) begin
        #(1.0);
        vin = ramp_at($realtime, start, (ramp_frames - 1) * frame_time);
      end
    end

    // let the writer at this p2 fall go first
    #(1.0);
    $fclose(samples_file);
    $display("model_tb: %0d samples", written);
    $finish;
  end

endmodule
