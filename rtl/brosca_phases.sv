// Switch phases for the switched-capacitor stage, made from the 3.2 MHz bench clock.
// A 4-bit counter splits each 200 kHz frame into 16 ticks, and every phase and mux enable
// is a flip-flop output decoded from the next tick, so no decoder glitch reaches a switch.
// Test mode, the bus selection and power-down are taken only at the end of tick 15. Kit
// clock gates give each flip-flop only the edges where it may change, and in power-down
// they stop every clock. After reset or wake-up the first frame holds phase 1 so the stage
// settles before its first phase 2.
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
  logic       clk_phase;
  logic [3:0] tick;
  logic [3:0] tick_next;
  logic       frame_end;
  logic       phase_edge;
  logic       go_sleep;
  logic       hold;

  assign frame_end = (tick == 4'd15);
  assign go_sleep = frame_end && pd;

  // Clock gates
  // The run gate passes the edge that takes pd, so the outputs fall with it, and stays
  // closed while sleep and pd are both high. The phase gate opens for the edges that move a
  // phase, and the frame gate, behind it, for the edge at the end of tick 15 only.
  sky130_fd_sc_hd__dlclkp_1 run_gate (.CLK(clk), .GATE(!(sleep && pd)), .GCLK(clk_run));
  sky130_fd_sc_hd__dlclkp_1 phase_gate (.CLK(clk_run), .GATE(phase_edge), .GCLK(clk_phase));
  sky130_fd_sc_hd__dlclkp_1 frame_gate (.CLK(clk_phase), .GATE(frame_end), .GCLK(clk_frame));

  // Sleep request, frame boundary only
  // The counter stays at tick 15 while asleep, so the edge that pd low lets through the
  // run gate is a frame boundary.
  always_ff @(posedge clk_frame or negedge rst_n) begin
    if (!rst_n) sleep <= 1'b0;
    else        sleep <= pd;
  end

  // Frame counter
  // tick is twice upper's step plus a low bit. The low bit toggles on every clk_run edge,
  // kept inverted in low_n, and each rise of low_n clocks upper, so only one counter
  // flip-flop sees every edge. upper holds its step + 1 in Gray code, so one bit moves at a
  // time and tick 15 is the cleared state. low_reg is a kit cell so that the timing
  // constraints can name its output as the half-rate clock.
  function automatic logic [2:0] gray(input logic [2:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [2:0] binary(input logic [2:0] code);
    return {code[2], ^code[2:1], ^code[2:0]};
  endfunction

  logic       low_n;
  logic [2:0] upper;

  assign tick = {binary(upper) - 3'd1, !low_n};
  assign tick_next = go_sleep ? 4'd15 : tick + 4'd1;
  assign phase_edge = frame_end || tick == 4'd3 || tick == 4'd4 || tick == 4'd5 || tick == 4'd14;

  sky130_fd_sc_hd__dfrtp_1 low_reg (.CLK(clk_run), .D(go_sleep ? low_n : !low_n), .RESET_B(rst_n), .Q(low_n));

  always_ff @(posedge low_n or negedge rst_n) begin
    if (!rst_n) upper <= 3'd0;
    else        upper <= gray(binary(upper) + 3'd1);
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
  always_ff @(posedge clk_phase or negedge rst_n) begin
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
