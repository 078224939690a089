* The macro's netlists as the macro benches include them: the leaf cells as
* netlisted from xschem/ by make, the hand-written levels, and the bench's
* surroundings (eggtwin_bench_io).
.include ../build/xschem/eggtwin_bitcell.spice
.include ../build/xschem/eggtwin_predec.spice
.include ../build/xschem/eggtwin_wlsel.spice
.include ../build/xschem/eggtwin_wldrv.spice
.include ../build/xschem/eggtwin_precharge.spice
.include ../build/xschem/eggtwin_muxleg.spice
.include ../build/xschem/eggtwin_wdrv.spice
.include ../build/xschem/eggtwin_sense.spice
.include ../build/xschem/eggtwin_delay.spice
.include ../build/xschem/eggtwin_ctrl.spice
.include ../netlist/eggtwin_col.spice
.include ../netlist/eggtwin_colio.spice
.include ../netlist/eggtwin_replica.spice
.include ../netlist/eggtwin_core.spice
.include bench_io.spice
