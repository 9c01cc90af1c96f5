`timescale 1ns / 1fs

// Phase sequencer of the KERSA macro. CLK4 splits each 10 ns access into four
// phases P0..P3 at its rising edges, and a Gray-coded phase count moves on the
// falling edge half a phase earlier, so the windows, decoded from the count
// and the command, reach the macro near the rising edges that open their
// phases. The command is registered at the rising edge that opens P3 through
// the kit clock gate sg13g2_lgcp_1, and CYC marks the access: the rising edge
// at which it is high opens P0. A registered CE low gives standby, with EQ on
// and every other window off. Reset parks the count in P3 with the command
// cleared, so the first rising edge after RST_N rises registers the next
// command and the second one is the first access edge.
module kersa_seq (
  input  logic       CLK4,
  input  logic       RST_N,
  input  logic       CE,
  input  logic       WE,
  input  logic [5:0] A,
  input  logic [3:0] DIN,
  output logic       EQ,
  output logic       WLEN,
  output logic       SE,
  output logic       SAEN,
  output logic       OLE,
  output logic       WEN,
  output logic       CYC,
  output logic [3:0] RA,
  output logic [1:0] CA,
  output logic [3:0] D
);

  // Gray code, one bit a phase
  localparam logic [1:0] P3 = 2'b00;
  localparam logic [1:0] P0 = 2'b01;
  localparam logic [1:0] P1 = 2'b11;
  localparam logic [1:0] P2 = 2'b10;

  logic [1:0] phase;
  logic       command_clock;
  logic       enable;
  logic       write;
  logic       read_access;
  logic       write_access;

  // phase count
  always_ff @(negedge CLK4 or negedge RST_N) begin
    if (!RST_N) phase <= P3;
    else        phase <= {phase[0], ~phase[1]};
  end

  // command clock
  // The gate latches the count while CLK4 is low, so it passes only the rising
  // edge that opens P3. This keeps the command registers off the 400 MHz
  // clock and leaves them timed from CLK4.
  sg13g2_lgcp_1 command_gate (
    .GCLK(command_clock),
    .CLK (CLK4),
    .GATE(phase == P3)
  );

  // command registers
  always_ff @(posedge command_clock or negedge RST_N) begin
    if (!RST_N) begin
      enable <= 1'b0;
      write  <= 1'b0;
      RA     <= '0;
      CA     <= '0;
      D      <= '0;
    end else begin
      enable <= CE;
      write  <= WE;
      RA     <= A[5:2];
      CA     <= A[1:0];
      D      <= DIN;
    end
  end

  // windows
  // The command changes only in the middle of P3, where no window depends on
  // it, and the count changes one bit at a time. Each window reads every
  // input once, so no single change can make it glitch.
  assign read_access  = enable & ~write;
  assign write_access = enable & write;

  assign EQ   = (~phase[1] & ~phase[0]) | ~enable;
  assign WLEN = enable & phase[0] & (~phase[1] | write);
  assign SE   = read_access & ~phase[1] & phase[0];
  assign SAEN = read_access & phase[1];
  assign OLE  = read_access & phase[1] & phase[0];
  assign WEN  = write_access & phase[0];
  assign CYC  = ~phase[1] & phase[0];

endmodule
