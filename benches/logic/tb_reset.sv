// tb_reset: reset test of the March C- controller eggtwin_bist alone (Icarus).
//
// Every output bit (MCE, MWE, MA, MD, DONE, PASS, FAIL, FADDR: 22 bits) must
// be known, neither x nor z, after reset, while the macro's read data Q is
// unknown (x) throughout, as at power-up. The system and tester pins (CE, WE,
// A, D, CL) are held at known levels. Outputs are looked at:
//   1. RSTB low with the clock stopped (its fall alone must clear the
//      registers), with TM low and with TM high;
//   2. RSTB low with the clock running, three cycles, TM high;
//   3. after RSTB rises with TM high: the start and the first write elements,
//      eight cycles, before the first read could reach the check.
// Prints each unknown output bit where it is first seen, then
// "reset_unknown_outputs = N" (the output bits found unknown at least once)
// and the line "logic reset complete".
`timescale 1ns / 1ps

module tb_reset;

  logic       clk = 1'b0, rstb = 1'b1, tm = 1'b0, cl = 1'b0;
  logic       ce = 1'b0, we = 1'b0;
  logic [5:0] a = 6'b101010;
  logic [3:0] d = 4'b0110;
  logic [3:0] q = 4'bxxxx;
  wire        mce, mwe, done, pass, fail;
  wire  [5:0] ma, faddr;
  wire  [3:0] md;
  bit         clk_on = 0;

  eggtwin_bist bist (
    .CLK(clk), .RSTB(rstb), .TM(tm), .CL(cl),
    .CE(ce), .WE(we), .A(a), .D(d),
    .MCE(mce), .MWE(mwe), .MA(ma), .MD(md), .Q(q),
    .DONE(done), .PASS(pass), .FAIL(fail), .FADDR(faddr));

  always #25 if (clk_on) clk = ~clk;

  localparam int NOUT = 22;
  bit    seen_unknown [0:NOUT-1];
  string out_name [0:NOUT-1];
  int    looks = 0;

  task automatic look(string when);
    logic [NOUT-1:0] v;
    v = {mce, mwe, ma, md, done, pass, fail, faddr};
    looks++;
    for (int i = 0; i < NOUT; i++)
      if (v[i] !== 1'b0 && v[i] !== 1'b1 && !seen_unknown[i]) begin
        seen_unknown[i] = 1;
        $display("unknown output %s = %b (%s)", out_name[i], v[i], when);
      end
  endtask

  initial begin
    int k, n;
    // names, from the least significant bit of the vector in look()
    k = 0;
    for (int i = 0; i < 6; i++) begin out_name[k] = $sformatf("FADDR[%0d]", i); k++; end
    out_name[k] = "FAIL"; k++;
    out_name[k] = "PASS"; k++;
    out_name[k] = "DONE"; k++;
    for (int i = 0; i < 4; i++) begin out_name[k] = $sformatf("MD[%0d]", i); k++; end
    for (int i = 0; i < 6; i++) begin out_name[k] = $sformatf("MA[%0d]", i); k++; end
    out_name[k] = "MWE"; k++;
    out_name[k] = "MCE"; k++;
    for (int i = 0; i < NOUT; i++) seen_unknown[i] = 0;

    // 1. reset with the clock stopped (CLK low, no edge yet)
    #10 rstb = 1'b0;
    #5 look("RSTB low, no clock edge, TM low");
    tm = 1'b1;
    #5 look("RSTB low, no clock edge, TM high");
    // 2. reset with the clock running
    clk_on = 1;
    repeat (3) begin
      @(negedge clk);
      #1 look("RSTB low, clock running, TM high");
    end
    // 3. released, test mode: start and first writes
    @(posedge clk);
    #5 rstb = 1'b1;
    repeat (8) begin
      @(negedge clk);
      #1 look("after RSTB rose, TM high");
    end

    n = 0;
    for (int i = 0; i < NOUT; i++) if (seen_unknown[i]) n++;
    $display("looks: %0d, output bits: %0d", looks, NOUT);
    $display("reset_unknown_outputs = %0d", n);
    $display("logic reset complete");
    $finish;
  end

endmodule
