# Eggtwin

Eggtwin is a 16 x 16 SRAM macro in SKY130 (sky130A, nfet_01v8 and pfet_01v8)
built from the 7T/14T coupling bitcell, the retention RAM of an always-on
microcontroller. With pin CL low it holds 64 words of 4 bits at 1.62 to 1.98 V
(normal mode); with CL high each pair of adjacent rows is linked into one
14-transistor cell and it holds 32 words of 4 bits at 1.14 to 1.26 V (coupling
mode), where a read sees two pull-downs against one access device. The
technique is that of *Processor Coupling Architecture for Aggressive Voltage
Scaling on Multicores*, section 2.1 (Coupling SRAM).

This is the second stage: the whole macro on transistors (leaf cells in
xschem, levels in hand-written SPICE) with the critical column eggtwin_colio
drawn in Magic (layout/eggtwin_colio.tcl), clean in DRC and LVS and simulated
in the macro from its extracted netlist, and the bitcell drawn once, whose
extracted netlist every other column uses. The real-number model, the March
C- controller, its flow and the datasheet are the next stage; they stand in
`signoff/pending` with the rows of this stage still open.

## Block diagram

```
        CLK CE WE A[5:0] D[3:0] CL
              |
   +----------v-----------+  WLEN, WEN, PREB, SAE
   | eggtwin_ctrl         |--------------------------------------+
   |  input registers     |                                      |
   |  decode-ready replica|  A[5:2], CL, WE     A[1:0], WLEN     |
   |  read-done latch     |------+--------------+                |
   +----------------------+      |              |                |
                        +--------v-----+  +-----v-------+        |
                        | eggtwin_predec| | eggtwin_wlsel|        |
                        | NAND3 rows,   | | WSELB, CSEL, |        |
                        | pair select   | | dummy DSELB  |        |
                        +-------+------+  +-----+-------+        |
                                | RWLB[15:0]    | WSELB[3:0]     |
          +---------------------v---------------v---------+      |
          | 64 x eggtwin_wldrv (NOR2): segment WL[r][c]   |      |
          | dummy segment WLD -> eggtwin_delay -> CHN     |      |
          +----------------------+------------------------+      |
                                 | four segments a row           |
   +-----------------------------v-------------------------------v--+
   | 16 x eggtwin_col: 16 x eggtwin_bitcell, rows 2p and 2p+1 linked |
   |                   by CL, eggtwin_precharge, eggtwin_muxleg      |
   | slice b (columns b, 4+b, 8+b, 12+b): eggtwin_wdrv,              |
   |                   eggtwin_sense (StrongARM, output latch) -> Q[b]|
   | (column 0 with slice 0's driver and amplifier: eggtwin_colio)   |
   +-----------------------------------------------------------------+
```

Word group c = A[1:0] owns columns 4c..4c+3; every row's wordline is split into
four segments, one per word group, so only the addressed word's cells see a
wordline (no half-selected cell). Row r = A[5:2]; in coupling mode pair
p = A[5:3], a read raises the pair's even row, a write both rows. The odd row
of a pair is the leaf turned by 180 degrees, so one link joins the two
BL-side nodes and the other the two BLB-side nodes.

## Results

Views: "extracted" means the macro simulated with the drawn column
eggtwin_colio and the drawn bitcell from their extracted netlists (C only;
every column's cells are the drawn bitcell's) and the other blocks from their
schematics with estimated wire loads; "schematic" means the drawn cells'
schematics. Runs: CI is `.ci/run` on a clean clone of commit ead35a4, read
from its run folders (`build/signoff/eggtwin/spec/`) while it ran; a
`signoff sim` command names a single bench run from the project root on the
committed circuit of the day. The first stage's figures are in the history
of this file.

| row | limit | result | where | view, run |
|---|---|---|---|---|
| rw_coupled: coupling mode, 1.14 V, 5 MHz, words of 16 | at least 16 | 16 at tt, ss_cold, sf_cold, fs_hot and ff_hot | every corner | extracted, CI |
| access_ns: CLK to last Q, both polarities, pair 7 of the drawn column | at most 20 ns | 18.08 ns (rising Q; falling 16.13 ns); 10.15 ns at tt, 17.59 ns at sf_cold | ss_cold, 1.14 V | extracted, CI |
| read_1v0 (stretch) | a correct read | correct, 66.9 ns | ss_cold, 1.0 V | extracted, `signoff sim signoff/eggtwin.toml access --corner ss_cold` |
| rsnm_coupled: coupled pair, mean - 3 sigma, 50 samples | at least 50 mV | 135.9 mV | sf_cold, the worst | schematic cell, `signoff sim ... rsnm` at every corner |
| margin_ratio | at least 1.2 | 1.229 (221.3 / 180.0 mV) | tt, 1.2 V | extracted bitcell, CI |
| rsnm_normal (project row): normal-mode read SNM at vddn 1.62 and 1.98 V, mean - 3 sigma, 50 samples | at least 50 mV | 100.6 mV | ff_hot, 1.98 V, the worst | schematic cell, `signoff sim ... rsnm_normal` at every corner |
| retention_0v7: pair held at 0.7 V, 20 samples | every sample | 20 of 20 at every corner; lowest hold margin at 0.7 V 121.7 mV (sf_cold) | every corner | extracted column and bitcell, with mismatch, CI |
| standby_ua / standby_300na (stretch) | at most 1 / 0.3 uA | 0.092 uA (array 0.0088, decoder 0.0026, control 0.0041, slices 0.077) | ff_hot, 1.26 V, 70 C | schematic, `signoff sim ... standby` |
| sa_offset (project row): split that the amplifier needs, mean + 3 sigma | at most 50 mV | 36.5 mV on the schematic (sf_cold); the drawn amplifier needs 56.2 mV at tt, nominal: **unmet**, in signoff/pending | every corner | schematic and extracted, `signoff sim ... sa_offset` |
| split_at_sae_coupled / _normal (project rows) | at least 100 mV | 704.8 mV (coupled, tt) and 638.4 mV (normal, fs_hot), the least seen; SAE still fires late (signoff/pending: sense_timing) | every corner | extracted, CI |
| write_trip (project row): bitline against two pull-ups, 50 samples | at most 100 mV | 11.1 mV | fs_hot, the worst | schematic, `signoff sim ... write_trip` |
| column_rw (column.toml): pairs 0 and 7 written with 1 and 0, read back | at least 4 | 4 at every corner | every corner | extracted, CI (SIGNOFF PASS column) |
| bitcell_rsnm (column.toml): coupled pair of drawn cells | at least 50 mV | 171.7 mV | sf_cold, the worst | extracted, `signoff run signoff/column.toml` |
| cell_area | reported | 22.02 um2 (4.70 x 4.685 um); column 2182 um2 | | drawn layout, CI |
| segments, pulses, select (project rows) | as in signoff/eggtwin.toml | highest unaddressed segment 0.021 of the rail (sf_cold); highest segment at a PREB or CSEL change 53.2 mV (ss_cold, bound 114) | every corner, coupling mode | extracted, CI |
| model_access_agree, logic and flow rows | | not built yet | | signoff/pending |

The crossings (ss and sf at 70 C, ff and fs at 0 C, both modes' rails) are
in `docs/crossings.md`, with the command of every run. The layout:
`docs/img/eggtwin_colio.png` and `docs/img/eggtwin_bitcell.png`
(`docs/img/plot_layout.py`).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine
(`signoff help`). `signoff run signoff/eggtwin.toml` judges every row of the
locked limits (`signoff/eggtwin.limits.toml`, a copy of the lock) and the
project's own rows, at the locked corners, with mismatch where a row asks for
it. Its last line is the verdict, and only **SIGNOFF PASS** is signed off.
`signoff run signoff/column.toml` judges the drawn column and bitcell (kind
analog: DRC, LVS, extraction, the locked rows column_rw and bitcell_rsnm,
the planted layout fault). The macro's configuration ends SIGNOFF OPEN: the
rows and parts not met or not built yet stand in `signoff/pending`, which CI
prints; the column's ends SIGNOFF PASS.

## Commands

On a fresh machine, two commands do all set-up and work:

    make signoff     # installs the Python packages, netlists, runs the sign-off
    make test        # installs the Python packages, netlists, runs the tests

Other targets: `make netlist` (xschem leaf cells into `build/xschem/`),
`make layout` (the drawn column and bitcell into `build/layout/`, GDS),
`make stim` (rewrites the benches' generated stimulus in `benches/stim/`),
`make review` (the design-review runs made outside the sign-off),
`make crossings` (each block's shortest bench at the corner crossings,
outside CI; writes `docs/crossings.md`). CI is `.ci/run`: it runs
`make test`, then `signoff run` on each configuration in `signoff/`, prints
`signoff/pending`, and fails on a failed test or SIGNOFF FAIL.

## Files

| folder | what |
|---|---|
| `xschem/` | leaf cells, one schematic a block, with the reason for each size beside the device |
| `netlist/` | hand-written levels: `eggtwin_col` (a schematic column with its wire load), `eggtwin_colio` (the drawn column's schematic, no wire load), `eggtwin_core` (and `eggtwin_macro`, the same with a supply pin per block) |
| `layout/` | `eggtwin_colio.tcl`: the Magic script that draws the bitcell and the critical column |
| `benches/` | ngspice decks, one a bench; `stimulus.py` writes `stim/` (generated, committed) |
| `scripts/` | measurement scripts: margin extractor `snm.py`, access time `access.py`, read-back count `words.py`, wordline and pulse checks `segments.py`, review runs `review_runs.py`, corner crossings `crossings.py` |
| `tests/` | pytest tests of the scripts and stimulus; `faults/` the planted faults |
| `signoff/` | `eggtwin.toml` (the macro, kind models), `column.toml` (the drawn column and bitcell, kind analog), `eggtwin.limits.toml` and `column.limits.toml` (locked), `pending` |
| `docs/` | `review.md` (design review: each finding's test or run), `design_review.rst` (the second review's cases), `failures.md` (design failures), `crossings.md` (the crossings' runs), `img/` (layout pictures and the script that makes them) |
