// model bench, model side: eggtwin_model reads as benches/model/macro.sp and
// the access bench read the transistors. Coupling mode at the rail given by
// +vdd=V, 60 ns cycles (CLK high for 30 ns): 56 written 1111 and 0 written 0000,
// 0 read, 56 read (every Q rises), 56 written 0000 and read (every Q falls).
// Inputs change at CLK fall. Each timed read's access is from its CLK rise
// to the last change of Q in that cycle; a read is right when Q holds the
// expected word at the end of its cycle. Prints, as "name = value":
// access_rise_ns, access_fall_ns, access_ns (the worse), split_mv (the
// model's split at SAE), read_ok (1 when every read is right),
// read_failures (the model's counter). Then the rail: 56 read 5 mV below
// the lowest rail at which the model reads at this clock (Q must go X) and
// 5 mV above it (Q must give 0000 again): rail_check (1 when both hold).
// And the model's figures at 5 MHz (CLK high 100 ns, the specification's
// low-rail clock): read_rail_v and write_rail_v (the lowest rails at which
// reads and writes work), hold_rail_v (below it the pairs lose their
// words), hold_mv (the pair's hold margin at 0.7 V), standby_ua.
// Parameters: +params=FILE.
`timescale 1ns / 1ps
module model_tb;
  logic CLK = 0, CE = 0, WE = 0, CL = 1;
  logic [5:0] A = 0;
  logic [3:0] D = 0;
  wire [3:0] Q;
  real vdd, v_set;
  eggtwin_model dut (.CLK(CLK), .CE(CE), .WE(WE), .CL(CL), .A(A), .D(D), .Q(Q), .VDD(vdd));

  realtime t_rise, t_last;
  string dummy;
  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model_tb: no +vdd");
    v_set = vdd;
    if (!$value$plusargs("params=%s", dummy)) $fatal(1, "model_tb: no +params");
  end

  always #30 CLK = ~CLK;
  always @(Q) t_last = $realtime;

  task automatic cycle(input logic ce, we, input logic [5:0] a, input logic [3:0] d);
    @(negedge CLK);
    CE = ce; WE = we; A = a; D = d;
    @(posedge CLK);
    t_rise = $realtime;
    t_last = -1.0;
  endtask

  int ok = 1;
  real rise_ns, fall_ns;
  task automatic check(input logic [3:0] want, output real acc);
    @(negedge CLK);
    CE = 0;
    #29;
    if (Q !== want) begin
      ok = 0;
      $display("model_tb: read gave %b, expected %b", Q, want);
    end
    acc = (t_last >= t_rise) ? t_last - t_rise : -1.0;
    if (acc < 0) ok = 0;
  endtask

  real unused, rail;
  bit low_x, high_ok;
  int fails_timed;
  initial begin
    #1;
    cycle(0, 0, 0, 0);
    cycle(1, 1, 56, 4'b1111);
    cycle(1, 1, 0, 4'b0000);
    cycle(1, 0, 0, 0);
    check(4'b0000, unused);
    cycle(1, 0, 56, 0);
    check(4'b1111, rise_ns);
    cycle(1, 1, 56, 4'b0000);
    cycle(1, 0, 56, 0);
    check(4'b0000, fall_ns);
    fails_timed = dut.read_failures;
    // the rail: just below and just above the lowest reading rail at this clock
    rail = dut.v_read_min(30.0);
    vdd = rail - 0.005;
    cycle(1, 0, 56, 0);
    @(negedge CLK);
    CE = 0;
    #29;
    low_x = (Q === 4'bxxxx);
    vdd = rail + 0.005;
    cycle(1, 0, 56, 0);
    @(negedge CLK);
    CE = 0;
    #29;
    high_ok = (Q === 4'b0000);
    if (!low_x) $display("model_tb: at %0.3f V, below the reading rail, the read gave %b", rail - 0.005, Q);
    if (!high_ok) $display("model_tb: at %0.3f V, above the reading rail, the read gave %b", rail + 0.005, Q);
    vdd = v_set;
    if (ok) begin
      $display("access_rise_ns = %0.4f", rise_ns);
      $display("access_fall_ns = %0.4f", fall_ns);
      $display("access_ns = %0.4f", (rise_ns > fall_ns) ? rise_ns : fall_ns);
    end
    $display("split_mv = %0.2f", dut.split_at_sae_mv(vdd));
    $display("read_ok = %0d", ok);
    $display("read_failures = %0d", fails_timed);
    $display("rail_check = %0d", low_x && high_ok);
    $display("read_rail_v = %0.4f", dut.v_read_min(100.0));
    $display("write_rail_v = %0.4f", dut.v_write_min(100.0));
    $display("hold_rail_v = %0.4f", dut.v_hold);
    $display("hold_mv = %0.2f", dut.hold_mv);
    $display("standby_ua = %0.6f", dut.standby_ua);
    $finish;
  end
endmodule
