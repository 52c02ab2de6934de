// Self-checking bench of rk_ctrl around a macro model: every phase rule, in both modes.
`timescale 1ns / 1ps

module rk_ctrl_tb;

  localparam int    SEED            = 20261223;
  localparam int    RANDOM_ACCESSES = 4000;
  localparam int    LONGEST_ACCESS  = 64;     // cycles; the table's longest is 31
  localparam int    HOST_PATIENCE   = 100;    // cycles a request waits for ready
  localparam real   CYCLE_NS        = 5.0;
  localparam real   WINDOW_MARGIN   = 1.2;
  localparam int    SHOWN           = 30;     // failures printed in full

  // THE ARCHITECTURE'S PHASE TABLE, cycles of 5 ns
  // Written here apart from the RTL's parameters, so that the bench holds the RTL to it
  function automatic int write_setup(bit low);  return low ? 3 : 1;   endfunction  // low: 2 in the plan, one more for the write driver with mismatch
  function automatic int write_pulse(bit low);  return low ? 3 : 1;   endfunction
  function automatic int write_hold(bit low);   return 1;             endfunction
  function automatic int read_setup(bit low);   return low ? 2 : 1;   endfunction
  function automatic int read_window(bit low);  return low ? 25 : 2;  endfunction
  function automatic int read_hold(bit low);    return low ? 2 : 1;   endfunction
  function automatic int read_recover(bit low); return low ? 2 : 1;   endfunction
  // The specification's read access limits
  function automatic real access_limit_ns(bit low); return low ? 100.0 : 5.0; endfunction

  // DUT AND MACRO
  logic        clk = 1'b0;
  logic        rst_n, mode, req, we;
  logic [3:0]  addr;
  logic [15:0] wdata;
  logic        ready, rvalid;
  logic [15:0] rdata;
  logic [3:0]  A;
  logic [15:0] WD, DO;
  logic        WEN, WLE, RE, PCB;
  logic        macro_low = 1'b0;
  int unsigned macro_violations;

  always #(CYCLE_NS / 2) clk = ~clk;

  rk_ctrl dut (.*);

  rk_macro_model macro (
      .low(macro_low), .A, .WD, .WEN, .WLE, .RE, .PCB, .DO, .violations(macro_violations)
  );

  // Any bit X or Z; Icarus 13's $isunknown misreads some operands
  function automatic bit unknown(logic [15:0] value);
    return (^value) === 1'bx;
  endfunction

  // FAILURES
  int failures = 0;

  task automatic fail(string what);
    failures++;
    if (failures <= SHOWN) $display("%0.1f ns FAIL %s", $realtime, what);
  endtask

  // MONITOR
  // Outputs are read at each rising edge before it updates them, so each sample is the
  // cycle that this edge ends. An access runs from the edge where ready and req are
  // both high to the edge ending the next cycle with ready high.
  // One array a line: Icarus can't select a member of an array of structs
  logic [3:0]  t_A[LONGEST_ACCESS];
  logic [15:0] t_WD[LONGEST_ACCESS], t_rdata[LONGEST_ACCESS];
  logic        t_WEN[LONGEST_ACCESS], t_WLE[LONGEST_ACCESS], t_RE[LONGEST_ACCESS];
  logic        t_PCB[LONGEST_ACCESS], t_rvalid[LONGEST_ACCESS];
  int          cycles;
  bit          active = 1'b0;
  bit          was_reset = 1'b0;
  logic        cur_we, cur_low;
  logic [3:0]  cur_addr;
  logic [15:0] cur_wdata;
  logic [15:0] shadow[16];
  int          accesses = 0;
  int          reads_checked = 0;
  int          by_kind[4];              // {write, read} x {fast, low}

  function automatic string mode_name(bit low);
    return low ? "low" : "fast";
  endfunction

  // first and last cycle of a signal's high run, and how many times it rose
  task automatic high_run(input int which, output int first, output int last, output int rises);
    logic previous, now;
    previous = 1'b0;
    first = -1;
    last  = -1;
    rises = 0;
    for (int c = 0; c < cycles; c++) begin
      case (which)
        0: now = t_WLE[c];
        1: now = t_RE[c];
        default: now = t_PCB[c];
      endcase
      if (now === 1'b1) begin
        if (previous !== 1'b1) rises++;
        if (first < 0) first = c;
        last = c;
      end
      previous = now;
    end
  endtask

  task automatic expect_cycles(string what, int found, int wanted);
    if (found != wanted)
      fail($sformatf("%s %s: %0d cycles, the table has %0d", mode_name(cur_low), what, found,
                     wanted));
  endtask

  task automatic check_write;
    int w0, w1, rises;
    for (int c = 0; c < cycles; c++) begin
      if (t_A[c] !== cur_addr) fail($sformatf("write: A moved in cycle %0d", c));
      if (t_WD[c] !== cur_wdata) fail($sformatf("write: WD moved in cycle %0d", c));
      if (t_WEN[c] !== 1'b1) fail($sformatf("write: WEN low in cycle %0d", c));
      if (t_RE[c] !== 1'b0) fail($sformatf("write: RE high in cycle %0d", c));
      if (t_rvalid[c] !== 1'b0) fail($sformatf("write: rvalid high in cycle %0d", c));
    end
    high_run(0, w0, w1, rises);
    if (rises != 1) begin
      fail($sformatf("write: WLE rose %0d times", rises));
    end else begin
      // WEN and WD are up from the access's first cycle
      expect_cycles("write: WEN and WD before WLE rises", w0, write_setup(cur_low));
      expect_cycles("write: WLE high", w1 - w0 + 1, write_pulse(cur_low));
      expect_cycles("write: WEN and WD held after WLE falls", cycles - 1 - w1,
                    write_hold(cur_low));
      shadow[cur_addr] = cur_wdata;
    end
  endtask

  task automatic check_read;
    int r0, r1, re_rises, p0, p1, pcb_rises;
    for (int c = 0; c < cycles; c++) begin
      if (t_A[c] !== cur_addr) fail($sformatf("read: A moved in cycle %0d", c));
      if (t_WEN[c] !== 1'b0) fail($sformatf("read: WEN high in cycle %0d", c));
      if (t_WLE[c] !== 1'b0) fail($sformatf("read: WLE high in cycle %0d", c));
    end
    high_run(1, r0, r1, re_rises);
    high_run(2, p0, p1, pcb_rises);
    if (re_rises != 1 || pcb_rises != 1 || p0 != 0) begin
      fail($sformatf("read: RE rose %0d times, PCB %0d times, PCB first high in cycle %0d",
                     re_rises, pcb_rises, p0));
    end else begin
      for (int c = p0; c <= p1; c++)
        if (t_PCB[c] !== 1'b1) fail($sformatf("read: PCB low in cycle %0d", c));
      expect_cycles("read: PCB high before RE rises", r0 - p0, read_setup(cur_low));
      expect_cycles("read: RE high", r1 - r0 + 1, read_window(cur_low));
      if ((r1 - r0 + 1) * CYCLE_NS < WINDOW_MARGIN * access_limit_ns(cur_low))
        fail($sformatf("%s read window %0.1f ns, under %0.1f x %0.1f ns", mode_name(cur_low),
                       (r1 - r0 + 1) * CYCLE_NS, WINDOW_MARGIN, access_limit_ns(cur_low)));
      expect_cycles("read: PCB high after RE falls", p1 - r1, read_hold(cur_low));
      expect_cycles("read: PCB low before the next access", cycles - 1 - p1,
                    read_recover(cur_low));
      // rdata and rvalid follow the edge that ends the window
      for (int c = 0; c < cycles; c++)
        if (t_rvalid[c] !== (c == r1 + 1))
          fail($sformatf("read: rvalid %b in cycle %0d, the window ends in cycle %0d",
                         t_rvalid[c], c, r1));
      if (r1 + 1 < cycles) begin
        reads_checked++;
        if (unknown(shadow[cur_addr]))
          fail($sformatf("bench: word %0d read before any write", cur_addr));
        else if (t_rdata[r1 + 1] !== shadow[cur_addr])
          fail($sformatf("%s read of word %0d: %h, written %h", mode_name(cur_low), cur_addr,
                         t_rdata[r1 + 1], shadow[cur_addr]));
      end
    end
  endtask

  always @(posedge clk) begin
    if (rst_n !== 1'b1) begin
      active = 1'b0;
    end else begin
      if (active) begin
        t_A[cycles]      = A;
        t_WD[cycles]     = WD;
        t_WEN[cycles]    = WEN;
        t_WLE[cycles]    = WLE;
        t_RE[cycles]     = RE;
        t_PCB[cycles]    = PCB;
        t_rvalid[cycles] = rvalid;
        t_rdata[cycles]  = rdata;
        cycles++;
        if (ready === 1'b1) begin
          accesses++;
          by_kind[{!cur_we, cur_low}]++;
          if (cur_we) check_write;
          else check_read;
          active = 1'b0;
        end else if (cycles == LONGEST_ACCESS) begin
          fail($sformatf("an access lasted %0d cycles without ready", cycles));
          active = 1'b0;
        end
      end else if (was_reset) begin
        if (WEN !== 1'b0 || WLE !== 1'b0 || RE !== 1'b0 || PCB !== 1'b0 || rvalid !== 1'b0)
          fail($sformatf("idle: WEN %b WLE %b RE %b PCB %b rvalid %b", WEN, WLE, RE, PCB, rvalid));
      end
      was_reset = 1'b1;
      if (ready === 1'b1 && req === 1'b1) begin
        active    = 1'b1;
        cycles    = 0;
        cur_we    = we;
        cur_low   = mode;
        cur_addr  = addr;
        cur_wdata = wdata;
        macro_low <= mode;             // VDDM follows the mode, which moves only when idle
        if (unknown(we) || unknown(mode) || unknown(addr) || (we && unknown(wdata)))
          fail($sformatf("bench: a request with unknown lines: we %b mode %b addr %b wdata %h",
                         we, mode, addr, wdata));
      end
    end
  end

  // HOST
  int seed = SEED;
  bit hung = 1'b0;
  int issued = 0;

  function automatic logic [15:0] pattern(logic [3:0] address);
    return {1'b1, address, ~address, 1'b0, address[3:1], ~address[3:1]};
  endfunction

  // Lines the controller must not read are unknown while req is low. With noisy set, mode
  // takes random values while an earlier access is still running.
  task automatic access(bit write, logic [3:0] address, logic [15:0] data, bit low, int gap,
                        bit noisy);
    int waited = 0;
    if (!hung) begin
      for (int i = 0; i < gap; i++) begin
        req   = 1'b0;
        we    = 1'bx;
        addr  = 'x;
        wdata = 'x;
        if (noisy) mode = $random(seed);
        @(negedge clk);
      end
      req   = 1'b1;
      we    = write;
      addr  = address;
      wdata = write ? data : 'x;
      while (ready !== 1'b1 && !hung) begin
        mode = noisy ? $random(seed) : low;
        @(negedge clk);
        if (++waited > HOST_PATIENCE) begin
          fail("host: no ready");
          hung = 1'b1;
        end
      end
    end
    if (!hung) begin
      mode = low;
      issued++;
      @(negedge clk);
      req   = 1'b0;
      we    = 1'bx;
      addr  = 'x;
      wdata = 'x;
    end
  endtask

  // SEQUENCES
  initial begin
    rst_n = 1'b0;
    mode  = 1'b0;
    req   = 1'b0;
    we    = 1'bx;
    addr  = 'x;
    wdata = 'x;
    foreach (shadow[i]) shadow[i] = 'x;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    // DIRECTED
    // Fast mode: every word written and read back to back
    for (int a = 0; a < 16; a++) access(1, a, pattern(a), 0, 0, 0);
    for (int a = 0; a < 16; a++) access(0, a, 'x, 0, 0, 0);
    // Low mode: the complements
    for (int a = 0; a < 16; a++) access(1, a, ~pattern(a), 1, 0, 0);
    for (int a = 0; a < 16; a++) access(0, a, 'x, 1, 0, 0);
    // Each mode's write read in the other, with idle cycles between
    for (int a = 0; a < 16; a++) begin
      access(1, a, {a[3:0], ~a[3:0], a[3:0], ~a[3:0]}, a[0], 2, 0);
      access(0, a, 'x, !a[0], 3, 0);
    end
    // Mode moving in every cycle of the access before each request
    for (int a = 0; a < 16; a++) begin
      access(1, a, ~{a[3:0], ~a[3:0], a[3:0], ~a[3:0]}, a[1], 0, 1);
      access(0, a, 'x, a[2], 0, 1);
      access(0, a, 'x, !a[2], 5, 1);
    end

    // RANDOM
    // Fixed seed and count; a quarter of the requests wait out a longer idle
    for (int i = 0; i < RANDOM_ACCESSES; i++) begin
      bit   write, low, noisy;
      int   gap;
      write = $random(seed);
      low   = $random(seed);
      noisy = $random(seed);
      gap   = (($random(seed) & 3) == 0) ? ($random(seed) & 31) : ($random(seed) & 1);
      access(write, $random(seed), $random(seed), low, gap, noisy);
    end

    // END
    req = 1'b0;
    repeat (LONGEST_ACCESS) @(negedge clk);
    if (active) fail("the last access never ended");
    if (accesses != issued)
      fail($sformatf("%0d requests taken, %0d accesses ended", issued, accesses));
    failures += macro_violations;
    $display("accesses: fast writes %0d, low writes %0d, fast reads %0d, low reads %0d",
             by_kind[0], by_kind[1], by_kind[2], by_kind[3]);
    $display("macro model rule breaks: %0d", macro_violations);
    $display("bench_accesses = %0d", accesses);
    $display("bench_reads = %0d", reads_checked);
    $display("bench_failures = %0d", failures);
    $finish;
  end

  // Whatever happens, the run ends
  initial begin
    #(CYCLE_NS * 1.0e6);
    $display("rk_ctrl_tb: the sequences never ended");
    $fatal(1);
  end

endmodule
