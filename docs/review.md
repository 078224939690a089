# Design review: each finding's test or run

The findings DR1 to DR10 are those of *Design review of the plan*, section
"Serious findings"; the last list is its section "Lesser findings". Each row names the test or run
that shows the fix, where it lives, and its result, or the stage that will
show it. Unless a row says otherwise the figures come from `.ci/run` on a
clean clone of commit 16a2670, which ran `signoff run signoff/eggtwin.toml`
(schematic: leaf cells from xschem, estimated wire loads, no layout yet);
its table is `build/signoff/eggtwin/spec/table.md`. The cases of the second review of the
plan are in `docs/design_review.rst`, and their rows are R2.1 and R2.2 below.

| finding | test or run | where | result |
|---|---|---|---|
| DR1 both links of a pair on one node | (a) operating point of a coupled pair at CL = 1 in both states; (b) both lobes of every butterfly, the worse taken; (c) macro reads of 1111 and 0000 in coupling mode; (d) planted fault: odd row mirrored | (a) `make review` (scripts/review_runs.py pair-op); (b) benches/rsnm.sp with scripts/snm.py; (c) benches/access.sp, benches/func_tt.sp; (d) tests/faults/odd_row_mirrored.patch, `[[fault]]` on func_tt | (a) tt, 1.2 V, schematic: storing 1, QE = QBO = 1.2000 V and QBE = QO = 0.0000 V; storing 0, the reverse: the BL-side nodes agree and the BLB-side nodes agree. (b) lobes printed as snm_coupled_lobe1_mv and _lobe2_mv; tt, 1.2 V: 205.68 and 205.68 mV. (c) access, ss_cold: the timed read of 0000, after a read of 1111, is correct (read_ok = 1; the first read is not judged); func_tt 32 of 32 words, data and complement in both modes. (d) the fault is caught: func_tt fails with the odd row mirrored (faults 2 of 2 in the same run) |
| DR2 half-selected pairs in coupling writes | divided wordlines (four segments a row); rw_coupled writes each pair's two word groups back to back with opposite data and reads every word at the end; scripts/segments.py reports the highest unaddressed segment of every cycle | benches/rw_coupled.sp, benches/rw_normal.sp, benches/func_tt.sp; rows segments_isolated_coupled, segments_isolated_normal | rw_coupled 16 of 16 words at every corner (1.14 V); highest unaddressed segment 0.011 of the rail (fs_hot, coupling) and 0.016 (tt, normal), limit 0.1 |
| DR3 inputs and column select move while the wordline is high | edge-triggered input registers at CLK rise; bench inputs launched by kit flip-flops on CLK rise; segments.py: the highest segment when PREB or a CSEL crosses 50%; sequences: write-write (every bench), write then read of the same pair's other word and of another pair (rw_coupled's first reads), read-read | benches/bench_io.spice, benches/stimulus.py; row select_quiet_coupled | highest segment at a PREB or CSEL change 25.5 mV at ss_cold, 1.14 V (limit 114 mV, 0.1 of the rail); rw_coupled and rw_normal read every word correctly at every corner |
| DR4 self-timed wordline loop without memory | read-done latch (NAND set-reset, set by the chain in a read only, cleared while CLK is low) that cuts WLEN and holds SAE; segments.py counts segment and SAE pulses per read and write, and Q moves in a write | xschem/eggtwin_ctrl.sch; rows pulses_coupled, pulses_coupled_write, pulses_normal, pulses_normal_write; benches/energy.sp at 5 MHz | 0 bad reads and 0 bad writes at every corner, both modes; read energy 0.986 pJ at tt, 1.2 V (limit 2) |
| DR5 standby leakage of short PMOS | cell pull-up 0.42/1.5 um; every PMOS that is off in standby with the full rail across it high-threshold or long (R6); the standby bench prints each block's current beside the total | benches/standby.sp (eggtwin_macro's supply pins VDDA, VDDD, VDDC, VDDS) | run Y: ff_hot, 1.26 V, 70 C: total 0.0197 uA (limit 1, stretch 0.3); array 0.0086, decoder and timing chain 0.0035, control 0.0053, slices 0.0023 uA (extracted column). At first: total 0.241 uA, decoder 0.186 |
| DR6 the inverter chain does not track the cell | chain from the dummy segment's far end (one segment driver loaded as a real segment); the chain two inverters as fast as their loads allow (MN1 1.68 um, MP2 a long 6.72/0.25 um standard-threshold PMOS) and 4x and 8x SAE gates; the address decode settles before the window (R4); the access benches print the least data-line split at SAE (split_mv) at trtol=1, project rows split_at_sae_coupled and split_at_sae_normal | xschem/eggtwin_delay.sch, xschem/eggtwin_ctrl.sch, netlist/eggtwin_core.spice, benches/access.sp, benches/access_normal.sp | run Y: least split at SAE 271.0 mV coupled and 306.3 mV normal, both at fs_hot (limit 100); coupled 614.3 mV at ss_cold and 1045.4 mV at sf_cold (extracted column): the chain does not track the cell at 0 C (signoff/pending: sense_timing). The crossings: docs/crossings.md, from the tree of commit ba4fb9a |
| DR7 write through the column path at sf_cold | tri-state write driver (both data lines driven), 2 um stacks, 1 um transmission gates; rw_coupled writes at sf_cold; write-trip bench benches/write_trip.sp and project row write_trip | xschem/eggtwin_wdrv.sch, xschem/eggtwin_muxleg.sch; benches/rw_coupled.sp, benches/write_trip.sp | CI run Z: rw_coupled 16 of 16 words at every corner; write_trip at most 10.8 mV (fs_hot, 50 samples, limit 100) |
| DR8 the margin ratio arithmetic | rsnm at tt, 1.2 V with the link 1, 2 and 3 times the pull-down, both lobes, ratio printed | `make review` (scripts/review_runs.py link-sweep) | tt, 1.2 V, schematic, pull-down 0.84 um: k = 1: coupled 201.9 mV, normal 164.0 mV, ratio 1.231; k = 2 (chosen, 1.68 um): 205.7, 164.0, 1.254; k = 3: 206.7, 164.0, 1.260. The link moves the ratio little because the read disturb is small; the ratio was won by a weak pull-up and an access device wider than the pull-down (docs/failures.md) |
| DR9 the model's access time counted decode twice | the model's access time is the sum of five stages, each timed by the block bench that owns it (CLK to WLEN, WLEN to the dummy segment's far end, chain to SAE, amplifier, output); decode and the bitline split lie inside the chain's window and only decide pass or fail | model/eggtwin.sv, benches/model/blocks.sp, scripts/model_params.py; row model_access_agree | CI run Z: the model against the transistors (extracted column) 0.81 % at tt, 10.14 % at ss_cold, 0.33 % at ff_hot, 4.12 % at sf_cold, 4.79 % at fs_hot (limit 15 %) |
| DR10 the simulation cost | seconds of one macro cycle on one core; the whole CI's wall time | the sign-off run's logs; .ci/run prints its wall time | at the first stage: func_tt (72 cycles of 50 ns, tt) 419 s on one core, rw_coupled (35 cycles of 200 ns) 261 to 329 s, the whole CI on 8 cores (tests, sign-off, two planted faults) 1086 s. With the model, the column and four faults, CI on commit f810f0e took 2540 s and 246 core-minutes, over its budget; after the fixes in docs/failures.md ("CI over its time budget"), run Z: 1701 s on 8 cores and 168 core-minutes, of which the rows 1277 s and the faults 402 s (rw_coupled about 285 s a run, sa_offset 8 s a sample) |
| R2.1 WLEN did not wait for the row decoder | decode-ready replica in eggtwin_ctrl; rw_coupled and rw_normal order their writes so that a write reaching the previous pair or row changes a word that is read; segments.py | xschem/eggtwin_ctrl.sch; benches/stimulus.py; rows rw_coupled, rw_normal, segments_isolated_* | rw_coupled and rw_normal 16 of 16 at every corner; highest unaddressed segment as in DR2 |
| R2.2 normal mode only at typical | rw_normal on the whole macro at each corner's vddn (1.62 to 1.98 V); at tt the same sequence is func_tt's normal half | benches/rw_normal.sp, benches/func_tt.sp; rows rw_normal, segments_isolated_normal, pulses_normal, pulses_normal_write at four corners and their _tt rows on func_tt | run X: 17 of 17 reads at every corner (16 words and address 60 read twice); the crossings at 1.62 and 1.98 V (access_normal, rsnm_normal) met, docs/crossings.md (`make crossings` on the tree of commit 696e0f3) |

Lesser findings:
- Retention: the retention bench ramps to 0.7 V, holds 1 us, ramps back and
  reads both pairs through the sense amplifier: 20 of 20 samples read back at
  every corner. It printed the hold margin at 0.7 V (DC butterfly of a
  coupled pair) beside its pass count, the lowest 119.4 mV (sf_cold, 1.14 V,
  mismatch), until those DC sweeps, which solved the whole column at each
  point and took about 18 of each sample's 20 s, were taken out for CI's time
  budget; the pair's hold margin against the rail is the model's hold bench
  (benches/model/hold.sp, row model_hold_rail), nominal.
- Standby: every pair is written in agreement before the clock stops
  (benches/stimulus.py, standby).
- SA: the output latch is set by the SA outputs, never by a fixed delay
  (xschem/eggtwin_sense.sch).
- Normal mode at every corner: rw_normal (R2.2).
- The normal-mode rail at ff_hot (1.98 V) lies above the stock cell
  libraries' 1.95 V: the datasheet states it under "What is not verified".

## Review of the first stage: repairs R1 to R8

The repairs of *Design review of the plan*, section "Review of the first
stage". Each row names the run that shows it; `signoff sim` runs are single
benches at one corner, from the project root, with their own `--out`. The
macro benches simulate the drawn column eggtwin_colio and the drawn bitcell
from their extracted netlists (C only) wherever this table says extracted;
the other blocks are schematic.

| repair | what changed | run | result |
|---|---|---|---|
| R1 no bench wrote a 0 over a 1 | every cell of every macro bench and of retention starts at the complement of its first write (coupled pairs consistent); every read's word differs from the previous read's in every bit; tests/test_stimulus.py checks both from the committed stimulus. The slip: tests/faults/write_one_only.patch (write driver that cannot drive 0), a recorded run, not applied by CI (it would rerun the macro at every corner) | patch applied to a copy of the project, then `signoff sim signoff/eggtwin.toml rw_coupled --corner tt -j 1` and the same for rw_normal (schematic, bitcell pull-down 0.84 um at the time) | with the slip: rw_coupled 0 of 16 words (every word read 1111, at 1.14 and 1.2 V), rw_normal 0 of 16; the clean copy: 16 of 16 in both. The patch was later rewritten for the write driver's redrawn sheet (its gates joined by wires, not labels; the netlist with the slip is the same); it has not been run again since |
| R2 normal-mode read margin at the high rail | pull-down 0.84 -> 1.12 um (access 1.0, pull-up 0.42/1.5 um); project row rsnm_normal (benches/rsnm_normal.sp): normal-mode read SNM at vddn 1.62 and 1.98 V, every corner, 50 samples, mean - 3 sigma, at least 50 mV (since run Z's stage, both ends of the rail in one run on the same cells: rows rsnm_normal at 1.98 V and rsnm_normal_low at 1.62 V; run Z 106.8 and 130.8 mV at ff_hot) | `signoff sim signoff/eggtwin.toml rsnm rsnm_normal` at every corner, schematic cell, for pull-down 1.0, 1.12 and 1.26 um | chosen 1.12 um: rsnm_normal 100.6 mV (ff_hot, 1.98 V, the worst), margin_ratio 1.229, rsnm_coupled 135.9 mV (sf_cold); 1.0 um gave 71.6 mV, 1.239, 126.8 mV; 1.26 um 129.2 mV, 1.218, 144.6 mV; the 0.84 um cell 20.2 mV. The planted halved pull-down now fails rsnm_normal (it still passes rsnm_coupled at 62.6 mV), as a slip in both the sheet and the layout's size table |
| R3 access timed on one polarity, not through the drawn column | access reads address 56 (pair 7, the far end of the drawn column's bitlines; word group 0, column 0) after a read of the complement, once with every Q rising and once falling; t_access_ns is the worse, read_ok needs both; the split at SAE is taken by scripts/access.py from saved waves (a failed read prints read_ok = 0 and no longer voids the run); access_normal does the same in normal mode on row 15; the energy reads alternate between words of word group 0 | `signoff sim signoff/eggtwin.toml access --corner ss_cold -j 1` (extracted column) | 18.08 ns at 1.14 V (rising Q the worse, 16.13 ns falling); read at 1.0 V correct, 66.9 ns |
| R4 SAE fires on fully discharged data lines | sense amplifier offset bench benches/sa_offset.sp and project row sa_offset (mean + 3 sigma, 50 samples, at most 50 mV); amplifier re-sized (input pair 6/0.3 um, latch 4/0.3 um NMOS and 3.36/0.35 um low-threshold PMOS), its output path one stage to Q on each side (MQP driven by ON1, MQN by O2) with a gated keeper; predecoder sized so that a selected RWLB falls before the word select; the decode-ready replica a reset register that makes the slower clock-to-Q edge in every cycle, loaded as an address register; the sense-enable buffer and SAE gates faster; project rows split_at_sae_coupled and split_at_sae_normal (at least 100 mV, every corner); the access decks at trtol=1, since the default step control gave a split at SAE four times too large at ss_cold (docs/failures.md) | run Y; `signoff sim signoff/eggtwin.toml access` and `model_read` runs named in docs/failures.md | sa_offset at most 23.0 mV (ff_hot). Least split at SAE 271.0 mV (fs_hot); 614.3 mV at ss_cold and 1045.4 mV at sf_cold, 1.14 V; access at ss_cold 13.46 ns at 1.14 V and 53.4 ns at 1.0 V (read_1v0), both at trtol=1 (run Z's 14.77 ns was at the default step control). SAE is not yet placed at the amplifier's need at 0 C (signoff/pending: sense_timing). CLK to WLEN: the replica now holds every cycle to the slower edge, so it was not shortened |
| R5 coverage | project row rw_coupled_own_vdd (rw_coupled at the corner's own vdd, tt 1.2 V and ff_hot 1.26 V); rw_coupled writes pair 1 with A2 = 1 and reads it with A2 = 0, and pair 5 the reverse; successive reads expect different words | `signoff sim signoff/eggtwin.toml rw_coupled --corner ff_hot` (schematic column at the time) | 16 of 16 at 1.26 and 1.14 V at ff_hot, and at 1.2 and 1.14 V at tt |
| R6 short PMOS off in standby | every PMOS of the predecoder, word select and delay chain is pfet_01v8_hvt or long (the chain's output PMOS 6.72/0.25 um); the segment drivers' series pull-ups 2.0/0.18 um, two in series; in the slices the write driver's MIP and the amplifier's MIV2P, MQP and MKFP high-threshold, MKBP 1.0 um long; left standard: PMOS that are off with no voltage across them (the write driver's MU0, MU1, MV0, MV1 and the mux leg's MP1, MP2: both ends at the precharged rail), where a high-threshold device would weaken the write; the standby bench prints each block's current | run Y (standby at ff_hot, 1.26 V, 70 C, extracted column) | 0.0197 uA (array 0.0086, decoder 0.0035, control 0.0053, slices 0.0023; run Z: 0.099 uA, slices 0.083). The kit's other model set (libs.tech/ngspice) was not run again on this design |
| R7 a figure refused as not printed in mV | rw_coupled's bench lists seg_select_worst_mv in as_printed | the sign-off's rw_coupled runs | select_quiet_coupled is judged at every corner |
| R8 two folders for documents | doc/design_review.rst moved to docs/ | | one folder, docs/ |

Also built in this stage: the write-trip bench of DR7 (benches/write_trip.sp,
project row write_trip: the bitline driven low by the write driver and mux
leg against a coupled pair's two pull-ups, the pair held, at most 100 mV,
50 samples at every corner): 1.2 to 11.1 mV, worst at fs_hot (schematic;
`signoff sim signoff/eggtwin.toml write_trip`); a mux-leg NMOS with its gate
off gives 643.9 mV there, and fails. The drawn column and bitcell
(layout/eggtwin_colio.tcl, signoff/column.toml): DRC zero, LVS match,
column_rw 4 of 4 words and bitcell_rsnm at least 171.7 mV (sf_cold) at every
corner, extracted; the planted layout fault (row 15 not turned) fails LVS.

## The model, the controller and the planted faults

Run Y is CI (`.ci/run`) on a clean clone of commit c091c78, read from its
run folders (SIGNOFF PASS on both configurations, 1694 s on 8 cores, 205.5
core-minutes). The rows above that name run Y take their figures from it;
the model rows below still name run Z, and run Y's model figures are in the
README's results table (model_access_agree 0.39 to 8.47 %).

Run Z is CI (`.ci/run`) on a clean clone of commit ba4fb9a, read from its
run folders (SIGNOFF PASS on both configurations, 1701 s on 8 cores, 168
core-minutes). An earlier CI on commit 4dc16b5 failed only because the
planted halved pull-down's patch no longer applied to the redrawn bitcell
sheet, and one on commit 4ec89df because the model's block benches stopped
at sf_cold (docs/failures.md).

| item | test or run | result |
|---|---|---|
| model agreement (DR9) | bench `model` at every corner: block benches, parameters, the model in Icarus, the macro's access read on transistors | 0.33 to 10.14 % (limit 15 %), run Z |
| the model's own rows | bench `model_read` (the same without the transistors): split at SAE at least 100 mV, lowest read and write rail at 5 MHz at most 1.14 V, hold rail at most 0.7 V, standby at most 1 uA | 349.2 mV (fs_hot); 0.930 and 0.918 V (ss_cold); 0.483 V (sf_cold); 0.126 uA (ff_hot); run Z |
| parameter extraction and agreement | tests/test_model_params.py on known waves: known answers, a factor of 2, swapped edges, missing and garbled inputs, a closed read window | in `make test` |
| March C- controller | bench `logic` (self-checking bench around the model: clean array and five planted array faults, each with its first failing address) and the Icarus reset test; bench `flow` (stock OpenROAD flow, sky130hd, slow and fast with a 5 % derate) | 0 bench failures, 0 unknown outputs after reset; 50 ns closed, setup slack 4.21 ns, hold slack 0.19 ns, 0 violations; run Z |
| planted faults | odd_row_mirrored (fails split_at_sae_coupled), halved_pulldown (rsnm_normal), select_nmos_minimum (the model's split at SAE: the word-group select gates at minimum width), march_count_short (logic_bench), odd_row_unturned_layout (column LVS) | see the README's results |


## Review of the second and third stages: repairs R9 to R16

The repairs of *Design review of the plan*, section "Review of the second
and third stages". Run V is CI (`.ci/run`) on a clean clone of commit
6a9bd7a (column SIGNOFF PASS; eggtwin SIGNOFF FAIL on rw_normal at sf_cold, 14 of 16 words on ngspice's default step control, since run at trtol=1, and read_energy_all open; 1849 s on 8 cores, 199.8 core-minutes); its figures are read from its run folders. Run X is CI on a clean clone
of commit 3d5e462 (column SIGNOFF PASS, eggtwin SIGNOFF OPEN with
read_energy_all open; the figures of the unchanged benches equal run V's),
whose per-corner table is docs/results.md; run W, CI on commit 6cd56b1,
differs from run X only in where one planted fault is aimed. `signoff sim` runs are single benches
at one corner, from the project root. Run AB is CI on a clean clone of
commit 3aee1b6, the first with the kit's standard cells simulated from
their extracted layouts. R17 (a dynamic write margin) belongs to the stage
that draws the periphery.

| repair | what changed | run | result |
|---|---|---|---|
| R9 the sense amplifier not timed by the cell | a replica bitline (netlist/eggtwin_replica.spice: sixteen of the array's cells on a line, eight of them wired to hold 0, linked by CL as the array's pairs) raised by a replica row of two segment drivers selected in reads (RDQB) and timed by the dummy word select; the chain (xschem/eggtwin_delay.sch) a detector at about VDD - \|Vtp\| and a buffer; the SAE set NAND of the control drawn from devices (32/0.18 um standard-threshold PMOS); the wordline cut at the chain's output (CHN into each word select); split rows capped at 250 mV; planted fault replica_undischarged (the replica's cells wired to the other value) on access_ns. Three attempts: docs/failures.md, "Sense timing: a chain that did not follow the cell" | run V: access and access_normal at every corner, the fault's run | least split at SAE, both polarities and all four slices: coupling 147.0 (ss_cold) to 163.8 mV, normal 184.2 (fs_hot) to 207.3 mV (were 271.0 to 1045.4 mV); 150.7 / 149.0 mV at ss_cold, 1.0 V; the read-path deck gave 128 to 169 mV at the four crossings at 1.14 V; replica_undischarged caught (access_ns has no value) |
| access (CLK to WLEN) | not shortened: a 16x clock buffer, a drawn WLEN inverter and 3 um segment pull-ups gave 0.8 to 1.1 ns at ss_cold on the read-path deck but cost read energy, which had no margin left (docs/failures.md, "Read energy at the hot fast corner"); the decode-ready replica keeps a 1.5 ns margin over the predecoder's select edge at ss_cold | run AB, access at ss_cold | 16.45 ns at ss_cold, 1.14 V with the kit's cells extracted (aim 10 ns not reached): CLK to WLEN about 11.5 ns (a copy of the access deck with the control's nodes saved) |
| R10 read energy | the cut at the chain's output (the bitlines stop at about 0.4 V below the rail instead of 0 V at tt); project row read_energy_all (at most 2 pJ at ss_cold, ff_hot, sf_cold, fs_hot at their rails; tt is read_energy_pj); the energy deck at trtol=1 | run V, energy at every corner | read_energy_pj 1.975 pJ at tt (limit 2); read_energy_all 1.770 (ss_cold), 1.719 (sf_cold), 2.229 (fs_hot), 2.476 pJ (ff_hot): unmet at the hot corners, listed in signoff/pending; the aim of 1.2 pJ at tt is not reached |
| R11 the model's agreement at the access bench's step control | the transistor deck of the model bench (benches/model/macro.sp) at trtol=1, one idle cycle, ending at the last read's CLK fall | `signoff sim signoff/eggtwin.toml model --corner ss_cold` before and after (commits 3dd42f5, 766549a); run V | access_err_pct at ss_cold 8.47 % to 0.91 % on the design before the replica (transistors 14.71 to 13.343 ns, model 13.464 ns); run V: 3.15 to 6.43 % at the five corners (ss_cold 3.15 %: model 12.862 ns, transistors 12.469 ns); the model's split at SAE followed the transistors' only after its read path carried word group 0's four columns and its t_open came from the read path's split (docs/failures.md, "The model's split at SAE from a faster wordline than the macro's"): project row model_split_agree (at most 15 %), run X 0.19 to 1.31 % (the model of run V read 13.6 to 262 % over: 339.6 against 146.5 mV at ss_cold); access_err_pct 2.89 to 4.54 % |
| R12 CI cost | samples sized to their figures (sa_offset, rsnm_normal, write_trip 20 a corner; sa_offset's bisection stops at a 1 mV bracket), idle cycles cut, timing decks end at the last read's CLK fall, device bypass in the read-back and access decks, rw_coupled_own_vdd at ff_hot alone; planted faults still caught (odd_row_mirrored on the new access deck, halved_pulldown at 20 samples, write_one_only on rw_normal with `--schematic`: 0 of 16) | run V (`time bash .ci/run`, /proc/stat) | 1849 s on 8 cores and 199.8 core-minutes: over both budgets (25 minutes, 120 core-minutes); signoff/pending ci_time, attempts in docs/failures.md; third attempt: rw_normal carries access_normal's timed reads (no CI row runs access_normal), func_tt's normal half is rw_normal's sequence so rw_normal runs at four corners, the planted fault select_nmos_minimum aimed at access_ns (one run) instead of the model (five); run W (commit 6cd56b1) 2380 s and 223.8 core-minutes, the saving eaten by the model's read path at trtol=1 (model and model_read 26.7 and 13.3 core-minutes, were 19.2 and 8.1) and func_tt's normal half at trtol=1 (824 s, was 533); run X: see README |
| R13 standby settled | the clock stopped for 256 us, each block averaged over the tail's second half and compared with its second quarter (d_*_na, slope_*_na_us, settle_pct), damped trapezoidal integration (xmu=0.4); project row standby_settled (at most 2 %, ff_hot); `make standby-ngspice` runs the deck on the kit's other model set | `signoff sim signoff/eggtwin.toml standby --corner C` at every corner (tree b33ef03, before the replica) and `make standby-ngspice` (tree ab1a2be); run V at ff_hot | settled 2.38 to 13.89 nA at the five corners, every block's change at most 0.30 % of the total; the control's 9.8 nA at 0 C was the average of a numerical ringing; the slow node is N1 of the segment drivers' series pull-ups; the other model set 35.78 nA at ff, 70 C, 1.26 V (31.6 nA in the review, on the old bench); run V: 0.0150 uA at ff_hot (array 0.0093, decoder 0.0033, control 0.0016, slices 0.0008), largest block's change 0.11 % |
| R14 datasheet | docs/datasheet.md carries pins, conditions, main figures with their run and view, curves, timing and what is not verified; the per-corner table is docs/results.md, written whole by scripts/datasheet.py (its header gives the command and runs) | `make test` (tests/test_datasheet.py); results.md regenerated from run V | datasheet 22 KB (was 161 KB) |
| R15 wire loads of the schematic columns | CWBL/CWBLB 16.7/17.2 fF to 2.34/2.34 fF, the drawn column's extracted BL/BLB (15.86/15.87 fF) less sixteen cells' own (8 x (0.874 + 0.817) = 13.53 fF); slices 1 to 3 carry the drawn slice's data-line wiring (5 + 15.16 fF) | `signoff run signoff/column.toml -j 2` (commit 412f79a) and `signoff sim signoff/eggtwin.toml access --corner tt` (commit 4118a07) | the least split came from the drawn slice again (schematic slices 690 against the drawn 421 mV before the data-line load was added) |
| R16 balance of the drawn column | layout/eggtwin_colio.tcl: array on the amplifier's axis, rows A and B mirrored, mirror-image nets on shared tracks, equal drops, PREB dropped on both sides, DL's stubs matched, a VDDA and a VSS strap alike on each side | `signoff run signoff/column.toml -j 2` (SIGNOFF PASS) and the access bench at tt, commit 4118a07 | DL/DLB 15.156/15.161 fF (were 13.97/16.02), to VSS 3.242/3.272 (were 1.81/2.97); BL/BLB 15.864/15.865 fF (were 16.67/17.49); drawn slice 424.7/420.6 mV reading 1111/0000 at tt, 1.14 V (were 372.1/424.2) with the chain of that time; run V: least split over the four slices 147.0 / 147.1 mV for the two polarities at ss_cold (the drawn slice and the schematic ones alike) |
| read energy with the kit's cells extracted | kit cells from their extracted layouts in every macro and model bench; data registers on a gated write clock; CE, WE, address in eggtwin_reg | run AB | 2.273 to 1.923 pJ at tt, 1.2 V |
