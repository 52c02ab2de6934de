// Reset test of rk_ctrl in four-state simulation: every output known after reset, in both modes.
`timescale 1ns / 1ps

module rk_ctrl_reset_tb;

  localparam real CYCLE_NS = 5.0;
  localparam int  OUTPUTS  = 9;

  logic clk = 1'b0;
  logic rst_n;
  always #(CYCLE_NS / 2) clk = ~clk;

  // ONE CONTROLLER PER MODE
  // Only rst_n, mode and req are driven; the lines that an idle controller must not read
  // stay unknown
  logic [1:0]        ready, rvalid, WEN, WLE, RE, PCB;
  logic [1:0][15:0]  rdata, WD;
  logic [1:0][3:0]   A;
  int                unknown_seen[2][OUTPUTS];

  for (genvar m = 0; m < 2; m++) begin : in_mode
    rk_ctrl dut (
        .clk, .rst_n, .mode(1'(m)), .req(1'b0), .we(1'bx), .addr(4'bx), .wdata(16'bx),
        .ready(ready[m]), .rvalid(rvalid[m]), .rdata(rdata[m]), .A(A[m]), .WD(WD[m]),
        .WEN(WEN[m]), .WLE(WLE[m]), .RE(RE[m]), .PCB(PCB[m]), .DO(16'bx)
    );
  end

  // Any bit X or Z; Icarus 13's $isunknown misreads some operands
  function automatic bit unknown(logic [15:0] value);
    return (^value) === 1'bx;
  endfunction

  task automatic look(string when);
    for (int m = 0; m < 2; m++) begin
      logic [OUTPUTS-1:0] bad;
      bad = {unknown(ready[m]), unknown(rvalid[m]), unknown(rdata[m]),
             unknown(A[m]), unknown(WD[m]), unknown(WEN[m]), unknown(WLE[m]),
             unknown(RE[m]), unknown(PCB[m])};
      for (int o = 0; o < OUTPUTS; o++) unknown_seen[m][o] += bad[o];
      if (bad != '0)
        $display("%0.1f ns mode %0d, %s: unknown %b of ready rvalid rdata A WD WEN WLE RE PCB",
                 $realtime, m, when, bad);
    end
  endtask

  initial begin
    int count;
    foreach (unknown_seen[m, o]) unknown_seen[m][o] = 0;
    // Reset from the start, clock running
    rst_n = 1'b0;
    #1 look("1 ns into reset");
    repeat (3) @(negedge clk);
    look("three edges into reset");
    rst_n = 1'b1;
    // Released and idle, req low
    for (int i = 0; i < 4; i++) begin
      @(negedge clk);
      look($sformatf("edge %0d after release", i + 1));
    end
    count = 0;
    foreach (unknown_seen[m, o]) count += (unknown_seen[m][o] != 0);
    $display("reset_unknown_outputs = %0d", count);
    $finish;
  end

endmodule
