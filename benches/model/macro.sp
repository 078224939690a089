* model bench, transistor side: the macro's coupling-mode read access through
* the drawn column (extracted, in context) at its worst address 56 (pair 7,
* word group 0), both polarities, as the access bench reads it: 56 written
* 1111 and 0 written 0000, 0 read, 56 read (every Q rises, CLK edge 6), 56
* written 0000 and read (every Q falls, edge 8); 60 ns cycles (stim/model.spice,
* benches/stimulus.py), the corner's rail vdd. The macro with its bench
* surroundings (benches/bench_io.spice: launch flip-flops, 50 ohm CLK, Q
* loads); the launch flip-flops' kit cell is taken from the kit's library.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include kitcells.spice
.include $ROOT/netlist/eggtwin_col.spice
.include $ROOT/netlist/eggtwin_replica.spice
.include $ROOT/netlist/eggtwin_core.spice
.include $ROOT/benches/bench_io.spice
.include $ROOT/benches/stim/model.spice
XB SVDD SCLK SCE SWE SCL SA5 SA4 SA3 SA2 SA1 SA0 SD3 SD2 SD1 SD0 CLK Q3 Q2 Q1 Q0 SRSTB eggtwin_bench_io
.save v(clk) v(q0) v(q1) v(q2) v(q3)
* uic: the transient starts from the .ic values with every other node at 0 V,
* as the rails are at t = 0 (they ramp up in the first 4 ns), with no operating
* point: that point, with the rails at 0 V, took about 50 s of gmin stepping
* a run and moves no figure (access_normal at tt: 1.9356 ns either way).
* The run ends with the last timed read's cycle (t_read_end, one period after
* its CLK edge): the stimulus's closing idle cycle is not simulated.
* Step control: ngspice's default (trtol 7), unlike benches/access.sp
* (trtol=1): at trtol=1 this deck took 260 s a corner in CI against about
* 120 s, over CI's time budget. At the default its access time reads long by
* up to 0.8 ns at ss_cold, 1.14 V (docs/failures.md, "Timing benches on too
* coarse a time step"), so model_access_agree compares the model with a
* transistor figure that is itself up to about 6 % long.
.tran 10n {t_read_end} uic
.control
run
wrdata macro_access.txt v(clk) v(q0) v(q1) v(q2) v(q3)
.endc
.end
