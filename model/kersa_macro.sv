`timescale 1ns / 1fs

// Timed real-number model of the KERSA macro, driven by the sequencer's window
// outputs as the transistor macro is. A read's bitline split grows with the
// cell current for as long as the word line is open before SE falls, the
// sense latch decides on it against its offset, and DOUT follows SE's fall by
// the latch enable, the regeneration and the output stage. A write lands when
// the cell flips inside its word-line window. Every delay and charge comes
// from block runs at one corner. The defaults are the model bench's figures
// at tt in CI run R7, to four digits.
module kersa_macro #(
  // sequencer output, CLK4 falling edge to bridge at half swing
  parameter real T_SEQUENCER_NS = 0.85,
  // control block, from the sequencer's outputs
  parameter real T_SE_FALL_NS = 0.2513,
  parameter real T_LE_NS = 0.2692,
  parameter real T_OLE_NS = 0.3358,
  parameter real T_WL_RISE_NS = 0.6457,
  parameter real T_WL_FALL_NS = 0.8048,
  // column: cell current on both bitlines, capacitance at the sense input
  parameter real I_CELL_LOW_A = 53.89e-6,
  parameter real I_CELL_HIGH_A = 3.449e-6,
  parameter real C_COLUMN_F = 69.57e-15,
  // sense latch: LE to 80% of VDD at the reference split, and its time constant
  parameter real T_LATCH_NS = 0.4400,
  parameter real TAU_LATCH_NS = 0.0385,
  parameter real SPLIT_REFERENCE_V = 0.6,
  // The offset is no block figure: a nominal run has none. It is 4.5 times
  // the 10 mV sigma of the read error budget, so a split below it misreads
  // in one sample of a few hundred thousand.
  parameter real SA_OFFSET_V = 0.045,
  // output stage, from the later of latch and OLE to DOUT at 20% or 80%
  parameter real T_OUT_RISE_NS = 0.1211,
  parameter real T_OUT_FALL_NS = 0.2651,
  // write: word line at half swing to the cell's flip
  parameter real T_FLIP_NS = 0.1340,
  // supply charge of a read, a write and an idle cycle
  parameter real Q_READ_C = 3.719e-12,
  parameter real Q_WRITE_C = 3.124e-12,
  parameter real Q_IDLE_C = 19.09e-15,
  // operating range
  parameter real VDD_MIN_V = 1.08,
  parameter real VDD_MAX_V = 1.32,
  parameter real VREF_MIN_FRACTION = 0.35,
  parameter real VREF_MAX_FRACTION = 0.65
) (
  input  logic       EQI,
  input  logic       WLENI,
  input  logic       SEI,
  input  logic       SAENI,
  input  logic       OLEI,
  input  logic       WENI,
  input  logic [3:0] RA,
  input  logic [1:0] CA,
  input  logic [3:0] D,
  output logic [3:0] DOUT,
  input  real        VREF,
  input  real        VDD,
  input  real        VSS
);

  logic [3:0] memory [0:63];
  logic [5:0] word;
  realtime    wl_rise;
  realtime    wl_fall;
  realtime    idle_since;

  real split;
  real latch_delay;
  real energy_j;
  real se_fall;
  real dout_valid;
  integer reads;
  integer writes;
  integer idle_cycles;

  initial begin
    DOUT = 'x;
    wl_rise = 0;
    wl_fall = 0;
    idle_since = 0;
    energy_j = 0;
    se_fall = 0;
    dout_valid = 0;
    reads = 0;
    writes = 0;
    idle_cycles = 0;
    for (int i = 0; i < 64; i++) memory[i] = 'x;
  end

  function automatic logic supply_ok();
    return VDD >= VDD_MIN_V && VDD <= VDD_MAX_V &&
           VREF - VSS >= VREF_MIN_FRACTION * (VDD - VSS) &&
           VREF - VSS <= VREF_MAX_FRACTION * (VDD - VSS);
  endfunction

  // word line
  always @(posedge WLENI) begin
    word = {RA, CA};
    wl_rise = $realtime + T_SEQUENCER_NS + T_WL_RISE_NS;
    wl_fall = 1e30;
  end

  always @(negedge WLENI) wl_fall = $realtime + T_SEQUENCER_NS + T_WL_FALL_NS;

  // write
  // The cell flips T_FLIP_NS after its word line rises. A word line or a
  // write enable that closes first leaves the word unknown. The macro holds
  // the row, the column and the data from the window's rise, so a change of
  // RA, CA or D under the window does not reach the cell.
  always @(posedge WENI) begin : write_access
    realtime flip;
    logic [5:0] target;
    logic [3:0] data;
    writes = writes + 1;
    energy_j = energy_j + Q_WRITE_C * VDD;
    target = {RA, CA};
    data = D;
    flip = $realtime + T_SEQUENCER_NS + T_WL_RISE_NS + T_FLIP_NS;
    fork
      begin
        #(flip - $realtime);
        if (WLENI && WENI && supply_ok() && !$isunknown(data))
          memory[target] = data;
        else
          memory[target] = 'x;
      end
    join_none
  end

  // read
  always @(posedge SEI) begin
    reads = reads + 1;
    energy_j = energy_j + Q_READ_C * VDD;
  end

  // The latch fires only if SAEN is up when LE is due, and DOUT follows
  // only if the OLE window is open then.
  task automatic sense(input real fall, input real latch_at);
    logic [3:0] data;
    real valid;
    #(fall + T_LE_NS - $realtime);
    if (!SAENI || !OLEI) return;
    data = memory[word];
    if (!supply_ok() || split < SA_OFFSET_V) data = 'x;
    valid = fall + T_LE_NS + T_OLE_NS;
    if (latch_at > valid) valid = latch_at;
    dout_valid = valid;
    for (int b = 0; b < 4; b++) begin
      if (data[b] === 1'b1)
        DOUT[b] <= #(valid + T_OUT_RISE_NS - $realtime) 1'b1;
      else if (data[b] === 1'b0)
        DOUT[b] <= #(valid + T_OUT_FALL_NS - $realtime) 1'b0;
      else
        DOUT[b] <= #(valid - $realtime) 1'bx;
    end
  endtask

  always @(negedge SEI) begin : read_access
    real open_ns;
    se_fall = $realtime + T_SEQUENCER_NS + T_SE_FALL_NS;
    open_ns = (wl_fall < se_fall ? wl_fall : se_fall) - wl_rise;
    if (open_ns < 0) open_ns = 0;
    split = (I_CELL_LOW_A + I_CELL_HIGH_A) * open_ns * 1e-9 / C_COLUMN_F;
    if (split > VREF - VSS) split = VREF - VSS;
    latch_delay = T_LATCH_NS + TAU_LATCH_NS * $ln(SPLIT_REFERENCE_V / (split > 1e-6 ? split : 1e-6));
    fork
      sense(se_fall, se_fall + T_LE_NS + latch_delay);
    join_none
  end

  // idle cycles
  // An equalize that holds longer than its quarter cycle is standby, and
  // each 10 ns of it costs an idle cycle's charge.
  always @(posedge EQI) idle_since = $realtime;

  always @(negedge EQI) begin : idle
    integer cycles;
    cycles = $rtoi(($realtime - idle_since) / 10.0);
    idle_cycles = idle_cycles + cycles;
    energy_j = energy_j + cycles * Q_IDLE_C * VDD;
  end

endmodule
