// Sequencer and macro model of the Icarus benches, and their command driver

`ifndef VDD
`define VDD 1.2
`endif

  logic       CLK4 = 0;
  logic       RST_N;
  logic       CE = 0;
  logic       WE = 0;
  logic [5:0] A = 0;
  logic [3:0] DIN = 0;
  logic       EQ, WLEN, SE, SAEN, OLE, WEN, CYC;
  logic [3:0] RA, D, DOUT;
  logic [1:0] CA;
  real        vdd = `VDD;
  real        vref = `VDD / 2.0;
  real        vss = 0.0;

  always #1.25 CLK4 = ~CLK4;

  kersa_seq sequencer (
    .CLK4, .RST_N, .CE, .WE, .A, .DIN,
    .EQ, .WLEN, .SE, .SAEN, .OLE, .WEN, .CYC, .RA, .CA, .D
  );

  // The model bench gives the parameters of its corner, the others take the
  // model's own, from its bench at tt.
  kersa_macro
`ifdef MODEL_PARAMETERS
  #(
`include "kersa_model_parameters.svh"
  )
`endif
  macro (
    .EQI(EQ), .WLENI(WLEN), .SEI(SE), .SAENI(SAEN), .OLEI(OLE), .WENI(WEN),
    .RA, .CA, .D, .DOUT, .VREF(vref), .VDD(vdd), .VSS(vss)
  );

  // access edge: the CLK4 rising edge at which CYC is high
  task automatic wait_access_edge();
    do @(posedge CLK4); while (CYC !== 1'b1);
  endtask

  // Each command is set up after an access edge and registered at the
  // next P3, so it runs in the cycle after.
  task automatic command(input logic enable, input logic write, input logic [5:0] address,
                         input logic [3:0] data);
    wait_access_edge();
    #1;
    CE = enable;
    WE = write;
    A = address;
    DIN = data;
  endtask
