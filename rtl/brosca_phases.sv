// Switch phases for the switched-capacitor stage, made from the 3.2 MHz bench clock.
// A 4-bit counter splits each 200 kHz frame into 16 ticks, and every phase and mux enable
// is a flip-flop output decoded from the next tick, so no decoder glitch reaches a switch.
// Test mode, the bus selection and power-down are taken only at the end of tick 15. In
// power-down a kit clock gate stops every flip-flop but sleep, and after reset or wake-up
// the first frame holds phase 1 so the stage settles before its first phase 2.
module brosca_phases (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test_en,
  input  logic [1:0] test_sel,
  input  logic       pd,
  output logic       p1,
  output logic       p1e,
  output logic       p2,
  output logic       en_out,
  output logic       en_vbn,
  output logic       sleep
);

  localparam logic [1:0] SEL_OUT = 2'b01;
  localparam logic [1:0] SEL_VBN = 2'b10;

  logic       clk_run;
  logic       clk_frame;
  logic [3:0] count;
  logic [3:0] tick;
  logic [3:0] tick_next;
  logic       frame_end;
  logic       go_sleep;
  logic       hold;

  assign frame_end = (tick == 4'd15);
  assign go_sleep = frame_end && pd;

  // Sleep request, frame boundary only
  // The counter stays at tick 15 while asleep, so frame_end is high and pd is then
  // sampled on every edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)         sleep <= 1'b0;
    else if (frame_end) sleep <= pd;
  end

  // Clock gates
  // The run gate passes the edge that takes pd, so the outputs fall with it, and closes
  // from the next one. The frame gate opens for the edge at the end of tick 15 only.
  sky130_fd_sc_hd__dlclkp_1 run_gate (.CLK(clk), .GATE(!sleep), .GCLK(clk_run));
  sky130_fd_sc_hd__dlclkp_1 frame_gate (.CLK(clk_run), .GATE(frame_end), .GCLK(clk_frame));

  // Frame counter
  // count holds tick + 1 in Gray code, so one bit moves per tick and tick 15 is the
  // cleared state.
  function automatic logic [3:0] gray(input logic [3:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [3:0] binary(input logic [3:0] code);
    return {code[3], ^code[3:2], ^code[3:1], ^code[3:0]};
  endfunction

  assign tick = binary(count) - 4'd1;
  assign tick_next = go_sleep ? 4'd15 : tick + 4'd1;

  always_ff @(posedge clk_run or negedge rst_n) begin
    if (!rst_n) count <= 4'd0;
    else        count <= gray(tick_next + 4'd1);
  end

  // Phase 1 hold, for test mode and for the first frame after reset or sleep
  // After reset or sleep p1 is low at the end of tick 15 while hold is still set, which
  // no running frame gives, so the hold is kept for one more frame.
  always_ff @(posedge clk_frame or negedge rst_n) begin
    if (!rst_n) hold <= 1'b1;
    else        hold <= test_en || pd || (hold && !p1);
  end

  // Phases
  // hold changes only at the end of tick 15, where tick_next is 0 and p1, p1e are high and
  // p2 low in every mode, or where go_sleep holds every phase low, so the registered hold
  // can be used here without a lookahead term.
  always_ff @(posedge clk_run or negedge rst_n) begin
    if (!rst_n) begin
      p1  <= 1'b0;
      p1e <= 1'b0;
      p2  <= 1'b0;
    end else begin
      p1  <= !go_sleep && (hold || (tick_next <= 4'd4));
      p1e <= !go_sleep && (hold || (tick_next <= 4'd3));
      p2  <= !go_sleep && !hold && (tick_next >= 4'd6) && (tick_next <= 4'd14);
    end
  end

  // Bus enables
  // The two enables are also the applied selection. A request for one source while the
  // other is on gives a frame with both low, and the request is taken again at the next
  // boundary, so the out and vbn switches are never closed together.
  always_ff @(posedge clk_frame or negedge rst_n) begin
    if (!rst_n) begin
      en_out <= 1'b0;
      en_vbn <= 1'b0;
    end else begin
      en_out <= !pd && test_en && (test_sel == SEL_OUT) && !en_vbn;
      en_vbn <= !pd && test_en && (test_sel == SEL_VBN) && !en_out;
    end
  end

endmodule
