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
//   * A read fails (Q all X at CLK rise + t_access, read_failures counts it)
//     where the data-line split at SAE is below what the sense amplifier
//     needs, or where SAE would come after CLK falls (the fall ends the
//     read: WLEN drops and the precharge starts). Both follow the rail, so a
//     tester stepping VDD down sees reads fail below the lowest working rail
//     of the corner (v_read_min(), printed at time 0).
//   * Unknown CE, WE or CL in a cycle, or an unknown address in a write,
//     makes every word X; an unknown address in a read gives Q X.
//
// Equations (design review DR9: decode, wordline and the bitline split lie
// inside the delay chain's window and only decide pass or fail):
//   t_access = t_clk_wlen + t_segment + t_chain + t_sa + t_out
//   t_sae    = t_clk_wlen + t_segment + t_chain
//   split    = V * (1 - exp(-r * (t_window - t_lag) / V)),  r = I_cell / C_dl
//     (the cell current I_cell discharges the bitline, mux leg and data line
//     C_dl from the addressed segment's rise to SAE, t_window, less the lag
//     t_lag before the cell conducts fully; the data line saturates at the
//     rail)
//   read ok  <=> split >= sa_need and t_sae < CLK high time
// Over the rail, the discharge rate follows the alpha-power law fitted at
// the corner, and every delay goes as C V / I with the same law:
//   r(V) = r * ((V - vt) / (v_ref - vt))^alpha
//   t(V) = t(v_ref) * (V / v_ref) * (r / r(V))
//
// Parameters: a text file named by the plusarg +params=FILE, one "name value"
// a line ('#' starts a comment), written by scripts/model_params.py from the
// block benches (benches/model/blocks.sp) at one corner. Every name below
// must appear exactly once with a plain decimal number; a missing, repeated,
// unknown or garbled parameter is a $fatal, and so is one out of range.
// Without +params the model runs with the functional defaults below
// (typical-corner figures of the schematic, not from a bench) and says so
// at time 0; a bench that times or judges reads passes +params.
//
// Which block bench gives each parameter (sections of blocks.sp):
//   v_ref_v          the corner's rail vdd, at which the block benches ran
//   t_clk_wlen_ns    path   CLK at half rail to WLEN at half rail (eggtwin_ctrl)
//   t_segment_ns     path   WLEN to the dummy segment's far end WLD (eggtwin_wlsel, eggtwin_wldrv)
//   t_chain_ns       path   WLD to SAE (eggtwin_delay, the ctrl's SAE gate, four amplifiers' load)
//   t_window_ns      path   the addressed segment WL14_0 at half rail to SAE
//   t_sa_ns          sense  SAE at half rail to the last output at half rail, at the model's split
//   t_out_ns         sense  that output from half rail to within 10 % of its rail, into the pin load
//   sa_need_mv       sense  least split at which the four amplifiers read both values
//   rate_v_per_ns    cell   I_cell / C_dl: the drawn column's data-line discharge, pair 7, at vdd
//   t_lag_ns         cell   the discharge's lag after the segment's rise
//   vt_v, alpha      cell   the discharge rate's alpha-power law over three rails
// Standby current, write and retention margins have no block bench in the
// model yet: the model does not fail writes or lose data at a low rail.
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
  localparam int NPAR = 12;
  string pname [0:NPAR-1] = '{
      "v_ref_v", "t_clk_wlen_ns", "t_segment_ns", "t_chain_ns", "t_window_ns", "t_sa_ns",
      "t_out_ns", "sa_need_mv", "rate_v_per_ns", "t_lag_ns", "vt_v", "alpha"};
  // functional defaults (no +params): typical corner, 1.2 V
  real pval [0:NPAR-1] = '{
      1.2, 2.7, 0.8, 1.2, 1.3, 3.0,
      0.6, 40.0, 0.5, 0.2, 0.6, 1.5};

  real v_ref, t_clk_wlen, t_segment, t_chain, t_window, t_sa, t_out, sa_need;
  real rate, t_lag, vt, alpha;

  // Counters a bench may read.
  int reads = 0, writes = 0, read_failures = 0, write_failures = 0;  // write_failures: unknown address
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
    t_window = pval[4]; t_sa = pval[5]; t_out = pval[6]; sa_need = pval[7];
    rate = pval[8]; t_lag = pval[9]; vt = pval[10]; alpha = pval[11];
    if (!(v_ref > vt && vt >= 0.0 && alpha > 0.0 && rate > 0.0 && sa_need > 0.0 &&
          t_clk_wlen > 0.0 && t_segment > 0.0 && t_chain > 0.0 && t_sa > 0.0 &&
          t_out >= 0.0 && t_window > 0.0 && t_lag >= 0.0))
      $fatal(1, "eggtwin_model: parameters out of range (rail, rates, delays)");
    $display("eggtwin_model: at %0.3f V access %0.3f ns, split at SAE %0.1f mV (need %0.1f mV); reads fail below %0.3f V",
             v_ref, access_ns(v_ref), split_at_sae_mv(v_ref), sa_need, v_read_min());
  end

  // ---------------------------------------------------------------- equations
  // Data-line discharge rate (V/ns) at rail v: alpha-power law through the
  // corner's rate at v_ref.
  function automatic real rate_at(real v);
    if (v <= vt) return 0.0;
    return rate * ((v - vt) / (v_ref - vt)) ** alpha;
  endfunction

  // A delay of the corner's block bench (at v_ref) moved to rail v: a gate
  // delay goes as C V / I.
  function automatic real at_rail(real t_ref, real v);
    real r;
    r = rate_at(v);
    if (r <= 0.0) return 1.0e9;
    return t_ref * (v / v_ref) * (rate / r);
  endfunction

  // Clock edge to valid Q (ns): the five stages of the read path.
  function automatic real access_ns(real v);
    return at_rail(t_clk_wlen + t_segment + t_chain + t_sa + t_out, v);
  endfunction

  // Clock edge to SAE (ns).
  function automatic real sae_ns(real v);
    return at_rail(t_clk_wlen + t_segment + t_chain, v);
  endfunction

  // Data-line split at SAE (mV): the cell discharges the data line for the
  // window from its segment's rise to SAE; the line saturates at the rail.
  function automatic real split_at_sae_mv(real v);
    real tw;
    if (v <= vt) return 0.0;
    tw = at_rail(t_window, v) - at_rail(t_lag, v);
    if (tw <= 0.0) return 0.0;
    return 1000.0 * v * (1.0 - $exp(-rate_at(v) * tw / v));
  endfunction

  // Lowest rail (V, to 1 mV) at which the split still meets the amplifier's
  // need (the split falls with the rail).
  function automatic real v_read_min();
    real lo, hi, mid;
    lo = vt;
    hi = v_ref;
    if (split_at_sae_mv(hi) < sa_need) return hi;
    while (hi - lo > 0.001) begin
      mid = 0.5 * (lo + hi);
      if (split_at_sae_mv(mid) >= sa_need) hi = mid;
      else lo = mid;
    end
    return hi;
  endfunction

  // ---------------------------------------------------------------- behaviour
  // Reads in flight: an id per read, whether it failed, the open read's SAE.
  int read_id = 0, open_read = 0;
  realtime open_sae;
  bit cut [0:255];  // by id mod 256: reads in flight never reach 256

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
      if (split < sa_need) begin
        word = 4'bxxxx;
        read_failures++;
      end
      read_id = read_id % 255 + 1;
      open_read = read_id;
      open_sae = $realtime + sae_ns(VDD);
      cut[read_id] = (split < sa_need);
      resolve(read_id, t_acc, word);
    end
  end

  // Q takes the read's word t_access after the edge, X if the read was cut.
  task automatic resolve(int id, real t_acc, logic [3:0] word);
    fork
      begin
        #(t_acc);
        Q = cut[id] ? 4'bxxxx : word;
      end
    join_none
  endtask

  // A read whose SAE would come after CLK falls is cut off by the fall.
  always @(negedge CLK)
    if (open_read != 0) begin
      if ($realtime < open_sae && !cut[open_read]) begin
        cut[open_read] = 1;
        read_failures++;
      end
      open_read = 0;
    end

endmodule
