// tb_bist: self-checking bench of the March C- controller eggtwin_bist around
// the macro's real-number model eggtwin_model (Icarus, iverilog -g2012).
//
// Cases, each from reset, in both modes (normal: CL low, 1.8 V, 20 MHz;
// coupling: CL high, 1.2 V, 5 MHz):
//   clean       the array as the model keeps it: the test must PASS;
//   sa0, sa1    one bit stuck at 0 or 1;
//   tf_up/down  one bit that cannot rise (0 to 1) or cannot fall (1 to 0);
//   cf_*        a coupling fault between neighbouring rows (same column): a
//               rise (or fall) of the aggressor's bit sets the victim's bit to
//               0 (or 1); one case with the aggressor below the victim, one
//               with it above;
//   af          an address fault: a write to one address also writes another.
// A fault case must end with DONE, FAIL, not PASS, and FADDR equal to the
// first failing address that ref_first_fail() finds by walking the March C-
// order (its own element table, below) over the same fault on a plain array.
// The faults are planted from here, through hierarchical references into the
// model's array `mem`, after the model's write at each CLK rise; the model and
// the controller carry no fault switch. In coupling mode a fault is planted
// in both rows of the pair, whose linked nodes hold one bit.
// One more case, passthrough, writes and reads two words through the system
// pins with TM low; and one, launch_on_fall, holds that with TM high the
// macro's inputs change only at CLK fall (design review DR3).
//
// Prints every case as PASS or MISS with its expected and seen results, then
// "bench_failures = N" (cases whose result or first failing address is
// wrong) and the line "logic bench complete". A case that does not end
// within its cycle bound is a miss.
`timescale 1ns / 1ps

module tb_bist;

  // ------------------------------------------------------------------ fault kinds
  typedef enum int {F_NONE, F_SA0, F_SA1, F_TF_UP, F_TF_DOWN, F_CF, F_AF} kind_t;

  // A case: one entry of each array below, at the same index.
  localparam int MAXCASES = 32;
  string names   [0:MAXCASES-1];
  bit    c_cl    [0:MAXCASES-1];  // 1: coupling mode
  kind_t c_kind  [0:MAXCASES-1];
  int    c_site  [0:MAXCASES-1];  // SA/TF: the word; CF: the victim; AF: the word also written
  int    c_bit   [0:MAXCASES-1];  // SA/TF/CF: the bit
  int    c_aggr  [0:MAXCASES-1];  // CF: the aggressor word; AF: the word whose write leaks
  bit    c_up    [0:MAXCASES-1];  // CF: the aggressor's rise (1) or fall (0) acts
  bit    c_val   [0:MAXCASES-1];  // CF: the value forced into the victim
  // a second fault in the same case: one more stuck bit (0 none, 1 at 0, 2 at 1)
  int    c_sa2   [0:MAXCASES-1];
  int    c_site2 [0:MAXCASES-1];
  int    c_bit2  [0:MAXCASES-1];
  int    ncases = 0;

  // ------------------------------------------------------------------ the DUT
  logic       clk = 1'b0, rstb = 1'b0, tm = 1'b0, cl = 1'b0;
  logic       ce = 1'b0, we = 1'b0;
  logic [5:0] a = 6'd0;
  logic [3:0] d = 4'd0;
  wire        mce, mwe;
  wire  [5:0] ma;
  wire  [3:0] md, q;
  wire        done, pass, fail;
  wire  [5:0] faddr;
  real        vdd = 1.8;
  real        half_ns = 25.0;

  eggtwin_bist bist (
    .CLK(clk), .RSTB(rstb), .TM(tm), .CL(cl),
    .CE(ce), .WE(we), .A(a), .D(d),
    .MCE(mce), .MWE(mwe), .MA(ma), .MD(md), .Q(q),
    .DONE(done), .PASS(pass), .FAIL(fail), .FADDR(faddr));

  eggtwin_model macro (
    .CLK(clk), .CE(mce), .WE(mwe), .CL(cl), .A(ma), .D(md), .Q(q), .VDD(vdd));

  always #(half_ns) clk = ~clk;

  // ------------------------------------------------------------------ helpers
  // The model's rows that hold a word: one in normal mode, both rows of the
  // pair in coupling mode.
  function automatic int row_even(int addr, bit cmode);
    return cmode ? (addr & ~4) : addr;
  endfunction
  function automatic int row_odd(int addr, bit cmode);
    return cmode ? (addr | 4) : addr;
  endfunction

  // The addresses in March order: normal 0..63; coupling A[2] not stepped.
  function automatic int step_addr(int k, bit cmode);
    return cmode ? (((k >> 2) << 3) | (k & 3)) : k;
  endfunction

  // ------------------------------------------------------------------ reference
  // March C- as specified: {w0} {up r0 w1} {up r1 w0} {down r0 w1}
  // {down r1 w0} {r0}, with backgrounds 0000 then 1111; an operation's value v
  // is the background for 0 and its complement for 1.
  // Element table: direction (1 = down) and up to two operations.
  localparam int NONE = 0, R0 = 1, R1 = 2, W0 = 3, W1 = 4;
  localparam int NEL = 6;
  int el_down [0:NEL-1] = '{0,  0,  0,  1,  1,  0};
  int el_op0  [0:NEL-1] = '{W0, R0, R1, R0, R1, R0};
  int el_op1  [0:NEL-1] = '{NONE, W1, W0, W1, W0, NONE};

  // The reference's plain array, indexed by the normal-mode address; in
  // coupling mode only the pair's even row is used.
  logic [3:0] m [0:63];

  // The fault acting on one write of the plain array m.
  function automatic void ref_write(input int c, input int addr, input logic [3:0] data);
    logic [3:0] old;
    old = m[addr];
    m[addr] = data;
    case (c_kind[c])
      F_SA0:     if (addr == c_site[c]) m[addr][c_bit[c]] = 1'b0;
      F_SA1:     if (addr == c_site[c]) m[addr][c_bit[c]] = 1'b1;
      F_TF_UP:   if (addr == c_site[c] && old[c_bit[c]] === 1'b0 && data[c_bit[c]] === 1'b1)
                   m[addr][c_bit[c]] = 1'b0;
      F_TF_DOWN: if (addr == c_site[c] && old[c_bit[c]] === 1'b1 && data[c_bit[c]] === 1'b0)
                   m[addr][c_bit[c]] = 1'b1;
      F_CF:      if (addr == c_aggr[c] &&
                     ((c_up[c] && old[c_bit[c]] === 1'b0 && data[c_bit[c]] === 1'b1) ||
                      (!c_up[c] && old[c_bit[c]] === 1'b1 && data[c_bit[c]] === 1'b0)))
                   m[c_site[c]][c_bit[c]] = c_val[c];
      F_AF:      if (addr == c_aggr[c]) m[c_site[c]] = data;
      default: ;
    endcase
    if (c_sa2[c] != 0) m[c_site2[c]][c_bit2[c]] = (c_sa2[c] == 2);
  endfunction

  // First failing address of March C- over the fault, or -1 if none fails.
  function automatic int ref_first_fail(int c);
    logic [3:0] bgw, val;
    int n, bg, e, st, k, o, addr, op, first;
    n = c_cl[c] ? 32 : 64;
    first = -1;
    for (k = 0; k < 64; k++) m[k] = 4'bxxxx;
    if (c_kind[c] == F_SA0) m[c_site[c]][c_bit[c]] = 1'b0;
    if (c_kind[c] == F_SA1) m[c_site[c]][c_bit[c]] = 1'b1;
    if (c_sa2[c] != 0) m[c_site2[c]][c_bit2[c]] = (c_sa2[c] == 2);
    for (bg = 0; bg < 2; bg++) begin
      bgw = bg ? 4'b1111 : 4'b0000;
      for (e = 0; e < NEL; e++)
        for (st = 0; st < n; st++) begin
          k = el_down[e] ? n - 1 - st : st;
          addr = step_addr(k, c_cl[c]);
          for (o = 0; o < 2; o++) begin
            op = o ? el_op1[e] : el_op0[e];
            val = (op == R1 || op == W1) ? ~bgw : bgw;
            if (op == W0 || op == W1) ref_write(c, addr, val);
            else if ((op == R0 || op == R1) && m[addr] !== val && first < 0) first = addr;
          end
        end
    end
    return first;
  endfunction

  // ------------------------------------------------------------------ planting
  int         cur;  // the case being run
  bit         planting = 0;
  logic [3:0] shadow [0:63];

  task automatic set_rows(int addr, bit cmode, int b, logic v);
    macro.mem[row_even(addr, cmode)][b] = v;
    macro.mem[row_odd(addr, cmode)][b] = v;
  endtask

  // One step of the fault, after the model's write at a CLK rise (or at the
  // start of a case). w_en, w_a, w_d: the write that the macro took then.
  task automatic plant(bit w_en, logic [5:0] w_a, logic [3:0] w_d);
    int ae, se, ve;
    logic [3:0] cur_aggr;
    case (c_kind[cur])
      F_SA0: set_rows(c_site[cur], c_cl[cur], c_bit[cur], 1'b0);
      F_SA1: set_rows(c_site[cur], c_cl[cur], c_bit[cur], 1'b1);
      F_TF_UP: begin
        se = row_even(c_site[cur], c_cl[cur]);
        if (shadow[se][c_bit[cur]] === 1'b0 && macro.mem[se][c_bit[cur]] === 1'b1)
          set_rows(c_site[cur], c_cl[cur], c_bit[cur], 1'b0);
      end
      F_TF_DOWN: begin
        se = row_even(c_site[cur], c_cl[cur]);
        if (shadow[se][c_bit[cur]] === 1'b1 && macro.mem[se][c_bit[cur]] === 1'b0)
          set_rows(c_site[cur], c_cl[cur], c_bit[cur], 1'b1);
      end
      F_CF: begin
        ae = row_even(c_aggr[cur], c_cl[cur]);
        cur_aggr = macro.mem[ae];
        if ((c_up[cur] && shadow[ae][c_bit[cur]] === 1'b0 && cur_aggr[c_bit[cur]] === 1'b1) ||
            (!c_up[cur] && shadow[ae][c_bit[cur]] === 1'b1 && cur_aggr[c_bit[cur]] === 1'b0))
          set_rows(c_site[cur], c_cl[cur], c_bit[cur], c_val[cur]);
      end
      F_AF: begin
        // the decoder also selects the other word's rows on this write
        if (w_en && row_even(w_a, c_cl[cur]) == row_even(c_aggr[cur], c_cl[cur])) begin
          ve = row_even(c_site[cur], c_cl[cur]);
          macro.mem[ve] = w_d;
          macro.mem[row_odd(c_site[cur], c_cl[cur])] = w_d;
        end
      end
      default: ;
    endcase
    if (c_sa2[cur] != 0) set_rows(c_site2[cur], c_cl[cur], c_bit2[cur], c_sa2[cur] == 2);
    for (int k = 0; k < 64; k++) shadow[k] = macro.mem[k];
  endtask

  always @(posedge clk) begin : fault_step
    bit         w_en;
    logic [5:0] w_a;
    logic [3:0] w_d;
    // what the macro's input registers take at this edge
    w_en = (mce === 1'b1) && (mwe === 1'b1);
    w_a = ma;
    w_d = md;
    #0.1;
    if (planting) plant(w_en, w_a, w_d);
  end

  // ------------------------------------------------------------------ launch edge
  // Design review DR3: with TM high the macro's inputs change only just after
  // CLK fall (within 1 ns, CLK still low), half a cycle away from the rise at
  // which the macro takes them.
  realtime last_fall = 0.0;
  int      launch_off_fall = 0;
  always @(negedge clk) last_fall = $realtime;
  always @(mce, mwe, ma, md)
    if (tm === 1'b1 && rstb === 1'b1 && ($realtime - last_fall > 1.0 || clk !== 1'b0)) begin
      if (launch_off_fall < 5)
        $display("launch off CLK fall at %0t ns: MCE=%b MWE=%b MA=%0d MD=%b", $realtime, mce,
                 mwe, ma, md);
      launch_off_fall++;
    end

  // ------------------------------------------------------------------ cases
  int    failures = 0;
  string missed[$];

  task automatic add(string name, bit cmode, kind_t kind, int site, int bitn,
                     int aggr, bit aggr_up, bit cf_val);
    names[ncases] = name;
    c_cl[ncases] = cmode;
    c_kind[ncases] = kind;
    c_site[ncases] = site;
    c_bit[ncases] = bitn;
    c_aggr[ncases] = aggr;
    c_up[ncases] = aggr_up;
    c_val[ncases] = cf_val;
    c_sa2[ncases] = 0;
    c_site2[ncases] = 0;
    c_bit2[ncases] = 0;
    ncases++;
  endtask

  // the last case added gets a second stuck bit
  task automatic also_stuck(int site, int bitn, bit value);
    c_sa2[ncases - 1] = value ? 2 : 1;
    c_site2[ncases - 1] = site;
    c_bit2[ncases - 1] = bitn;
  endtask

  initial begin
    // normal mode: any of the 64 addresses, the first and the last among them
    add("normal_clean",         0, F_NONE,    0,  0,  0, 0, 1'b0);
    add("normal_sa0_top",       0, F_SA0,    63,  2,  0, 0, 1'b0);
    add("normal_sa1_bottom",    0, F_SA1,     0,  0,  0, 0, 1'b0);
    add("normal_tf_up",         0, F_TF_UP,  50,  3,  0, 0, 1'b0);
    add("normal_tf_down",       0, F_TF_DOWN, 5,  1,  0, 0, 1'b0);
    // rows 5 and 6 (word group 0), the aggressor below; rows 11 and 10, above
    add("normal_cf_rise_to0",   0, F_CF,     24,  1, 20, 1, 1'b0);
    add("normal_cf_fall_to1",   0, F_CF,     40,  2, 44, 0, 1'b1);
    add("normal_af",            0, F_AF,     13,  0,  9, 0, 1'b0);
    // two stuck bits, in both orders: a stuck 1 fails in the first read
    // element, a stuck 0 only in the second, whatever their addresses
    add("normal_two_sa_low1",   0, F_SA1,    10,  3,  0, 0, 1'b0);
    also_stuck(50, 3, 1'b0);
    add("normal_two_sa_high1",  0, F_SA0,    10,  3,  0, 0, 1'b0);
    also_stuck(50, 3, 1'b1);
    // coupling mode: addresses with A[2] = 0 (pairs), the last one (59) among them
    add("coupling_clean",       1, F_NONE,    0,  0,  0, 0, 1'b0);
    add("coupling_sa0",         1, F_SA0,    41,  3,  0, 0, 1'b0);
    add("coupling_sa1",         1, F_SA1,    18,  1,  0, 0, 1'b0);
    add("coupling_tf_up_top",   1, F_TF_UP,  59,  0,  0, 0, 1'b0);
    add("coupling_tf_down",     1, F_TF_DOWN, 2,  2,  0, 0, 1'b0);
    // pairs 2 and 3 (word group 1), the aggressor below; pairs 7 and 6, above
    add("coupling_cf_rise_to0", 1, F_CF,     25,  0, 17, 1, 1'b0);
    add("coupling_cf_fall_to1", 1, F_CF,     50,  3, 58, 0, 1'b1);
    add("coupling_af",          1, F_AF,      8,  0, 33, 0, 1'b0);
    add("coupling_two_sa_high1",1, F_SA0,     1,  0,  0, 0, 1'b0);
    also_stuck(56, 0, 1'b1);
  end

  task automatic reset_bist();
    tm = 1'b0;
    rstb = 1'b0;
    repeat (2) @(posedge clk);
    @(posedge clk);
    rstb = 1'b1;
  endtask

  task automatic run_case(int c);
    int expect_addr, cycles, bound;
    bit ok;
    string seen, want;
    // supply and clock of the mode, on a low clock
    @(negedge clk);
    vdd = c_cl[c] ? 1.2 : 1.8;
    half_ns = c_cl[c] ? 100.0 : 25.0;
    cl = c_cl[c];
    planting = 0;
    for (int k = 0; k < 64; k++) macro.mem[k] = 4'bxxxx;
    cur = c;
    reset_bist();
    for (int k = 0; k < 64; k++) shadow[k] = macro.mem[k];
    if (c_kind[c] != F_NONE || c_sa2[c] != 0) begin
      planting = 1;
      plant(1'b0, 6'd0, 4'd0);
    end
    expect_addr = ref_first_fail(c);
    @(posedge clk);
    tm = 1'b1;
    // 20 operations a word, and the start and the read pipeline
    bound = 20 * (c_cl[c] ? 32 : 64) + 16;
    cycles = 0;
    while (done !== 1'b1 && cycles < bound) begin
      @(posedge clk);
      cycles++;
    end
    if (expect_addr < 0) begin
      ok = (done === 1'b1) && (pass === 1'b1) && (fail === 1'b0) && (faddr === 6'd0);
      want = "DONE PASS";
    end else begin
      ok = (done === 1'b1) && (pass === 1'b0) && (fail === 1'b1) && (faddr === expect_addr[5:0]);
      want = $sformatf("DONE FAIL at %0d", expect_addr);
    end
    seen = $sformatf("DONE=%b PASS=%b FAIL=%b FADDR=%0d after %0d cycles", done, pass, fail,
                     faddr, cycles);
    if (ok) $display("PASS %-22s expected %-16s seen %s", names[c], want, seen);
    else begin
      $display("MISS %-22s expected %-16s seen %s", names[c], want, seen);
      failures++;
      missed.push_back(names[c]);
    end
    planting = 0;
    tm = 1'b0;
  endtask

  // TM low: the system's pins reach the macro; write two words, read them back.
  task automatic run_passthrough();
    logic [3:0] got0, got1;
    bit ok;
    @(negedge clk);
    vdd = 1.8;
    half_ns = 25.0;
    cl = 1'b0;
    reset_bist();
    @(negedge clk); ce = 1; we = 1; a = 6'd21; d = 4'b1010;
    @(negedge clk); ce = 1; we = 1; a = 6'd42; d = 4'b0101;
    @(negedge clk); ce = 1; we = 0; a = 6'd21;
    @(negedge clk); got0 = q; a = 6'd42;
    @(negedge clk); got1 = q; ce = 0;
    #1;
    ok = (got0 === 4'b1010) && (got1 === 4'b0101) && (done === 1'b0) && (mce === 1'b0);
    if (ok) $display("PASS %-22s expected %-16s seen Q=%b, %b", "passthrough", "Q=1010, 0101", got0, got1);
    else begin
      $display("MISS %-22s expected %-16s seen Q=%b, %b DONE=%b", "passthrough", "Q=1010, 0101",
               got0, got1, done);
      failures++;
      missed.push_back("passthrough");
    end
  endtask

  initial begin
    #1;
    for (int i = 0; i < ncases; i++) run_case(i);
    run_passthrough();
    if (launch_off_fall == 0)
      $display("PASS %-22s expected %-16s seen none", "launch_on_fall", "no change off CLK fall");
    else begin
      $display("MISS %-22s expected %-16s seen %0d", "launch_on_fall", "no change off CLK fall",
               launch_off_fall);
      failures++;
      missed.push_back("launch_on_fall");
    end
    $display("model: %0d reads, %0d writes, %0d read failures, %0d write failures",
             macro.reads, macro.writes, macro.read_failures, macro.write_failures);
    $display("cases: %0d, missed: %0d", ncases + 2, failures);
    foreach (missed[i]) $display("missed case: %s", missed[i]);
    $display("bench_failures = %0d", failures);
    $display("logic bench complete");
    $finish;
  end

endmodule
