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
//     needs, where SAE would come after CLK falls (the fall ends the read:
//     WLEN drops and the precharge starts), or at a rail at or below one at
//     which the block benches' read did not take place. All follow the
//     rail, so a tester stepping VDD down sees reads fail below the lowest
//     working rail of the corner (v_read_min(t_high), printed at time 0 for
//     the 5 MHz clock).
//   * A write fails (the words it writes become X, write_failures counts it)
//     where the pair would flip after CLK falls (the fall ends the write:
//     the segments drop), or at a rail at or below one at which the block
//     bench's write did not flip the pair.
//   * Below the rail at which the pair's hold margin falls to zero (v_hold)
//     every word becomes X (hold_losses counts the events), whenever VDD
//     changes there, clock or no clock.
//   * Unknown CE, WE or CL in a cycle, or an unknown address in a write,
//     makes every word X; an unknown address in a read gives Q X.
//   * standby_ua, the macro's standby current at the corner's rail, is a
//     figure that the model states (printed at time 0); it does not move.
//
// Equations (design review DR9: decode, wordline and the bitline split lie
// inside the delay chain's window and only decide pass or fail):
//   t_access = t_clk_wlen + t_segment + t_chain + t_sa + t_out
//   t_sae    = t_clk_wlen + t_segment + t_chain
//   split    = V * (1 - exp(-r * t_open / V)),  r = I_cell / C_dl
//     (the cell current I_cell discharges the bitline, mux leg and data line
//     C_dl for t_open before SAE; the data line saturates at the rail. r is
//     timed where the split passes through the range in which SAE fires;
//     t_open is the time that this discharge takes to reach the least split
//     of the four slices at SAE in the block bench's read path, whose
//     addressed segment rises as the macro's does: the split at SAE is the
//     read path's at the bench's three rails, and the law carries it between)
//   read ok  <=> split >= sa_need and t_sae < CLK high time
//   write ok <=> t_clk_wlen + t_segment + t_write < CLK high time
// Over the rail, each of t_clk_wlen, t_segment, t_chain, t_open, r and
// t_write follows a power law of V through the two nearest of the block
// benches' three rails (vdd, 0.85 vdd, 0.7 vdd), carried on beyond them
// with the nearest pair's exponent:
//   q(V) = q_k * (V / V_k)^n_k,  n_k = ln(q_k+1 / q_k) / ln(V_k+1 / V_k)
// t_sa and t_out, from the sense bench at vdd only, scale as t_chain. The
// amplifier's need sa_need is taken at vdd for every rail.
//
// Parameters: a text file named by the plusarg +params=FILE, one "name value"
// a line ('#' starts a comment), written by scripts/model_params.py from the
// block benches (benches/model/blocks.sp, hold.sp) at one corner. Every name
// below must appear exactly once with a plain decimal number; a missing,
// repeated, unknown or garbled parameter is a $fatal, and so is one out of
// range. Without +params the model runs with the functional defaults below
// (typical-corner figures of the schematic, not from a bench) and says so
// at time 0; a bench that times or judges reads passes +params.
//
// Which block bench gives each parameter (sections of blocks.sp and
// hold.sp); X, X_mid and X_low are the figure at vdd, 0.85 vdd, 0.7 vdd:
//   v_ref_v, v_mid_v, v_low_v   the rails of the path and cell sections
//   t_clk_wlen_ns    path   CLK at half rail to WLEN at half rail (eggtwin_ctrl)
//   t_segment_ns     path   WLEN to the dummy segment's far end WLD (eggtwin_wlsel, eggtwin_wldrv)
//   t_chain_ns       path   WLD to SAE (eggtwin_delay, the ctrl's SAE gate, four amplifiers' load)
//   t_open_ns        path and cell: the time for which the discharge at rate_v_per_ns
//                    runs to give the read path's least split at SAE (four
//                    slices, word group 0's columns, the drawn one in slice 0)
//   rate_v_per_ns    cell   I_cell / C_dl: the drawn column's data-line discharge, pair 7,
//                    timed between splits of 50 and 150 mV
//   t_write_ns       cell   the pair's segments at half rail to the pair's flip, the
//                    slower of writing 0 and 1 through the drawn column's write driver
//   t_sa_ns          sense  SAE at half rail to the last output at half rail, at the model's split
//   t_out_ns         sense  that output from half rail to within 10 % of its rail, into the pin load
//   sa_need_mv       sense  least split at which the four amplifiers read both values
//   v_read_fail_v    path and cell: the highest rail at which a read did not take place (0: none)
//   v_write_fail_v   cell   the highest rail at which the write did not flip the pair (0: none)
//   hold_mv          hold   the pair's hold margin at 0.7 V (butterfly, linked nodes as one)
//   v_hold_v         hold   the rail at which that margin falls to zero
//   standby_ua       standby  the blocks' leakage, counted as the macro holds them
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
  localparam int NPAR = 29;
  string pname [0:NPAR-1] = '{
      "v_ref_v", "v_mid_v", "v_low_v",
      "t_clk_wlen_ns", "t_clk_wlen_mid_ns", "t_clk_wlen_low_ns",
      "t_segment_ns", "t_segment_mid_ns", "t_segment_low_ns",
      "t_chain_ns", "t_chain_mid_ns", "t_chain_low_ns",
      "t_open_ns", "t_open_mid_ns", "t_open_low_ns",
      "rate_v_per_ns", "rate_mid_v_per_ns", "rate_low_v_per_ns",
      "t_write_ns", "t_write_mid_ns", "t_write_low_ns",
      "t_sa_ns", "t_out_ns", "sa_need_mv", "v_read_fail_v", "v_write_fail_v",
      "hold_mv", "v_hold_v", "standby_ua"};
  // functional defaults (no +params): typical corner, 1.2 V
  real pval [0:NPAR-1] = '{
      1.2, 1.02, 0.84,
      2.9, 5.8, 37.0,
      0.95, 2.0, 10.0,
      1.05, 2.6, 15.0,
      0.85, 2.3, 12.0,
      1.1, 0.39, 0.09,
      2.0, 6.5, 20.0,
      1.3, 0.3, 40.0, 0.0, 0.0,
      200.0, 0.1, 0.004};

  // Figures over the rail: [0] at v_ref, [1] at v_mid, [2] at v_low.
  real rails [0:2];
  real t_clk_wlen [0:2], t_segment [0:2], t_chain [0:2], t_open [0:2], rate [0:2], t_write [0:2];
  real v_ref, t_sa, t_out, sa_need, v_read_fail, v_write_fail, hold_mv, v_hold, standby_ua;

  // Counters a bench may read.
  int reads = 0, writes = 0, read_failures = 0, write_failures = 0, hold_losses = 0;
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
    for (int k = 0; k < 3; k++) begin
      rails[k] = pval[k];
      t_clk_wlen[k] = pval[3 + k];
      t_segment[k] = pval[6 + k];
      t_chain[k] = pval[9 + k];
      t_open[k] = pval[12 + k];
      rate[k] = pval[15 + k];
      t_write[k] = pval[18 + k];
    end
    v_ref = rails[0];
    t_sa = pval[21]; t_out = pval[22]; sa_need = pval[23]; v_read_fail = pval[24];
    v_write_fail = pval[25]; hold_mv = pval[26]; v_hold = pval[27]; standby_ua = pval[28];
    if (!(rails[0] > rails[1] && rails[1] > rails[2] && rails[2] > 0.0))
      $fatal(1, "eggtwin_model: the rails must fall: %0.4f, %0.4f, %0.4f V", rails[0], rails[1], rails[2]);
    for (int k = 0; k < 3; k++)
      if (!(t_clk_wlen[k] > 0.0 && t_segment[k] > 0.0 && t_chain[k] > 0.0 && t_open[k] > 0.0 &&
            rate[k] > 0.0 && t_write[k] > 0.0))
        $fatal(1, "eggtwin_model: a figure over the rail is not positive at %0.4f V", rails[k]);
    if (!(t_sa > 0.0 && t_out >= 0.0 && sa_need > 0.0 && v_read_fail >= 0.0 && v_write_fail >= 0.0 &&
          v_hold >= 0.0 && standby_ua > 0.0))
      $fatal(1, "eggtwin_model: parameters out of range (sense, fail rails, hold, standby)");
    $display("eggtwin_model: at %0.3f V access %0.3f ns, split at SAE %0.1f mV (need %0.1f mV), write %0.3f ns",
             v_ref, access_ns(v_ref), split_at_sae_mv(v_ref), sa_need, write_ns(v_ref));
    $display("eggtwin_model: at 5 MHz reads fail below %0.3f V, writes below %0.3f V; data lost below %0.3f V; standby %0.4f uA",
             v_read_min(100.0), v_write_min(100.0), v_hold, standby_ua);
  end

  // ---------------------------------------------------------------- equations
  // A figure over the rail: the power law through the two nearest rails.
  function automatic real law(real q0, real q1, real q2, real v);
    real qa, qb, va, vb;
    if (v >= rails[1]) begin qa = q0; qb = q1; va = rails[0]; vb = rails[1]; end
    else begin qa = q1; qb = q2; va = rails[1]; vb = rails[2]; end
    if (v <= 0.0) return 0.0;
    return qa * (v / va) ** ($ln(qb / qa) / $ln(vb / va));
  endfunction

  function automatic real clk_wlen_at(real v);  return law(t_clk_wlen[0], t_clk_wlen[1], t_clk_wlen[2], v); endfunction
  function automatic real segment_at(real v);   return law(t_segment[0], t_segment[1], t_segment[2], v); endfunction
  function automatic real chain_at(real v);     return law(t_chain[0], t_chain[1], t_chain[2], v); endfunction
  function automatic real open_at(real v);      return law(t_open[0], t_open[1], t_open[2], v); endfunction
  function automatic real rate_at(real v);      return law(rate[0], rate[1], rate[2], v); endfunction
  function automatic real write_at(real v);     return law(t_write[0], t_write[1], t_write[2], v); endfunction

  // Clock edge to SAE (ns).
  function automatic real sae_ns(real v);
    return clk_wlen_at(v) + segment_at(v) + chain_at(v);
  endfunction

  // Clock edge to valid Q (ns): the five stages of the read path; the
  // amplifier and output stages scale as the chain.
  function automatic real access_ns(real v);
    return sae_ns(v) + (t_sa + t_out) * chain_at(v) / t_chain[0];
  endfunction

  // Clock edge to the pair's flip in a write (ns).
  function automatic real write_ns(real v);
    return clk_wlen_at(v) + segment_at(v) + write_at(v);
  endfunction

  // Data-line split at SAE (mV): the cell discharges the data line for
  // t_open; the line saturates at the rail.
  function automatic real split_at_sae_mv(real v);
    if (v <= 0.0) return 0.0;
    return 1000.0 * v * (1.0 - $exp(-rate_at(v) * open_at(v) / v));
  endfunction

  // Whether a read at rail v with CLK high for t_high ns gives its word.
  function automatic bit read_ok(real v, real t_high);
    return v > v_read_fail && split_at_sae_mv(v) >= sa_need && sae_ns(v) < t_high;
  endfunction

  function automatic bit write_ok(real v, real t_high);
    return v > v_write_fail && write_ns(v) < t_high;
  endfunction

  // Lowest rail (V, to 1 mV) at which reads (writes) still work with CLK
  // high for t_high ns: the figures fall with the rail, so a bisection
  // between 0.1 V and v_ref; v_ref + 1 mV where they fail at v_ref itself
  // (the model knows no rail above the corner's).
  function automatic bit works(bit is_write, real v, real t_high);
    return is_write ? write_ok(v, t_high) : read_ok(v, t_high);
  endfunction

  function automatic real v_min(bit is_write, real t_high);
    real lo, hi, mid;
    lo = 0.1;
    hi = v_ref;
    // no working rail up to v_ref: the figure is a bound, 1 mV above it
    if (!works(is_write, hi, t_high)) return hi + 0.001;
    while (hi - lo > 0.001) begin
      mid = 0.5 * (lo + hi);
      if (works(is_write, mid, t_high)) hi = mid;
      else lo = mid;
    end
    return hi;
  endfunction

  function automatic real v_read_min(real t_high);  return v_min(1'b0, t_high); endfunction
  function automatic real v_write_min(real t_high); return v_min(1'b1, t_high); endfunction

  // ---------------------------------------------------------------- behaviour
  // Reads in flight: an id per read, whether it failed, the open read's SAE.
  int read_id = 0, open_read = 0;
  realtime open_sae;
  bit cut [0:255];  // by id mod 256: reads in flight never reach 256
  // The open write: its words and the moment the pair flips.
  bit open_write = 0;
  realtime write_done;
  logic [5:0] w_a0, w_a1;

  logic       r_ce, r_we, r_cl;
  logic [5:0] r_a;
  logic [3:0] r_d;

  initial Q = 4'bxxxx;

  always @(posedge CLK) begin : access
    logic [3:0] word, even, odd;
    logic [5:0] a0, a1;
    real split, t_acc;
    bit fails;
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
      end else if (VDD <= v_write_fail || VDD <= v_hold) begin
        // the pair does not flip at this rail
        mem[a0] = 4'bxxxx;
        mem[a1] = 4'bxxxx;
        write_failures++;
      end else begin
        mem[a0] = r_d;
        mem[a1] = r_d;
        // judged at CLK fall: the pair must have flipped by then
        open_write = 1;
        write_done = $realtime + write_ns(VDD);
        w_a0 = a0;
        w_a1 = a1;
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
      fails = (split < sa_need) || (VDD <= v_read_fail);
      if (fails) begin
        word = 4'bxxxx;
        read_failures++;
      end
      read_id = read_id % 255 + 1;
      open_read = read_id;
      open_sae = $realtime + sae_ns(VDD);
      cut[read_id] = fails;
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

  // A read whose SAE would come after CLK falls is cut off by the fall; a
  // write whose pair would flip after it leaves its words unknown.
  always @(negedge CLK) begin
    if (open_read != 0) begin
      if ($realtime < open_sae && !cut[open_read]) begin
        cut[open_read] = 1;
        read_failures++;
      end
      open_read = 0;
    end
    if (open_write) begin
      if ($realtime < write_done) begin
        mem[w_a0] = 4'bxxxx;
        mem[w_a1] = 4'bxxxx;
        write_failures++;
      end
      open_write = 0;
    end
  end

  // Retention: below v_hold the pairs lose their words.
  always @(VDD)
    if (VDD < v_hold) begin
      for (int k = 0; k < 64; k++) mem[k] = 4'bxxxx;
      hold_losses++;
    end

endmodule
