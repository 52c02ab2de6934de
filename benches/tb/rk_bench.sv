// Whole-macro bench run by ngspice's d_cosim: pattern sequencer, rk_ctrl and read checker.
module rk_bench (
    // d_cosim joins the slices into one vector each way, in their order here. The shim of
    // `ngspice vlnggen` moves port bits with a 32-bit int shift, so a wider port would put
    // its bits 32 and up onto bits 0 and up; Verilator lists a port narrower than 17 bits
    // ahead of the others. So every slice is 17 to 32 bits wide.
    input  logic [24:0] in_slice3,
    input  logic [24:0] in_slice2,
    input  logic [24:0] in_slice1,
    input  logic [23:0] in_slice0,
    output logic [23:0] out_slice1,
    output logic [16:0] out_slice0
);

  localparam int unsigned WORDS = 16;
  localparam int unsigned READS = 2 * WORDS;
  localparam int unsigned ACCESSES = 4 * WORDS;

  // VECTORS
  // Each analog line enters twice, through a bridge at 70% of its rail (high) and one at
  // 30% (low). Verilator is two-state and the shim drops an unknown input, so a line
  // between the thresholds shows only as high = 0 with low = 1, and counts as an error.
  logic        clk, rst_n, mode;
  logic [47:0] high, low;            // {DO, SQ1, SQ0}
  logic [3:0]  A;
  logic [15:0] WD;
  logic        WEN, WLE, RE, PCB;
  logic [15:0] errors;
  logic        done;

  assign {clk, rst_n, mode, high, low} = {in_slice3, in_slice2, in_slice1, in_slice0};
  assign out_slice1 = {A, WD, WEN, WLE, RE, PCB};
  assign out_slice0 = {errors, done};

  // Eight ones; bit 15 set, so no complement equals another word of the run
  function automatic logic [15:0] pattern(logic [3:0] address);
    return {1'b1, address, ~address, 1'b0, address[3:1], ~address[3:1]};
  endfunction

  // SEQUENCER: write 0 to 15, read 0 to 15, write the complements, read them
  logic [6:0]  step;
  logic        req, we, ready, rvalid;
  logic [3:0]  addr;
  logic [15:0] wdata, rdata;

  assign req   = (step < 7'(ACCESSES));
  assign we    = ~step[4];
  assign addr  = step[3:0];
  assign wdata = step[5] ? ~pattern(addr) : pattern(addr);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) step <= '0;
    else if (ready && req) step <= step + 1'b1;
  end

  rk_ctrl controller (
      .clk   (clk),
      .rst_n (rst_n),
      .mode  (mode),
      .req   (req),
      .we    (we),
      .addr  (addr),
      .wdata (wdata),
      .ready (ready),
      .rvalid(rvalid),
      .rdata (rdata),
      .A     (A),
      .WD    (WD),
      .WEN   (WEN),
      .WLE   (WLE),
      .RE    (RE),
      .PCB   (PCB),
      .DO    (high[47:32])
  );

  // CHECKER
  // rdata and the lines sampled here come from the same edge, the end of the read window
  logic [47:0] high_sampled, low_sampled;
  logic [5:0]  reads_checked;
  logic [15:0] counted;

  function automatic logic [5:0] read_errors(logic [15:0] word, logic [15:0] expected,
                                             logic [47:0] above_high,
                                             logic [47:0] above_low);
    logic [47:0] unknown;
    logic [15:0] sense_one, sense_zero, data_wrong, column_wrong;
    unknown      = above_high ^ above_low;
    sense_one    = above_high[31:16];
    sense_zero   = above_high[15:0];
    // an unknown DO fails both checks
    data_wrong   = (word ^ expected) | unknown[47:32];
    column_wrong = ~(sense_one ^ sense_zero) | (above_high[47:32] ^ sense_one) |
                   unknown[47:32] | unknown[31:16] | unknown[15:0];
    return 6'($countones(data_wrong)) + 6'($countones(column_wrong));
  endfunction

  // a read not checked yet counts 16, so a run that stops early reports errors
  function automatic logic [15:0] total(logic [15:0] found, logic [5:0] checked);
    logic [16:0] sum;
    sum = {1'b0, found} + 17'(16 * (READS - 32'(checked)));
    return sum[16] ? 16'hFFFF : sum[15:0];
  endfunction

  logic [15:0] expected;
  logic [5:0]  reads_next;
  logic [16:0] counted_sum;
  logic [15:0] counted_next;

  assign expected     = reads_checked[4] ? ~pattern(reads_checked[3:0])
                                         : pattern(reads_checked[3:0]);
  assign reads_next   = reads_checked + 6'(rvalid);
  assign counted_sum  = {1'b0, counted} +
                        (rvalid ? 17'(read_errors(rdata, expected, high_sampled, low_sampled))
                                : 17'd0);
  assign counted_next = counted_sum[16] ? 16'hFFFF : counted_sum[15:0];
  // from registers only, so 512 from time zero on
  assign errors       = total(counted, reads_checked);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      high_sampled  <= '0;
      low_sampled   <= '0;
      reads_checked <= '0;
      counted       <= '0;
      done          <= 1'b0;
    end else begin
      high_sampled  <= high;
      low_sampled   <= low;
      reads_checked <= reads_next;
      counted       <= counted_next;
      if (!done && reads_next == 6'(READS)) begin
        done <= 1'b1;
        // ngspice's progress line ends with no newline, so start a fresh line
        $display("\nerrors = %0d", total(counted_next, reads_next));
      end
    end
  end

endmodule
