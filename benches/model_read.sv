`timescale 1ns / 1fs

// KERSA model bench: the mc bench's reads on the model, with the parameters of one corner
module model_read;

`include "kersa_tb.svh"

  realtime edges [$];
  always @(posedge CLK4) if (CYC === 1'b1) edges.push_back($realtime);

  // access of one read: its edge is the last one before DOUT moves
  task automatic expect_read(input string name, input logic [3:0] value);
    realtime access_edge;
    realtime dout;
    realtime se;
    @(DOUT);
    dout = $realtime;
    access_edge = edges[$];
    se = macro.se_fall;
    if (DOUT !== value) begin
      $display("model_read: %s read %b, expected %b", name, DOUT, value);
      $fatal(1);
    end
    $display("t_access_%s_ns = %.4f", name, dout - access_edge);
    $display("se_to_dout_%s_ns = %.4f", name, dout - se);
  endtask

  // The mc bench's cells: row 0 holds 0 and row 1 holds 1 in column 0.
  initial begin
    RST_N = 0;
    macro.memory[0] = 4'h0;
    macro.memory[4] = 4'hf;
    repeat (5) @(posedge CLK4);
    #0.3 RST_N = 1;
    command(1, 0, 4, 0);
    command(1, 1, 4, 15);
    command(1, 0, 0, 0);
    fork
      command(1, 1, 0, 15);
      expect_read("zero", 4'h0);
    join
    command(1, 1, 4, 0);
    command(1, 0, 0, 0);
    fork
      command(0, 0, 0, 0);
      expect_read("one", 4'hf);
    join
    repeat (2) wait_access_edge();
    $display("reads = %0d", macro.reads);
    $display("writes = %0d", macro.writes);
    $display("split_v = %.4f", macro.split);
    $finish;
  end

  initial begin
    #1000;
    $display("model_read: timed out");
    $fatal(1);
  end

endmodule
