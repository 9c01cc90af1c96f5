`timescale 1ns / 1fs

// KERSA logic bench: the sequencer and the macro model against a plain array and the cycle table
module logic_bench;

  localparam int RANDOM_OPERATIONS = 4000;
  localparam real SAMPLE_NS = 5.0;

`include "kersa_tb.svh"

  integer data_errors = 0;
  integer window_errors = 0;
  integer hold_errors = 0;
  integer reads_checked = 0;
  integer cycles_checked = 0;
  logic [3:0] reference [0:63];

  // cycle table
  // The bench keeps its own phase count on CLK4's falling edges, as the
  // sequencer does: reset parks it in P3, the command present at the rising
  // edge in P3 runs in the next cycle, and the count's P0 opens half a phase
  // before the access edge.
  typedef struct packed {
    logic       enable;
    logic       write;
    logic [5:0] address;
    logic [3:0] data;
  } command_t;

  int       phase = 3;
  command_t registered = '0;
  command_t running = '0;

  always @(negedge CLK4 or negedge RST_N) begin
    if (!RST_N) begin
      phase = 3;
      registered = '0;
      running = '0;
    end else begin
      phase = (phase + 1) % 4;
      if (phase == 0) begin
        running = registered;
        if (running.enable && !running.write) fork check_read(running.address) ; join_none
        if (running.enable && running.write) reference[running.address] = running.data;
      end
    end
  end

  always @(posedge CLK4) begin
    if (RST_N && phase == 3) registered = {CE, WE, A, DIN};
  end

  task automatic check_read(input logic [5:0] address);
    logic [3:0] expected;
    expected = reference[address];
    #(1.25 + SAMPLE_NS);
    reads_checked++;
    if (DOUT !== expected) begin
      data_errors++;
      if (data_errors <= 10)
        $display("logic: read of word %0d at %.1f ns gave %b, expected %b", address, $realtime, DOUT, expected);
    end
  endtask

  // windows, in the middle of every phase
  // The windows change on CLK4's falling edges, so each is checked half a
  // phase after the rising edge that opens its phase.
  function automatic logic [6:0] expected_windows(input command_t command, input int at);
    logic read, write;
    read = command.enable && !command.write;
    write = command.enable && command.write;
    // EQ WLEN SE SAEN OLE WEN CYC
    if (!command.enable) return {1'b1, 5'b0, at == 0};
    case (at)
      0: return {1'b0, 1'b1, read, 1'b0, 1'b0, write, 1'b1};
      1: return {1'b0, write, 1'b0, read, read, write, 1'b0};
      2: return {1'b0, 1'b0, 1'b0, read, 1'b0, 1'b0, 1'b0};
      default: return {1'b1, 6'b0};
    endcase
  endfunction

  always @(posedge CLK4) begin
    #0.5;
    if (RST_N) begin
      logic [6:0] expected;
      logic [6:0] seen;
      expected = expected_windows(running, phase);
      seen = {EQ, WLEN, SE, SAEN, OLE, WEN, CYC};
      cycles_checked += phase == 0;
      for (int i = 0; i < 7; i++) begin
        if (seen[i] !== expected[i]) begin
          window_errors++;
          if (window_errors <= 10)
            $display("logic: %s is %b in P%0d at %.1f ns, expected %b",
                     window_name(i), seen[i], phase, $realtime, expected[i]);
        end
      end
      if (running.enable && phase != 3 && {RA, CA, D} !== {running.address, running.data}) begin
        window_errors++;
        if (window_errors <= 10)
          $display("logic: address or data %b in P%0d at %.1f ns, expected %b",
                   {RA, CA, D}, phase, $realtime, {running.address, running.data});
      end
    end
  end

  // address and data held under the windows
  // No change of RA, CA or D may come while WLEN or WEN is high or within
  // one CLK4 period after either was last high, reset included.
  realtime window_closed = -1e9;
  logic    window_open;
  assign window_open = WLEN === 1'b1 || WEN === 1'b1;

  logic    window_was_open = 1'b0;

  always @(window_open) begin
    if (window_was_open && !window_open) window_closed = $realtime;
    window_was_open = window_open;
  end

  always @(RA or CA or D) begin
    if (window_open || $realtime - window_closed < 2.5) begin
      hold_errors++;
      if (hold_errors <= 10)
        $display("logic: address or data changed to %b at %.2f ns, %s", {RA, CA, D}, $realtime,
                 window_open ? "under an open window" : "within a period of a window");
    end
  end

  function automatic string window_name(input int index);
    case (index)
      0: return "CYC";
      1: return "WEN";
      2: return "OLE";
      3: return "SAEN";
      4: return "SE";
      5: return "WLEN";
      default: return "EQ";
    endcase
  endfunction

  function automatic logic [3:0] checkerboard(input int word, input logic inverse);
    int row, column;
    row = word / 4;
    column = word % 4;
    return (((row + column) % 2 == 1) != inverse) ? 4'hf : 4'h0;
  endfunction

  integer seed = 20261225;
  integer choice;

  initial begin
    RST_N = 0;
    for (int i = 0; i < 64; i++) reference[i] = 'x;
    repeat (4) @(posedge CLK4);
    #0.3 RST_N = 1;

    for (int inverse = 0; inverse < 2; inverse++) begin
      for (int word = 0; word < 64; word++) command(1, 1, word, checkerboard(word, inverse));
      for (int word = 0; word < 64; word++) command(1, 0, word, 0);
    end

    for (int n = 0; n < RANDOM_OPERATIONS; n++) begin
      choice = $unsigned($random(seed)) % 10;
      if (choice < 4)
        command(1, 0, $unsigned($random(seed)) % 64, 0);
      else if (choice < 8)
        command(1, 1, $unsigned($random(seed)) % 64, $unsigned($random(seed)) % 16);
      else
        command(0, $unsigned($random(seed)) % 2, $unsigned($random(seed)) % 64, $unsigned($random(seed)) % 16);
    end
    command(0, 0, 0, 0);
    repeat (3) wait_access_edge();

    $display("reads_checked = %0d", reads_checked);
    $display("cycles_checked = %0d", cycles_checked);
    $display("data_errors = %0d", data_errors);
    $display("window_errors = %0d", window_errors);
    $display("hold_errors = %0d", hold_errors);
    $display("failures = %0d", data_errors + window_errors + hold_errors);
    $finish;
  end

endmodule
