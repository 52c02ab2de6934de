// Phase controller of the rawbit-keeper macro: one access at a time, every output registered.
module rk_ctrl #(
    // WRITE PHASES, in 5 ns cycles
    parameter int unsigned WRITE_SETUP_FAST  = 1,   // data on DT/DF before WLW rises
    parameter int unsigned WRITE_SETUP_LOW   = 3,   // same, stretched for the slow VDDM drivers with mismatch
    parameter int unsigned WRITE_PULSE_FAST  = 1,   // cell written at ss_cold with margin
    parameter int unsigned WRITE_PULSE_LOW   = 3,   // cell written at ss_cold with margin
    parameter int unsigned WRITE_HOLD_FAST   = 1,   // no data change under a high WLW
    parameter int unsigned WRITE_HOLD_LOW    = 1,   // no data change under a high WLW
    // READ PHASES, in 5 ns cycles
    parameter int unsigned READ_SETUP_FAST   = 1,   // decoder settled, precharge off first
    parameter int unsigned READ_SETUP_LOW    = 2,   // decoder settled, precharge off first
    parameter int unsigned READ_WINDOW_FAST  = 2,   // 1.2 x 5 ns access from RE at the periphery, buffers included
    parameter int unsigned READ_WINDOW_LOW   = 25,  // 1.2 x 100 ns access from RE at the periphery, buffers included
    parameter int unsigned READ_HOLD_FAST    = 1,   // read stacks off before precharge
    parameter int unsigned READ_HOLD_LOW     = 2,   // read stacks off before precharge
    parameter int unsigned READ_RECOVER_FAST = 1,   // bit lines back to VDDM
    parameter int unsigned READ_RECOVER_LOW  = 2    // bit lines back to VDDM
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mode,
    input  logic        req,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic        ready,
    output logic        rvalid,
    output logic [15:0] rdata,
    output logic [3:0]  A,
    output logic [15:0] WD,
    output logic        WEN,
    output logic        WLE,
    output logic        RE,
    output logic        PCB,
    input  logic [15:0] DO
);

  // PHASE LENGTHS
  function automatic int unsigned larger(int unsigned first, int unsigned second);
    return (first > second) ? first : second;
  endfunction

  localparam int unsigned LONGEST_WRITE =
      larger(larger(larger(WRITE_SETUP_FAST, WRITE_SETUP_LOW),
                    larger(WRITE_PULSE_FAST, WRITE_PULSE_LOW)),
             larger(WRITE_HOLD_FAST, WRITE_HOLD_LOW));
  localparam int unsigned LONGEST_READ =
      larger(larger(larger(READ_SETUP_FAST, READ_SETUP_LOW),
                    larger(READ_WINDOW_FAST, READ_WINDOW_LOW)),
             larger(larger(READ_HOLD_FAST, READ_HOLD_LOW),
                    larger(READ_RECOVER_FAST, READ_RECOVER_LOW)));
  localparam int unsigned LONGEST = larger(LONGEST_WRITE, LONGEST_READ);
  localparam int unsigned COUNT_BITS = (LONGEST > 1) ? $clog2(LONGEST) : 1;

  if (WRITE_SETUP_FAST == 0 || WRITE_SETUP_LOW == 0 || WRITE_PULSE_FAST == 0 ||
      WRITE_PULSE_LOW == 0 || WRITE_HOLD_FAST == 0 || WRITE_HOLD_LOW == 0 ||
      READ_SETUP_FAST == 0 || READ_SETUP_LOW == 0 || READ_WINDOW_FAST == 0 ||
      READ_WINDOW_LOW == 0 || READ_HOLD_FAST == 0 || READ_HOLD_LOW == 0 ||
      READ_RECOVER_FAST == 0 || READ_RECOVER_LOW == 0) begin : zero_phase
    $error("rk_ctrl: every phase lasts at least one cycle");
  end

  typedef enum logic [2:0] {
    IDLE,
    WRITE_SETUP,
    WRITE_PULSE,
    WRITE_HOLD,
    READ_SETUP,
    READ_WINDOW,
    READ_HOLD,
    READ_RECOVER
  } phase_t;

  typedef logic [COUNT_BITS-1:0] count_t;

  // Cycles of a phase minus one
  function automatic count_t last_count(phase_t phase, logic low);
    int unsigned cycles;
    case (phase)
      WRITE_SETUP:  cycles = low ? WRITE_SETUP_LOW   : WRITE_SETUP_FAST;
      WRITE_PULSE:  cycles = low ? WRITE_PULSE_LOW   : WRITE_PULSE_FAST;
      WRITE_HOLD:   cycles = low ? WRITE_HOLD_LOW    : WRITE_HOLD_FAST;
      READ_SETUP:   cycles = low ? READ_SETUP_LOW    : READ_SETUP_FAST;
      READ_WINDOW:  cycles = low ? READ_WINDOW_LOW   : READ_WINDOW_FAST;
      READ_HOLD:    cycles = low ? READ_HOLD_LOW     : READ_HOLD_FAST;
      READ_RECOVER: cycles = low ? READ_RECOVER_LOW  : READ_RECOVER_FAST;
      default:      cycles = 1;
    endcase
    return count_t'(cycles - 1);
  endfunction

  function automatic phase_t successor(phase_t phase);
    case (phase)
      WRITE_SETUP: return WRITE_PULSE;
      WRITE_PULSE: return WRITE_HOLD;
      READ_SETUP:  return READ_WINDOW;
      READ_WINDOW: return READ_HOLD;
      READ_HOLD:   return READ_RECOVER;
      default:     return IDLE;
    endcase
  endfunction

  // NEXT STATE
  phase_t phase, phase_next;
  count_t remaining, remaining_next;
  logic   low_mode, low_next;
  logic   start, window_end;

  assign start      = ready && req;
  // ready is high only when idle or in the last cycle of an access
  assign low_next   = ready ? mode : low_mode;
  assign window_end = (phase == READ_WINDOW) && (phase_next != READ_WINDOW);

  always_comb begin
    if (start && we) begin
      phase_next     = WRITE_SETUP;
      remaining_next = last_count(phase_next, low_next);
    end else if (start) begin
      phase_next     = READ_SETUP;
      remaining_next = last_count(phase_next, low_next);
    end else if (phase == IDLE) begin
      phase_next     = IDLE;
      remaining_next = '0;
    end else if (remaining != '0) begin
      phase_next     = phase;
      remaining_next = remaining - 1'b1;
    end else begin
      phase_next     = successor(phase);
      remaining_next = last_count(phase_next, low_next);
    end
  end

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= IDLE;
      remaining <= '0;
      low_mode  <= 1'b0;
      ready     <= 1'b0;
      rvalid    <= 1'b0;
      rdata     <= '0;
      A         <= '0;
      WD        <= '0;
      WEN       <= 1'b0;
      WLE       <= 1'b0;
      RE        <= 1'b0;
      PCB       <= 1'b0;
    end else begin
      phase     <= phase_next;
      remaining <= remaining_next;
      low_mode  <= low_next;
      ready     <= (phase_next == IDLE) ||
                   ((phase_next == WRITE_HOLD || phase_next == READ_RECOVER) &&
                    remaining_next == '0);
      rvalid    <= window_end;
      if (window_end) rdata <= DO;
      if (start) A <= addr;
      if (start && we) WD <= wdata;
      WEN       <= (phase_next == WRITE_SETUP) || (phase_next == WRITE_PULSE) ||
                   (phase_next == WRITE_HOLD);
      WLE       <= (phase_next == WRITE_PULSE);
      RE        <= (phase_next == READ_WINDOW);
      // PCB high turns the bit-line precharge off
      PCB       <= (phase_next == READ_SETUP) || (phase_next == READ_WINDOW) ||
                   (phase_next == READ_HOLD);
    end
  end

endmodule
