// eggtwin_model: real-number model of the Eggtwin SRAM macro (16 x 16, 7T/14T
// coupling bitcell), for Icarus (iverilog -g2012). Not synthesisable.
//
// Ports as on the transistor macro eggtwin_core: CLK, CE, WE, CL, A[5:0],
// D[3:0] in, Q[3:0] out, and the supply as a port `input real VDD` (volts;
// Icarus 13 takes a real port). The array is `mem`, 64 words of 4 bits
// indexed by the normal-mode address (row A[5:2], word group A[1:0]); it is a
// plain array at the top of the module so that a bench may reach it by
// hierarchical reference. The model carries no fault switch.
//
// Behaviour (one access a clock cycle, as the transistors):
//   * CE, WE, A, D and CL are registered at CLK rise. Nothing else samples the
//     pins.
//   * Write (CE and WE): normal mode writes mem[A]; coupling mode (CL high)
//     writes both rows of pair A[5:3] (A[2] ignored). Q does not change.
//   * Read (CE, not WE): normal mode reads mem[A]; coupling mode reads the
//     pair's word, X in every bit where the pair's two rows disagree. Q takes
//     the word at CLK rise + t_access and holds it until the next read
//     resolves.
//   * A read fails (Q all X, read_failures counts it) where the data-line
//     split at SAE is below what the sense amplifier needs, or where VDD is
//     below the lowest rail at which the pair still reads (read margin).
//     A write fails (the word becomes X, write_failures counts it) where the
//     write margin is gone or VDD is below that rail. The whole array becomes
//     X when VDD falls below the lowest rail at which a pair holds its data.
//
// Equations (design review DR9: decode, wordline and the bitline split lie
// inside the delay chain's window and only decide pass or fail):
//   t_access = t_clk_wlen + t_segment + t_chain + t_sa + t_out
//   split    = V * (1 - exp(-I_cell * t_window / (C_dl * V)))
//              with t_window = t_chain - t_sae_gate ... see split_at_sae()
//   read ok  <=> split >= sa_need and V >= v_read_min
// Every stage scales with the rail by the alpha-power law of the cell's read
// current, fitted at the corner (I = k (V - vt)^alpha):
//   I(V) = i_cell * ((V - vt) / (v_ref - vt))^alpha
//   t(V) = t(v_ref) * (V / v_ref) * (i_cell / I(V))
//
// Parameters: a text file named by the plusarg +params=FILE, one "name value"
// a line ('#' starts a comment), written by scripts/model_params.py from the
// block benches in benches/model/ at one corner. Every name below must appear
// exactly once with a finite number; a missing, repeated, unknown or garbled
// parameter is a $fatal. Without +params the model runs with the functional
// defaults below (typical-corner figures of the schematic, not from a bench)
// and says so at time 0; a bench that times or judges reads passes +params.
//
// Which block bench gives each parameter (benches/model/, one corner):
//   v_ref_v        the corner's rail at which the block benches ran
//   t_clk_wlen_ns  ctrl.sp      CLK at half rail to WLEN at half rail
//   t_segment_ns   segment.sp   WLEN to the dummy segment's far end (chain input)
//   t_chain_ns     chain.sp     chain input to SAE, both at half rail
//   t_sa_ns        sense.sp     SAE at half rail to the amplifier's output latch at half rail
//   t_out_ns       sense.sp     output at half rail to within 10 % of its rail, into the pin load
//   t_window_ns    segment.sp, chain.sp   addressed segment's cells at half rail to SAE
//   i_cell_ua      cell.sp      read current of the addressed cell (pair 7, coupling mode)
//   c_dl_ff        cell.sp      capacitance that the cell discharges: bitline, mux leg, data line
//   vt_v, alpha    cell.sp      alpha-power fit of the read current over the rail
//   sa_need_mv     sense.sp     least split that the amplifier reads correctly in both polarities
//   v_read_min_v   cell.sp      lowest rail at which the coupled pair's read margin stays positive
//   v_hold_min_v   cell.sp      lowest rail at which the pair's hold margin stays positive
//   write_margin_mv writetrip.sp  cell trip level minus the bitline level that the
//                                 write driver and mux leg reach against the pair
//   standby_ua     standby.sp   macro standby current, clock stopped (reported only)
`timescale 1ns / 1ps

module eggtwin_model (
    input  logic       CLK,
    input  logic       CE,
    input  logic       WE,
    input  logic       CL,
    input  logic [5:0] A,
    input  logic [3:0] D,
    output logic [3:0] Q,
    input  real        VDD
);

  // The array: word mem[{row, group}], row = A[5:2], group = A[1:0].
  logic [3:0] mem [0:63];

  // ---------------------------------------------------------------- parameters
  localparam int NPAR = 16;
  string pname [0:NPAR-1] = '{
      "v_ref_v", "t_clk_wlen_ns", "t_segment_ns", "t_chain_ns", "t_sa_ns", "t_out_ns",
      "t_window_ns", "i_cell_ua", "c_dl_ff", "vt_v", "alpha", "sa_need_mv",
      "v_read_min_v", "v_hold_min_v", "write_margin_mv", "standby_ua"};
  // functional defaults (no +params): typical corner, 1.2 V
  real pval [0:NPAR-1] = '{
      1.2, 2.0, 1.0, 3.5, 1.2, 0.6,
      3.0, 20.0, 40.0, 0.45, 1.3, 60.0,
      0.75, 0.35, 300.0, 0.09};

  real v_ref, t_clk_wlen, t_segment, t_chain, t_sa, t_out, t_window;
  real i_cell, c_dl, vt, alpha, sa_need, v_read_min, v_hold_min, write_margin;
  real standby_ua;

  // Counters a bench may read.
  int reads = 0, writes = 0, read_failures = 0, write_failures = 0;
  // Figures of the last read (for the model bench).
  real last_split_mv = 0.0, last_access_ns = 0.0;

  function automatic int par_index(string name);
    for (int k = 0; k < NPAR; k++) if (pname[k] == name) return k;
    return -1;
  endfunction

  task automatic load_params(string file);
    int fd, code, k, lineno;
    string line, name, rest;
    real value;
    bit seen [0:NPAR-1];
    for (k = 0; k < NPAR; k++) seen[k] = 0;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "eggtwin_model: parameter file %s cannot be opened", file);
    lineno = 0;
    while (!$feof(fd)) begin
      line = "";
      code = $fgets(line, fd);
      if (code == 0) break;
      lineno++;
      // strip the comment and the line end
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#" || line[i] == 8'd10 || line[i] == 8'd13) begin
          line = line.substr(0, i - 1);
          break;
        end
      name = "";
      rest = "";
      code = $sscanf(line, "%s %s", name, rest);
      if (code <= 0 || name == "") continue;  // blank line
      if (code != 2) $fatal(1, "eggtwin_model: %s line %0d: no value for %s", file, lineno, name);
      if (!is_number(rest))
        $fatal(1, "eggtwin_model: %s line %0d: %s has no number but '%s'", file, lineno, name, rest);
      code = $sscanf(rest, "%f", value);
      k = par_index(name);
      if (k < 0) $fatal(1, "eggtwin_model: %s line %0d: unknown parameter %s", file, lineno, name);
      if (seen[k]) $fatal(1, "eggtwin_model: %s line %0d: %s given twice", file, lineno, name);
      seen[k] = 1;
      pval[k] = value;
    end
    $fclose(fd);
    for (k = 0; k < NPAR; k++)
      if (!seen[k]) $fatal(1, "eggtwin_model: %s: parameter %s missing", file, pname[k]);
  endtask

  // A plain decimal number: sign, digits, point, exponent; nothing else.
  function automatic bit is_number(string s);
    int i, digits;
    i = 0;
    digits = 0;
    if (s.len() == 0) return 0;
    if (s[i] == "-" || s[i] == "+") i++;
    while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
    if (i < s.len() && s[i] == ".") begin
      i++;
      while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < s.len() && (s[i] == "e" || s[i] == "E")) begin
      i++;
      if (i < s.len() && (s[i] == "-" || s[i] == "+")) i++;
      digits = 0;
      while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == s.len();
  endfunction

  string params_file;
  initial begin
    if ($value$plusargs("params=%s", params_file)) load_params(params_file);
    else $display("eggtwin_model: no +params: functional defaults (not from a bench)");
    v_ref = pval[0]; t_clk_wlen = pval[1]; t_segment = pval[2]; t_chain = pval[3];
    t_sa = pval[4]; t_out = pval[5]; t_window = pval[6]; i_cell = pval[7]; c_dl = pval[8];
    vt = pval[9]; alpha = pval[10]; sa_need = pval[11]; v_read_min = pval[12];
    v_hold_min = pval[13]; write_margin = pval[14]; standby_ua = pval[15];
    if (!(v_ref > vt && vt >= 0.0 && alpha > 0.0 && i_cell > 0.0 && c_dl > 0.0 &&
          t_clk_wlen >= 0.0 && t_segment >= 0.0 && t_chain > 0.0 && t_sa >= 0.0 &&
          t_out >= 0.0 && t_window >= 0.0))
      $fatal(1, "eggtwin_model: parameters out of range (rail, currents, delays)");
    $display("eggtwin_model: standby current %0.4f uA at %0.3f V (parameter)", standby_ua, v_ref);
  end

  // ---------------------------------------------------------------- equations
  // Cell read current at rail v (uA): alpha-power law through i_cell at v_ref.
  function automatic real cell_current_ua(real v);
    if (v <= vt) return 0.0;
    return i_cell * ((v - vt) / (v_ref - vt)) ** alpha;
  endfunction

  // A delay of the corner's block bench (at v_ref) moved to rail v: a gate
  // delay goes as C V / I.
  function automatic real at_rail(real t_ref, real v);
    real i;
    i = cell_current_ua(v);
    if (i <= 0.0) return 1.0e6;
    return t_ref * (v / v_ref) * (i_cell / i);
  endfunction

  // Clock edge to valid Q (ns): the five stages of the read path.
  function automatic real access_ns(real v);
    return at_rail(t_clk_wlen + t_segment + t_chain + t_sa + t_out, v);
  endfunction

  // Data-line split at SAE (mV): the cell discharges C_dl for the window from
  // its segment's rise to SAE; the data line saturates at the rail.
  // uA * ns / fF = V.
  function automatic real split_at_sae_mv(real v);
    real i, tw;
    i = cell_current_ua(v);
    tw = at_rail(t_window, v);
    if (i <= 0.0 || v <= 0.0) return 0.0;
    return 1000.0 * v * (1.0 - $exp(-i * tw / (c_dl * v)));
  endfunction

  // ---------------------------------------------------------------- behaviour
  // Retention: below the lowest holding rail every cell loses its data.
  always @(VDD)
    if (VDD < v_hold_min)
      for (int k = 0; k < 64; k++) mem[k] = 4'bxxxx;

  logic       r_ce, r_we, r_cl;
  logic [5:0] r_a;
  logic [3:0] r_d;

  initial Q = 4'bxxxx;

  always @(posedge CLK) begin : access
    logic [3:0] word, even, odd;
    logic [5:0] a0, a1;
    real split, t_acc;
    r_ce = CE; r_we = WE; r_cl = CL; r_a = A; r_d = D;
    if (r_ce === 1'b0) begin
      // no access: bitlines stay precharged
    end else if (r_ce !== 1'b1 || r_we === 1'bx || r_we === 1'bz || r_cl === 1'bx || r_cl === 1'bz) begin
      // unknown control: any word may be written, the output is unknown
      for (int k = 0; k < 64; k++) mem[k] = 4'bxxxx;
      Q <= 4'bxxxx;
    end else if (r_we) begin
      writes++;
      a0 = r_cl ? {r_a[5:3], 1'b0, r_a[1:0]} : r_a;
      a1 = r_cl ? {r_a[5:3], 1'b1, r_a[1:0]} : r_a;
      if (^r_a === 1'bx) begin
        for (int k = 0; k < 64; k++) mem[k] = 4'bxxxx;
        write_failures++;
      end else if (write_margin <= 0.0 || VDD < v_read_min) begin
        mem[a0] = 4'bxxxx;
        mem[a1] = 4'bxxxx;
        write_failures++;
      end else begin
        mem[a0] = r_d;
        mem[a1] = r_d;
      end
    end else begin
      reads++;
      if (^r_a === 1'bx) word = 4'bxxxx;
      else if (r_cl) begin
        even = mem[{r_a[5:3], 1'b0, r_a[1:0]}];
        odd = mem[{r_a[5:3], 1'b1, r_a[1:0]}];
        for (int b = 0; b < 4; b++) word[b] = (even[b] === odd[b]) ? even[b] : 1'bx;
      end else word = mem[r_a];
      split = split_at_sae_mv(VDD);
      t_acc = access_ns(VDD);
      last_split_mv = split;
      last_access_ns = t_acc;
      if (split < sa_need || VDD < v_read_min) begin
        word = 4'bxxxx;
        read_failures++;
      end
      Q <= #(t_acc) word;
    end
  end

endmodule
