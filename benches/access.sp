* access: coupling-mode read access, clock edge to valid output, 5 MHz
* Through the drawn column (word group 0: column 0 is bit 0) at its worst
* address, pair 7 (rows 14 and 15, the far end of the bitlines from the
* periphery): address 56. 56 is written 1111 and address 0 (pair 0, word
* group 0) 0000; 0 is read, then 56, whose every Q bit rises (CLK edge 6);
* 56 is written 0000 and read again: every Q bit falls (edge 8). Every cell
* starts at the complement of its first write (stim/access.spice), so both
* writes of 56 flip its cells. scripts/access.py times both reads from CLK at
* 50% to the last Q bit within 10% of its rail and takes the worse as
* t_access_ns; read_ok is 1 only when both words are read correctly; split_mv
* is the least data-line split of the four slices (on the side that the word
* reads) when SAE crosses half the rail, over both reads, from the waves
* written below. Inputs from kit flip-flops launched at CLK rise; each Q
* loaded by a kit flip-flop's D and 10 fF.
.param vdd=1.14 vddn=1.62
.include macro.spice
.include stim/access.spice
XB SVDD SCLK SCE SWE SCL SA5 SA4 SA3 SA2 SA1 SA0 SD3 SD2 SD1 SD0 CLK Q3 Q2 Q1 Q0 SRSTB eggtwin_bench_io
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(xb.xdut.sae) v(xb.xdut.dl0) v(xb.xdut.dlb0) v(xb.xdut.dl1) v(xb.xdut.dlb1) v(xb.xdut.dl2) v(xb.xdut.dlb2) v(xb.xdut.dl3) v(xb.xdut.dlb3)
* uic: the transient starts from the .ic values with every other node at 0 V,
* as the rails are at t = 0 (they ramp up in the first 4 ns), with no operating
* point: that point, with the rails at 0 V, took about 50 s of gmin stepping
* a run and moves no figure (access_normal at tt: 1.9356 ns either way).
* Simulated: eight cycles of 200 ns and the lead-in, 1.61 us. Two idle
* cycles (the first would do: the macro's first clock edge captures the
* launch flip-flops' reset state; the second keeps the timed reads at CLK
* edges 6 and 8, whose figures scripts/plots.py reads by name), the six
* accesses above (the least that times a rising and a falling read at 56,
* the first after an address change, with every written cell flipping both
* ways), and the run ends at the last read's CLK fall (t_read_end less half
* a period, 100 ns): both timed reads are over within the high phase (at
* most about 54 ns, ss_cold at 1.0 V) and the precharge after it is no part
* of a figure.
* Step control: trtol=1. With ngspice's default (7) the steps grew to 2.5 ns
* through a read at ss_cold (685 time points in the run): split at SAE 707 mV
* and access 13.53 ns, against 160.6 mV and 12.72 ns with steps of at most
* 50 ps; trtol=1 gives 169.8 mV and 12.74 ns at 1.6 times the run time
* (docs/failures.md, "Timing benches on too coarse a time step").
.options trtol=1
* Device bypass: on the tree of commit 3dd42f5 at ss_cold it moved t_access
* from 13.4595 to 13.445 ns and the split from 614.29 to 611.58 mV, at 132 s
* against 168 s a run.
.options bypass=1
.tran 10n {t_read_end - 100n} uic
.control
run
wrdata access.txt v(clk) v(q0) v(q1) v(q2) v(q3)
wrdata split.txt v(xb.xdut.sae) v(xb.xdut.dl0) v(xb.xdut.dlb0) v(xb.xdut.dl1) v(xb.xdut.dlb1) v(xb.xdut.dl2) v(xb.xdut.dlb2) v(xb.xdut.dl3) v(xb.xdut.dlb3)
.endc
.end
