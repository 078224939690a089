// eggtwin_bist: March C- controller in front of the Eggtwin macro.
//
// A synthesised block on the macro's own rail (1.14 to 1.98 V; timed on the
// stock sky130_fd_sc_hd libraries, whose fast corner stops at 1.95 V). It sits
// between the system's pins and the macro eggtwin_core:
//
//   TM low   CE, WE, A, D pass straight through to MCE, MWE, MA, MD.
//   TM high  March C- on the mode that CL selects, every word and every bit,
//            with data backgrounds 0000 and 1111 in turn:
//              {up w0} {up r0 w1} {up r1 w0} {down r0 w1} {down r1 w0} {up r0}
//            CL low: 64 words, A = 0..63. CL high: 32 words, A[2] held 0 and
//            not stepped (the word index i gives A = {i[4:2], 0, i[1:0]}).
//            CL is taken once, when the test starts (the macro's CL is static).
//
// Timing (design review DR3): every register here is clocked on CLK fall.
// The macro captures CE, WE, A, D at CLK rise, so an operation launched at a
// fall has half a cycle of setup and half a cycle of hold. A read launched at
// fall k is captured by the macro at the following rise; its Q is valid
// t_access later and is taken into QS at fall k+1, before the next launch,
// and compared with the expected word at fall k+2. At 20 MHz the macro's
// access (at most 20 ns at slow, 1.14 V) fits in the 25 ns low half; on the
// low rail the test runs at 5 MHz.
//
// Results, for a tester that steps the supply: DONE rises two falls after the
// last read; FAIL rises with the first read whose word differs from the
// expected one and stays; FADDR holds that read's macro address (A form, so
// A[2] = 0 in coupling mode) and 0 while no read has failed; PASS = DONE and
// not FAIL. The results stay on the pins until a new test starts (TM high
// after TM low) or reset. TM low during a test stops it (DONE stays 0).
//
// Reset: RSTB, active low. Its fall clears every register at once, with or
// without a clock; its rise reaches the registers through two CLK-fall
// stages, so that no register leaves reset near a clock edge. During and
// after reset every output is known (given known inputs; Q is not used):
// DONE, PASS, FAIL = 0, FADDR = 0; with TM high MCE = MWE = 0, MA = 0,
// MD = 0; with TM low the pass-through pins follow CE, WE, A, D.
// With TM high, a test starts at the third CLK fall after RSTB rises (two to
// leave reset, one to start) and launches its first operation at the fourth.

module eggtwin_bist (
  input  logic       CLK,
  input  logic       RSTB,   // active-low reset
  input  logic       TM,     // test mode: high runs March C-
  input  logic       CL,     // the macro's mode pin: low 64 words, high 32 words
  // the macro's pins from the system (used with TM low)
  input  logic       CE,
  input  logic       WE,
  input  logic [5:0] A,
  input  logic [3:0] D,
  // to the macro
  output logic       MCE,
  output logic       MWE,
  output logic [5:0] MA,
  output logic [3:0] MD,
  // from the macro
  input  logic [3:0] Q,
  // to the tester
  output logic       DONE,
  output logic       PASS,
  output logic       FAIL,
  output logic [5:0] FADDR
);

  // March C- elements, in order.
  localparam logic [2:0] E_W0     = 3'd0;  // up   w0
  localparam logic [2:0] E_R0W1_U = 3'd1;  // up   r0 w1
  localparam logic [2:0] E_R1W0_U = 3'd2;  // up   r1 w0
  localparam logic [2:0] E_R0W1_D = 3'd3;  // down r0 w1
  localparam logic [2:0] E_R1W0_D = 3'd4;  // down r1 w0
  localparam logic [2:0] E_R0     = 3'd5;  // up   r0

  // ---- reset: asserted at once, released through two CLK-fall stages ----
  logic [1:0] rst_sync;
  logic       rst_n;

  always_ff @(negedge CLK or negedge RSTB)
    if (!RSTB) rst_sync <= 2'b00;
    else       rst_sync <= {rst_sync[0], 1'b1};

  assign rst_n = rst_sync[1];

  // ---- sequencer state ----
  logic       armed;    // a test was started and TM has stayed high since
  logic       running;  // operations are being launched
  logic       mode_cl;  // CL taken at the start: 32-word coupling mode
  logic       bg;       // data background: 0 -> '0' is 0000, 1 -> '0' is 1111
  logic [2:0] elem;     // March element E_*
  logic       wphase;   // 0: the element's read (or its only operation); 1: its write
  logic [5:0] idx;      // word index within the mode (0..63 or 0..31)

  // the element's shape
  logic elem_down, elem_has_write, op_write, op_val, op_bit;
  logic [5:0] last_idx, end_idx, next_start;
  logic [5:0] op_addr;
  logic       op_final;  // the last operation of the whole test

  assign elem_down      = (elem == E_R0W1_D) || (elem == E_R1W0_D);
  assign elem_has_write = (elem != E_R0);
  // E_W0 has only its write; the others start with their read
  assign op_write       = (elem == E_W0) || wphase;
  // the value written (w1 in E1, E3; w0 in E0, E2, E4) or read (r1 in E2, E4)
  assign op_val         = op_write ? ((elem == E_R0W1_U) || (elem == E_R0W1_D))
                                   : ((elem == E_R1W0_U) || (elem == E_R1W0_D));
  assign op_bit         = op_val ^ bg;

  assign last_idx   = mode_cl ? 6'd31 : 6'd63;
  assign end_idx    = elem_down ? 6'd0 : last_idx;
  // the next element runs down only after E_R1W0_U (into E_R0W1_D) and E_R0W1_D
  assign next_start = ((elem == E_R1W0_U) || (elem == E_R0W1_D)) ? last_idx : 6'd0;

  // coupling mode: A[2] is not stepped (held 0)
  assign op_addr  = mode_cl ? {idx[4:2], 1'b0, idx[1:0]} : idx;
  assign op_final = (elem == E_R0) && (idx == last_idx) && bg;

  // ---- launched operation (to the macro with TM high) ----
  logic       b_ce, b_we;
  logic [5:0] b_a;
  logic [3:0] b_d;
  // the read launched with it, followed through the pipeline
  logic       r_v, r_exp, r_last;
  logic [5:0] r_addr;
  // stage 1: Q taken one fall after the launch
  logic [3:0] qs;
  logic       c_v, c_exp, c_last;
  logic [5:0] c_addr;
  // results
  logic       done_q, fail_q;
  logic [5:0] faddr_q;
  logic       mismatch, first_fail;

  always_ff @(negedge CLK or negedge rst_n) begin
    if (!rst_n) begin
      armed   <= 1'b0;
      running <= 1'b0;
      mode_cl <= 1'b0;
      bg      <= 1'b0;
      elem    <= E_W0;
      wphase  <= 1'b0;
      idx     <= 6'd0;
      b_ce    <= 1'b0;
      b_we    <= 1'b0;
      b_a     <= 6'd0;
      b_d     <= 4'd0;
      r_v     <= 1'b0;
      r_exp   <= 1'b0;
      r_last  <= 1'b0;
      r_addr  <= 6'd0;
    end else if (!TM) begin
      // test mode left: stop, keep the results
      armed   <= 1'b0;
      running <= 1'b0;
      b_ce    <= 1'b0;
      b_we    <= 1'b0;
      r_v     <= 1'b0;
      r_last  <= 1'b0;
    end else if (!armed) begin
      // start: first operation launched at the next fall
      armed   <= 1'b1;
      running <= 1'b1;
      mode_cl <= CL;
      bg      <= 1'b0;
      elem    <= E_W0;
      wphase  <= 1'b0;
      idx     <= 6'd0;
      b_ce    <= 1'b0;
      b_we    <= 1'b0;
      r_v     <= 1'b0;
      r_last  <= 1'b0;
    end else if (running) begin
      // launch this operation
      b_ce   <= 1'b1;
      b_we   <= op_write;
      b_a    <= op_addr;
      b_d    <= {4{op_bit}};
      r_v    <= !op_write;
      r_exp  <= op_bit;
      r_addr <= op_addr;
      r_last <= op_final;
      // and step to the next one
      if (!op_write && elem_has_write) begin
        wphase <= 1'b1;
      end else begin
        wphase <= 1'b0;
        if (idx != end_idx) begin
          idx <= elem_down ? idx - 6'd1 : idx + 6'd1;
        end else if (elem != E_R0) begin
          elem <= elem + 3'd1;
          idx  <= next_start;
        end else if (!bg) begin
          bg   <= 1'b1;
          elem <= E_W0;
          idx  <= 6'd0;
        end else begin
          running <= 1'b0;
        end
      end
    end else begin
      // test over: macro idle
      b_ce   <= 1'b0;
      b_we   <= 1'b0;
      r_v    <= 1'b0;
      r_last <= 1'b0;
    end
  end

  // ---- read check: Q taken at the fall after the launch, compared at the next ----
  // Written so that an unknown Q in simulation makes FAIL unknown (never a pass).
  assign mismatch   = c_v & (|(qs ^ {4{c_exp}}));
  assign first_fail = mismatch & ~fail_q;

  always_ff @(negedge CLK or negedge rst_n) begin
    if (!rst_n) begin
      qs      <= 4'd0;
      c_v     <= 1'b0;
      c_exp   <= 1'b0;
      c_last  <= 1'b0;
      c_addr  <= 6'd0;
      done_q  <= 1'b0;
      fail_q  <= 1'b0;
      faddr_q <= 6'd0;
    end else if (TM && !armed) begin
      // a new test starts: clear the results
      qs      <= 4'd0;
      c_v     <= 1'b0;
      c_exp   <= 1'b0;
      c_last  <= 1'b0;
      c_addr  <= 6'd0;
      done_q  <= 1'b0;
      fail_q  <= 1'b0;
      faddr_q <= 6'd0;
    end else begin
      qs      <= Q;
      c_v     <= r_v;
      c_exp   <= r_exp;
      c_last  <= r_last;
      c_addr  <= r_addr;
      done_q  <= done_q | c_last;
      fail_q  <= fail_q | mismatch;
      faddr_q <= first_fail ? c_addr : faddr_q;
    end
  end

  // ---- pins ----
  assign MCE   = TM ? b_ce : CE;
  assign MWE   = TM ? b_we : WE;
  assign MA    = TM ? b_a  : A;
  assign MD    = TM ? b_d  : D;

  assign DONE  = done_q;
  assign FAIL  = fail_q;
  assign PASS  = done_q & ~fail_q;
  assign FADDR = faddr_q;

endmodule
