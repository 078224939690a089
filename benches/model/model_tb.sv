// model bench, model side: eggtwin_model reads as benches/model/macro.sp and
// the access bench read the transistors. Coupling mode at the rail given by
// +vdd=V, 10 MHz (CLK high for 50 ns): 56 written 1111 and 0 written 0000,
// 0 read, 56 read (every Q rises), 56 written 0000 and read (every Q falls).
// Inputs change at CLK fall. Each timed read's access is from its CLK rise
// to the last change of Q in that cycle; a read is right when Q holds the
// expected word at the end of its cycle. Prints, as "name = value":
// access_rise_ns, access_fall_ns, access_ns (the worse), split_mv (the
// model's split at SAE), read_ok (1 when every read is right),
// read_failures (the model's counter). Parameters: +params=FILE.
`timescale 1ns / 1ps
module model_tb;
  logic CLK = 0, CE = 0, WE = 0, CL = 1;
  logic [5:0] A = 0;
  logic [3:0] D = 0;
  wire [3:0] Q;
  real vdd;
  eggtwin_model dut (.CLK(CLK), .CE(CE), .WE(WE), .CL(CL), .A(A), .D(D), .Q(Q), .VDD(vdd));

  realtime t_rise, t_last;
  string dummy;
  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model_tb: no +vdd");
    if (!$value$plusargs("params=%s", dummy)) $fatal(1, "model_tb: no +params");
  end

  always #50 CLK = ~CLK;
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
    #49;
    if (Q !== want) begin
      ok = 0;
      $display("model_tb: read gave %b, expected %b", Q, want);
    end
    acc = (t_last >= t_rise) ? t_last - t_rise : -1.0;
    if (acc < 0) ok = 0;
  endtask

  real unused;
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
    if (ok) begin
      $display("access_rise_ns = %0.4f", rise_ns);
      $display("access_fall_ns = %0.4f", fall_ns);
      $display("access_ns = %0.4f", (rise_ns > fall_ns) ? rise_ns : fall_ns);
    end
    $display("split_mv = %0.2f", dut.split_at_sae_mv(vdd));
    $display("read_ok = %0d", ok);
    $display("read_failures = %0d", dut.read_failures);
    $finish;
  end
endmodule
