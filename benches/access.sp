* access: coupling-mode read access, clock edge to valid output, 5 MHz
* Two words written with 1111 and 0000; the first read, then the second, whose
* every Q bit falls. scripts/access.py times the second read from CLK at 50%
* to the last Q bit within 10% of its rail (t_access_ns), and says whether
* the word was read correctly (read_ok). Inputs from kit flip-flops launched
* at CLK rise; each Q loaded by a kit flip-flop's D and 10 fF.
.param vdd=1.14 vddn=1.62
.include macro.spice
.include stim/access.spice
XB SVDD SCLK SCE SWE SCL SA5 SA4 SA3 SA2 SA1 SA0 SD3 SD2 SD1 SD0 CLK Q3 Q2 Q1 Q0 SRSTB eggtwin_bench_io
.save v(clk) v(q0) v(q1) v(q2) v(q3)
.tran 10n {tstop}
.control
run
wrdata access.txt v(clk) v(q0) v(q1) v(q2) v(q3)
.endc
.end
