// Mode-change bench run by ngspice's d_cosim: fast writes, VDDM lowered, low reads, VDDM raised, fast reads.
module rk_mode_bench #(
    // SCHEDULE, in clock cycles after reset; the deck ramps VDDM in the idle gaps
    parameter int unsigned LOW_MODE_AT   = 64,   // writes done by cycle 52
    parameter int unsigned LOW_READS_AT  = 160,  // VDDM down from cycle 87 to 127
    parameter int unsigned FAST_MODE_AT  = 800,  // low reads done by cycle 658, VDDM up from 717 to 757
    parameter int unsigned FAST_READS_AT = 808
) (
    // The same slices as rk_bench, so that the deck wires d_cosim the same way; the
    // mode bit of rk_bench carries VDDM's level here.
    input  logic [24:0] in_slice3,
    input  logic [24:0] in_slice2,
    input  logic [24:0] in_slice1,
    input  logic [23:0] in_slice0,
    output logic [23:0] out_slice1,
    output logic [16:0] out_slice0
);

  localparam int unsigned WORDS = 16;
  localparam int unsigned READS = 2 * WORDS;
  localparam int unsigned ACCESSES = 3 * WORDS;

  // VECTORS
  // As in rk_bench, each analog line enters through a bridge at 70% of its rail (high)
  // and one at 30% (low); a line between them is high = 0 with low = 1.
  logic        clk, rst_n, vddm_fast;  // VDDM within the fast mode's range
  logic        vddm_low;
  logic [47:0] high, low;              // {DO, SQ1, SQ0}
  logic [3:0]  A;
  logic [15:0] WD;
  logic        WEN, WLE, RE, PCB;
  logic [15:0] errors;
  logic        done;

  assign {clk, rst_n, vddm_fast, high, low} = {in_slice3, in_slice2, in_slice1, in_slice0};
  assign vddm_low = ~vddm_fast;
  assign out_slice1 = {A, WD, WEN, WLE, RE, PCB};
  assign out_slice0 = {errors, done};

  // The pattern of rk_bench: eight ones, bit 15 set
  function automatic logic [15:0] pattern(logic [3:0] address);
    return {1'b1, address, ~address, 1'b0, address[3:1], ~address[3:1]};
  endfunction

  // SEQUENCER: write 0 to 15 fast, read 0 to 15 low, read 0 to 15 fast
  logic [9:0]  cycle;
  logic [5:0]  step;
  logic        mode, req, we, ready, rvalid;
  logic [3:0]  addr;
  logic [15:0] wdata, rdata;

  assign we    = (step < 6'(WORDS));
  assign addr  = step[3:0];
  assign wdata = pattern(addr);
  assign req   = we ||
                 (step < 6'(2 * WORDS) && cycle >= 10'(LOW_READS_AT)) ||
                 (step < 6'(ACCESSES) && cycle >= 10'(FAST_READS_AT));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= '0;
      step  <= '0;
      mode  <= 1'b0;
    end else begin
      if (cycle != '1) cycle <= cycle + 1'b1;
      if (ready && req) step <= step + 1'b1;
      // lower: mode, then VDDM; raise: VDDM, then mode
      if (cycle == 10'(LOW_MODE_AT)) mode <= 1'b1;
      if (cycle == 10'(FAST_MODE_AT)) mode <= 1'b0;
    end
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
  // The lines, VDDM's level and rdata are all taken at the edge that ends the window.
  logic [47:0] high_sampled, low_sampled;
  logic        vddm_low_sampled;
  logic [5:0]  reads_checked;
  logic [15:0] counted;
  logic        order_broken;

  function automatic logic [5:0] read_errors(logic [15:0] word, logic [15:0] expected,
                                             logic [47:0] above_high,
                                             logic [47:0] above_low);
    logic [47:0] unknown;
    logic [15:0] sense_one, sense_zero, data_wrong, column_wrong;
    unknown      = above_high ^ above_low;
    sense_one    = above_high[31:16];
    sense_zero   = above_high[15:0];
    data_wrong   = (word ^ expected) | unknown[47:32];
    column_wrong = ~(sense_one ^ sense_zero) | (above_high[47:32] ^ sense_one) |
                   unknown[47:32] | unknown[31:16] | unknown[15:0];
    return 6'($countones(data_wrong)) + 6'($countones(column_wrong));
  endfunction

  // A read not checked yet counts 16, and so does a broken order of mode and VDDM
  function automatic logic [15:0] total(logic [15:0] found, logic [5:0] checked,
                                        logic broken);
    logic [17:0] sum;
    sum = {2'b0, found} + 18'(16 * (READS - 32'(checked))) + (broken ? 18'd16 : 18'd0);
    return (sum > 18'hFFFF) ? 16'hFFFF : sum[15:0];
  endfunction

  logic [15:0] expected;
  logic        level_wrong;
  logic [5:0]  reads_next;
  logic [16:0] counted_sum;
  logic [15:0] counted_next;
  logic        broken_next;

  assign expected     = pattern(reads_checked[3:0]);
  // the first 16 reads are the low mode's, at the lowered VDDM
  assign level_wrong  = (vddm_low_sampled != (reads_checked < 6'(WORDS)));
  assign reads_next   = reads_checked + 6'(rvalid);
  assign counted_sum  = {1'b0, counted} +
                        (rvalid ? 17'(read_errors(rdata, expected, high_sampled, low_sampled)) +
                                  (level_wrong ? 17'd16 : 17'd0)
                                : 17'd0);
  assign counted_next = counted_sum[16] ? 16'hFFFF : counted_sum[15:0];
  // VDDM below the fast range while the controller is asked for the fast mode
  assign broken_next  = order_broken || (vddm_low && !mode);
  assign errors       = total(counted, reads_checked, order_broken);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      high_sampled     <= '0;
      low_sampled      <= '0;
      vddm_low_sampled <= 1'b0;
      reads_checked    <= '0;
      counted          <= '0;
      order_broken     <= 1'b0;
      done             <= 1'b0;
    end else begin
      high_sampled     <= high;
      low_sampled      <= low;
      vddm_low_sampled <= vddm_low;
      reads_checked    <= reads_next;
      counted          <= counted_next;
      order_broken     <= broken_next;
      if (!done && reads_next == 6'(READS)) begin
        done <= 1'b1;
        // ngspice's progress line ends with no newline, so start a fresh line
        $display("\nerrors = %0d (order %0d)", total(counted_next, reads_next, broken_next),
                 broken_next);
      end
    end
  end

endmodule
