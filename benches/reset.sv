`timescale 1ns / 1fs

// KERSA reset test: RST_N in every phase of a read, a write and standby
module reset_test;

  localparam real SAMPLE_NS = 5.0;

`include "kersa_tb.svh"

  integer unknown_outputs = 0;
  integer unknown_dout = 0;
  integer checks = 0;
  integer cases = 0;
  typedef enum int {READ, WRITE, STANDBY} kind_t;

  function automatic int unknown_bits(input logic [16:0] value);
    int count = 0;
    for (int i = 0; i < 17; i++) count += $isunknown(value[i]);
    return count;
  endfunction

  // every sequencer output
  task automatic check_outputs(input string when_seen);
    int count;
    count = unknown_bits({EQ, WLEN, SE, SAEN, OLE, WEN, CYC, RA, CA, D});
    checks++;
    if (count > 0) begin
      unknown_outputs += count;
      $display("reset: %0d unknown sequencer outputs %s at %.2f ns", count, when_seen, $realtime);
    end
  endtask

  // Reset lands 0.6 ns into the given phase of the access that the command
  // starts, and lets go 0.3 ns after a CLK4 edge, away from both edges.
  task automatic reset_case(input kind_t kind, input int phase, input logic [5:0] word);
    logic [5:0] read_word;
    cases++;
    case (kind)
      READ: command(1, 0, word, 0);
      WRITE: command(1, 1, word, ~word[3:0]);
      default: command(0, 0, word, 0);
    endcase
    wait_access_edge();
    #0.2;
    CE = 0;
    #(2.5 * phase + 0.4);
    RST_N = 0;
    #0.1 check_outputs($sformatf("%s P%0d, after RST_N fell", kind.name(), phase));
    repeat (2) @(posedge CLK4);
    check_outputs($sformatf("%s P%0d, in reset", kind.name(), phase));
    #0.3 RST_N = 1;
    #0.1 check_outputs($sformatf("%s P%0d, after RST_N rose", kind.name(), phase));
    @(posedge CLK4);
    #0.1 check_outputs($sformatf("%s P%0d, first edge after reset", kind.name(), phase));

    // The first complete read after reset leaves out the word whose write
    // the reset may have cut.
    read_word = kind == WRITE ? word ^ 6'd1 : word;
    command(1, 0, read_word, 0);
    command(0, 0, 0, 0);
    #(SAMPLE_NS - 1.0);
    checks++;
    if ($isunknown(DOUT)) begin
      for (int b = 0; b < 4; b++) unknown_dout += $isunknown(DOUT[b]);
      $display("reset: DOUT %b after the first read after reset (%s P%0d) at %.2f ns",
               DOUT, kind.name(), phase, $realtime);
    end
    wait_access_edge();
    #9.0;
    checks++;
    if ($isunknown(DOUT)) begin
      for (int b = 0; b < 4; b++) unknown_dout += $isunknown(DOUT[b]);
      $display("reset: DOUT %b a cycle later (%s P%0d) at %.2f ns", DOUT, kind.name(), phase, $realtime);
    end
  endtask

  // RST_N is asserted at power-up, from an undriven line
  initial begin
    #0.05 RST_N = 0;
    #0.35 check_outputs("at power-up reset");
    repeat (4) @(posedge CLK4);
    #0.3 RST_N = 1;
    for (int word = 0; word < 64; word++) command(1, 1, word, word[3:0]);

    for (int k = READ; k <= STANDBY; k++)
      for (int phase = 0; phase < 4; phase++)
        reset_case(kind_t'(k), phase, 6'(8 * phase + 3 * k + 1));

    $display("reset_cases = %0d", cases);
    $display("reset_checks = %0d", checks);
    $display("reset_unknown_dout = %0d", unknown_dout);
    $display("reset_unknown_outputs = %0d", unknown_outputs + unknown_dout);
    $finish;
  end

endmodule
