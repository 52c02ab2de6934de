// Behavioural model of rk_macro: a word is kept and read only when its phases last long enough.
`timescale 1ns / 1ps

module rk_macro_model #(
    // TIMES, ns, fast then low mode
    // Phase times of the architecture's table less 20%, so that a phase one cycle short
    // loses its access
    parameter real WRITE_SETUP_FAST = 4.0,   // A, DT and DF settled before WLW rises
    parameter real WRITE_SETUP_LOW  = 8.0,
    parameter real WRITE_PULSE_FAST = 4.0,   // cell flipped
    parameter real WRITE_PULSE_LOW  = 12.0,
    parameter real WRITE_HOLD_FAST  = 4.0,   // WLW down at the row before data moves
    parameter real WRITE_HOLD_LOW   = 4.0,
    parameter real READ_SETUP_FAST  = 4.0,   // decoder settled, precharge off
    parameter real READ_SETUP_LOW   = 8.0,
    parameter real READ_HOLD_FAST   = 4.0,   // read stacks off before precharge
    parameter real READ_HOLD_LOW    = 8.0,
    parameter real RECOVER_FAST     = 4.0,   // bit lines back to VDDM
    parameter real RECOVER_LOW      = 8.0,
    // The specification's access limit with the architecture's 1.2 margin: DO is
    // unknown until then
    parameter real ACCESS_FAST      = 6.0,
    parameter real ACCESS_LOW       = 120.0
) (
    input  logic        low,          // VDDM at the low mode's level
    input  logic [3:0]  A,
    input  logic [15:0] WD,
    input  logic        WEN,
    input  logic        WLE,
    input  logic        RE,
    input  logic        PCB,
    output logic [15:0] DO,
    output int unsigned violations
);

  logic [15:0] words[16];
  // Set before time 0, since the controller's reset moves the inputs at time 0
  realtime     t_inputs   = 0;        // last move of A, WD or WEN
  realtime     t_address  = 0;        // last move of A
  realtime     t_wle_rise = -1.0;
  realtime     t_wle_fall = -1.0e6;
  realtime     t_re_rise  = -1.0;
  realtime     t_re_fall  = -1.0e6;
  realtime     t_pcb_rise = 0;
  realtime     t_pcb_fall = -1.0e6;
  logic [3:0]  written;               // row of the last write
  logic        wle_seen   = 1'b0;
  logic        re_seen    = 1'b0;
  logic        recovered  = 1'b1;
  logic        low_at_pcb_fall = 1'b0;   // the supply that recharged the bit lines
  int unsigned read_count = 0;
  int unsigned count      = 0;
  assign violations = count;

  // Any bit X or Z; Icarus 13's $isunknown misreads some operands
  function automatic bit unknown(logic [15:0] value);
    return (^value) === 1'bx;
  endfunction

  function automatic real pick(real fast, real slow);
    return low ? slow : fast;
  endfunction

  task automatic violation(string what);
    count++;
    $display("%0.1f ns rk_macro_model: %s", $realtime, what);
  endtask

  initial begin
    DO         = 'x;
    foreach (words[i]) words[i] = 'x;
  end

  // WRITE
  // A move under WLE, or within the hold time after it, spoils the rows it touches
  logic [3:0] a_before;
  always @(A or WD or WEN) begin
    t_inputs = $realtime;
    if (WLE === 1'b1) begin
      violation("A, WD or WEN moved under WLE");
      words[a_before] = 'x;
      if (!unknown(A)) words[A] = 'x;
    end else if (wle_seen && $realtime - t_wle_fall < pick(WRITE_HOLD_FAST, WRITE_HOLD_LOW)) begin
      violation("A, WD or WEN moved within the write hold time");
      words[written] = 'x;
    end
    a_before = A;
  end

  always @(A) begin
    t_address = $realtime;
    if (RE === 1'b1) begin
      violation("A moved under RE");
      DO = 'x;
    end
  end

  always @(posedge WLE) begin
    t_wle_rise = $realtime;
    if (RE === 1'b1) violation("WLE rose under RE");
  end

  // The word is kept at WLE's fall, if WEN and the data stood for the whole write
  always @(negedge WLE) begin
    if (t_wle_rise >= 0 && !unknown(A)) begin
      wle_seen   = 1'b1;
      t_wle_fall = $realtime;
      written    = A;
      if (WEN !== 1'b1) begin
        violation("WLE pulse without WEN");
      end else if (t_inputs > t_wle_rise - pick(WRITE_SETUP_FAST, WRITE_SETUP_LOW)) begin
        violation("data not settled before WLE rose");
        words[A] = 'x;
      end else if ($realtime - t_wle_rise < pick(WRITE_PULSE_FAST, WRITE_PULSE_LOW)) begin
        violation("WLE pulse shorter than the write");
        words[A] = 'x;
      end else begin
        words[A] = WD;
      end
    end
  end

  // READ
  always @(posedge PCB) begin
    t_pcb_rise = $realtime;
    recovered  = ($realtime - t_pcb_fall >= (low_at_pcb_fall ? RECOVER_LOW : RECOVER_FAST));
    if (!recovered) violation("precharge shorter than the bit-line recovery");
  end

  always @(negedge PCB) begin
    t_pcb_fall = $realtime;
    low_at_pcb_fall = low;
    if (RE === 1'b1) begin
      violation("PCB fell under RE");
      DO = 'x;
    end else if (re_seen && $realtime - t_re_fall < pick(READ_HOLD_FAST, READ_HOLD_LOW)) begin
      // Precharge against a read stack still on upsets the sense and the latch
      violation("PCB fell within the read hold time");
      DO = 'x;
    end
  end

  always @(negedge RE) begin
    if (re_seen) t_re_fall = $realtime;
  end

  // DO is unknown from RE's rise until the access time has passed
  always @(posedge RE) begin : read
    int unsigned this_read;
    logic        good;
    if (!unknown(RE)) begin
      re_seen    = 1'b1;
      t_re_rise  = $realtime;
      read_count++;
      this_read  = read_count;
      good       = (PCB === 1'b1) && recovered && (WLE === 1'b0) &&
                   ($realtime - t_pcb_rise >= pick(READ_SETUP_FAST, READ_SETUP_LOW)) &&
                   ($realtime - t_address >= pick(READ_SETUP_FAST, READ_SETUP_LOW));
      if (!good) violation("read without precharge off, recovered bit lines or settled A");
      DO = 'x;
      #(pick(ACCESS_FAST, ACCESS_LOW));
      if (RE === 1'b1 && PCB === 1'b1 && this_read == read_count && good &&
          t_address <= t_re_rise)
        DO = words[A];
    end
  end

endmodule
