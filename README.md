# Eggtwin

Eggtwin is a 16 x 16 SRAM macro in SKY130 (sky130A, nfet_01v8 and pfet_01v8)
built from the 7T/14T coupling bitcell, the retention RAM of an always-on
microcontroller. With pin CL low it holds 64 words of 4 bits at 1.62 to 1.98 V
(normal mode); with CL high each pair of adjacent rows is linked into one
14-transistor cell and it holds 32 words of 4 bits at 1.14 to 1.26 V (coupling
mode), where a read sees two pull-downs against one access device. The
technique is that of *Processor Coupling Architecture for Aggressive Voltage
Scaling on Multicores*, section 2.1 (Coupling SRAM).

This is the first stage: the whole macro as first-cut transistors (leaf cells
in xschem, levels in hand-written SPICE), signed off at typical in both modes
and run at every corner. The drawn critical column, the real-number model, the
March C- controller and the datasheet are later stages; they stand in
`signoff/pending`.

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

All figures are schematic simulations (leaf cells netlisted from xschem,
estimated wire loads; no layout is drawn yet) from one run: `.ci/run` on a
clean clone of commit 16a2670, which ran `signoff run signoff/eggtwin.toml`
(report in `build/signoff/eggtwin/report.json`, table in
`build/signoff/eggtwin/spec/table.md`).

| row | limit | result | where | view |
|---|---|---|---|---|
| func_tt: words written and read back, 16 normal (1.8 V) + 16 coupling (1.2 V) | at least 32 | 32 | tt | schematic |
| rw_coupled: coupling mode, 1.14 V, 5 MHz, words of 16 | at least 16 | 16 at every corner | all five corners | schematic (the extracted column comes with the layout) |
| access_ns: coupling-mode read, CLK to last Q within 10% of its rail | at most 20 ns | 14.0 ns (data-line split at SAE 1140 mV) | ss_cold, 1.14 V | schematic (extracted: later) |
| rsnm_coupled: coupled-pair read SNM, mean - 3 sigma, 50 samples | at least 50 mV | 110.7 mV | sf_cold, 1.14 V (worst corner) | schematic, mismatch |
| margin_ratio: coupled over normal-mode read SNM | at least 1.2 | 1.254 (205.7 / 164.0 mV) | tt, 1.2 V | schematic |
| retention_0v7: pair held at 0.7 V reads back at 1.14 V, 20 samples | every sample | 20 of 20 at every corner; lowest hold margin at 0.7 V 119.4 mV | all five corners | schematic, mismatch |
| standby_ua: coupling mode, clock stopped | at most 1 uA | 0.241 uA (array 0.007, decoder 0.186, control 0.004, slices 0.043) | ff_hot, 1.26 V, 70 C | schematic |
| read_energy_pj: per read, eight reads at 5 MHz | at most 2 pJ | 0.986 pJ (array 0.013, decoder 0.306, control 0.448, slices 0.219) | tt, 1.2 V | schematic (extracted: later) |
| read_1v0 (stretch): coupling-mode read at 1.0 V | a correct read | correct, 44.3 ns access | ss_cold, 1.0 V | schematic |
| standby_300na (stretch) | at most 0.3 uA | 0.241 uA | ff_hot | schematic |
| rw_normal (project row): normal mode at vddn, words of 16 | at least 16 | 16 at every corner | all five corners at 1.62, 1.8 or 1.98 V | schematic |
| segments_isolated_* (project rows): highest unaddressed segment | at most 0.1 of the rail | 0.011 (coupling, fs_hot), 0.016 (normal, tt) | all corners | schematic |
| pulses_* (project rows): reads without one segment and one SAE pulse; writes with a wrong pulse or a moving Q | 0 | 0 | all corners, both modes | schematic |
| select_quiet_coupled (project row): highest segment when PREB or CSEL changes | at most 114 mV | 25.5 mV | ss_cold, 1.14 V | schematic |
| cell_area, model_access_agree, logic and flow rows | | not built yet | | signoff/pending |

Beside the rows: access at tt, 1.14 V is 7.9 ns (`signoff sim
signoff/eggtwin.toml access --corner tt`, schematic, an earlier run of the
same circuit). Simulation cost, from the same CI run: one macro cycle costs
about 6 s on one core at 50 ns a cycle (func_tt: 72 cycles in 419 s) and 7.5
to 9.5 s at 200 ns (rw_coupled: 35 cycles in 261 to 329 s); the whole CI,
tests, sign-off and its two planted faults, took 1086 s on 8 cores.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine
(`signoff help`). `signoff run signoff/eggtwin.toml` judges every row of the
locked limits (`signoff/eggtwin.limits.toml`, a copy of the lock) and the
project's own rows, at the locked corners, with mismatch where a row asks for
it. Its last line is the verdict, and only **SIGNOFF PASS** is signed off.
Today it ends SIGNOFF OPEN: every row that can be run is met, and the rows and
parts not built yet stand in `signoff/pending`, which CI prints.

## Commands

On a fresh machine, two commands do all set-up and work:

    make signoff     # installs the Python packages, netlists, runs the sign-off
    make test        # installs the Python packages, netlists, runs the tests

Other targets: `make netlist` (xschem leaf cells into `build/xschem/`),
`make stim` (rewrites the benches' generated stimulus in `benches/stim/`),
`make review` (the design-review runs made outside the sign-off). CI is
`.ci/run`: it runs `make test`, then `signoff run` on each configuration in
`signoff/`, prints `signoff/pending`, and fails on a failed test or SIGNOFF
FAIL.

## Files

| folder | what |
|---|---|
| `xschem/` | leaf cells, one schematic a block, with the reason for each size beside the device |
| `netlist/` | hand-written levels: `eggtwin_col`, `eggtwin_colio`, `eggtwin_core` (and `eggtwin_macro`, the same with a supply pin per block) |
| `benches/` | ngspice decks, one a bench; `stimulus.py` writes `stim/` (generated, committed) |
| `scripts/` | measurement scripts: margin extractor `snm.py`, access time `access.py`, read-back count `words.py`, wordline and pulse checks `segments.py`, review runs `review_runs.py` |
| `tests/` | pytest tests of the scripts and stimulus; `faults/` the planted faults |
| `signoff/` | `eggtwin.toml` (configuration), `eggtwin.limits.toml` (locked), `pending` |
| `docs/` | `review.md` (design review: each finding's test or run), `design_review.rst` (the second review's cases), `failures.md` (design failures) |
