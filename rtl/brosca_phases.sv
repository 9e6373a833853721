// Switch phases for the switched-capacitor stage, made from the 3.2 MHz bench clock.
// A 4-bit counter splits each 200 kHz frame into 16 ticks, and every phase and mux enable
// is a flip-flop output decoded from the next tick, so no decoder glitch reaches a switch.
// Test mode and the bus selection are taken only at the end of tick 15, and a swap between
// the two bus sources leaves the bus released for one whole frame first.
module brosca_phases (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test_en,
  input  logic [1:0] test_sel,
  output logic       p1,
  output logic       p1e,
  output logic       p2,
  output logic       en_out,
  output logic       en_vbn
);

  localparam logic [1:0] SEL_OUT = 2'b01;
  localparam logic [1:0] SEL_VBN = 2'b10;

  logic [3:0] tick;
  logic [3:0] tick_next;
  logic       frame_end;
  logic       test_mode;

  assign tick_next = tick + 4'd1;
  assign frame_end = (tick == 4'd15);

  // Frame counter
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) tick <= 4'd15;
    else        tick <= tick_next;
  end

  // Test request, frame boundary only
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)         test_mode <= 1'b0;
    else if (frame_end) test_mode <= test_en;
  end

  // Phases
  // Test mode changes only where tick_next is 0, and p1, p1e are high and p2 low there in
  // either mode, so the registered test_mode can be used here without a lookahead term.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      p1  <= 1'b0;
      p1e <= 1'b0;
      p2  <= 1'b0;
    end else begin
      p1  <= test_mode || (tick_next <= 4'd4);
      p1e <= test_mode || (tick_next <= 4'd3);
      p2  <= !test_mode && (tick_next >= 4'd6) && (tick_next <= 4'd14);
    end
  end

  // Bus enables
  // The two enables are also the applied selection. A request for one source while the
  // other is on gives a frame with both low, and the request is taken again at the next
  // boundary, so the out and vbn switches are never closed together.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_out <= 1'b0;
      en_vbn <= 1'b0;
    end else if (frame_end) begin
      en_out <= test_en && (test_sel == SEL_OUT) && !en_vbn;
      en_vbn <= test_en && (test_sel == SEL_VBN) && !en_out;
    end
  end

endmodule
