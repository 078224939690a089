# Eggtwin datasheet

Eggtwin is a 256-bit single-port SRAM macro in SKY130 (sky130A, nfet_01v8 and
pfet_01v8), the retention RAM of an always-on microcontroller. Its bitcell is
the 7T/14T coupling cell of *Processor Coupling Architecture for Aggressive
Voltage Scaling on Multicores* (section 2.1, Coupling SRAM): a 6T cell and one
NMOS link. With pin CL high the links of each pair of adjacent rows tie the
pair's storage nodes together, so that a read sees two pull-downs against one
access device; the macro then holds half as many words at a lower rail.

Every figure below names its view (schematic, extracted layout, or model) and
the run that made it.

## Modes

| mode | CL | rail | words x bits | read raises | write raises | clock in the benches |
|---|---|---|---|---|---|---|
| normal | low | 1.62 to 1.98 V | 64 x 4 | WL[r] | WL[r] | 20 MHz |
| coupling | high | 1.14 to 1.26 V | 32 x 4 | WL[2p] | WL[2p] and WL[2p+1] | 5 MHz |

Address: row r = A[5:2] (pair p = A[5:3]), word group c = A[1:0]; in coupling
mode A[2] is ignored. Bit b of word group c lies in column 4c + b. Every row's
wordline is split into four segments, one per word group, so that only the
addressed word's cells see a wordline.

## Pins

Macro (`eggtwin_core`, transistor level):

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | one rail for array, periphery and control: 1.14 to 1.98 V by mode |
| CLK | in | high phase: access; low phase: precharge |
| CE | in | chip enable; low: no access, bitlines stay precharged |
| WE | in | write enable |
| CL | in | static mode pin (see "Mode change") |
| A[5:0] | in | address (see "Modes") |
| D[3:0] | in | write data |
| Q[3:0] | out | read data, valid t_access after CLK rise, held until the next read resolves |

CE, WE, A and D are captured by edge-triggered registers at CLK rise; nothing
behind them sees the pins during an access. A write leaves Q unchanged.

March C- controller (`eggtwin_bist`, synthesised, on the macro's rail, in
front of the macro):

| pin | direction | function |
|---|---|---|
| RSTB | in | reset, active low |
| TM | in | low: CE, WE, A, D pass to the macro; high: March C- on the mode that CL selects |
| DONE | out | high two CLK falls after the last read of the test |
| FAIL | out | high from the first read that differs from its expected word |
| PASS | out | DONE and not FAIL |
| FADDR[5:0] | out | the macro address of the first failing read (A[2] = 0 in coupling mode); 0 while none failed |

## Timing

One access a clock cycle. CLK rise: the registers capture CE, WE, A, D; the
bitline precharge releases; the addressed wordline segment rises. A read fires
the sense amplifiers from a delay chain started by a dummy segment; the result
is latched onto Q and the wordline is cut. CLK fall: the wordline falls, then
the bitlines, data lines and sense amplifiers precharge.

| figure | condition | value | view, run |
|---|---|---|---|
| read access, CLK at 50 % to the last Q within 10 % of its rail, worst of both polarities, pair 7 of the drawn column | ss, 0 C, 1.14 V, coupling mode | 14.71 ns (Q rising; Q falling 13.82 ns); limit 20 ns | extracted column and bitcell, other blocks schematic; run A: `python3 scripts/plots.py run access_ss_cold` (`signoff sim signoff/eggtwin.toml access --corner ss_cold --samples 0 --at vdd=1.0,1.07,1.14,1.2,1.26 -j 2`) on the tree of commit 4d982f3 |
| the same, against the rail | ss, 0 C | 108.99 ns at 1.0 V (Q falling 50.05 ns), 26.24 ns at 1.07 V, 14.71 ns at 1.14 V, 10.79 ns at 1.2 V, 8.15 ns at 1.26 V; every read correct | run A; `docs/img/access_vs_vdd.png` |
| read access at each corner's rail, Q rising then falling, the worse | every corner, coupling mode | see "Real-number model" below (the model bench's transistor side) | extracted column |
| setup and hold of CE, WE, A, D to CLK rise | every corner | not characterised; the controller launches them at CLK fall (half a cycle of setup and of hold) | |

Below the coupling-mode rail the timing loses its margin: in run A at 1.07 V
the split of the data lines at SAE on the rising read was only 85.3 mV (at
1.0 V 922 mV, at 1.14 V 613.5 mV), though the read was correct; the project
row split_at_sae_coupled (at least 100 mV) is held at the corners' rails
only. A read at 1.0 V works (the stretch row read_1v0) but takes 109 ns.

![Access time against the rail, ss, 0 C](img/access_vs_vdd.png)

## Operating conditions

| condition | range |
|---|---|
| coupling-mode rail | 1.14 to 1.26 V (vdd of the corners) |
| normal-mode rail | 1.62 to 1.98 V (vddn of the corners) |
| temperature | 0 to 70 C |
| process corners simulated | tt, ss, ff, sf, fs (the sign-off's corners: tt 1.2 V 27 C; ss 1.14 V 0 C; ff 1.26 V 70 C; sf 1.14 V 0 C; fs 1.14 V 70 C; each with its normal-mode rail) |
| clock | 5 MHz in coupling mode, 20 MHz in normal mode (the benches' clocks); the controller is timed at 20 MHz |
| data retention | a coupled pair held at 0.7 V keeps its data and reads back at 1.14 V (the sign-off's retention row; see the results below) |

## Read margin

The coupled pair's butterfly (linked nodes taken as one) against the same
cells in normal mode, and the normal-mode cell over its rail:

![Read butterfly, coupled pair and normal mode, tt, 1.2 V](img/butterfly_coupled.png)

![Read butterfly, normal mode, 1.62 and 1.98 V, tt](img/butterfly_normal.png)

At tt, 27 C, 1.2 V the coupled pair's read margin is 221.3 mV against 180.0 mV
for the same cells in normal mode, a ratio of 1.229 (limit 1.2); in normal
mode at tt the cell's margin is 221.8 mV at 1.62 V and 213.7 mV at 1.98 V.
View: the bitcell extracted from its drawn layout (C only), nominal (no
mismatch). Runs: `python3 scripts/plots.py run rsnm_tt rsnm_normal_tt`, on
the working tree at commit bd6b5f9, whose layout script had uncommitted
changes. The figures with mismatch (mean - 3 sigma at every
corner) are the sign-off's rows rsnm_coupled and rsnm_normal below.

## Standby current

Coupling mode, clock stopped low, CE low, wordlines low, bitlines precharged,
controller excluded, every pair written:

![Standby current against temperature, ff, 1.26 V](img/standby_vs_temp.png)

| temperature | macro | array | decoder and timing chain | control | slices |
|---|---|---|---|---|---|
| 0 C | 9.4 nA | 2.0 nA | 1.1 nA | 3.9 nA | 2.4 nA |
| 27 C | 15.8 nA | 2.6 nA | 1.5 nA | 1.3 nA | 10.4 nA |
| 70 C | 98.9 nA | 8.8 nA | 3.2 nA | 4.1 nA | 82.9 nA |

Limit 1 uA at ff, 1.26 V, 70 C; stretch 300 nA. View: schematic. Run B:
`python3 scripts/plots.py run standby_ff` (`signoff sim signoff/eggtwin.toml
standby --corner ff_hot --samples 0 --schematic --at temp=0,27,70 -j 1`) on
the tree of commit 4d982f3. The bench writes one word of every pair before the
clock stops, the word group changing from pair to pair so that every group
is written; the cells that no write reaches start with both rows alike. The slices, which carry the sense amplifiers and
write drivers with standard-threshold PMOS, dominate at 70 C (the rule that
every PMOS off in standby be long or high-threshold is not built there:
signoff/pending, standby_rule). The control block drew more at 0 C
(3.9 nA) than at 27 C (1.3 nA) in this run; the cause is not analysed. On the kit's other model set
(libs.tech/ngspice, ff, the same deck run by hand) the macro drew 0.174 uA at
70 C, slices 0.146 uA.

## Mode change and stored data

CL is static: change it only with CLK stopped low and CE low. A mode change is
not a data-preserving operation unless every pair's two rows hold the same
word (as a coupling-mode write leaves them):

- CL rising over a pair whose two rows hold the same word keeps the word.
- CL rising over a pair whose rows disagree ties a '1' node to a '0' node
  through each link: each bit of the pair settles to either value, or rests
  near the trip point until the next access. The word is not defined: rewrite
  such words after the change.
- CL falling leaves both rows of each pair holding the pair's word: in normal
  mode rows 2p and 2p+1 then read the same word.
- The rail must move between the modes' ranges with the clock stopped: the
  normal-mode rail (1.62 V and above) with CL low, the coupling-mode rail
  (1.26 V and below) with CL high.

Run: `make mode-change` (`python3 scripts/mode_change.py`: benches/mode_change.sp
at tt, 27 C, coupling rail 1.2 V, normal rail 1.8 V, every block from its
schematic, nominal; the rail ramps between the modes in 20 ns with the clock
stopped), on the tree of commit e1621fb. Pairs 0 to 3 of word group 0 (bit 0
in the drawn column's slice); pairs 0 and 1 written alike (both rows the same
word), pairs 2 and 3 unlike (0101 / 1010 and 1010 / 0101):

| step | pairs written alike | pairs written unlike |
|---|---|---|
| normal mode, 1.8 V, before | 8 of 8 reads of both groups' rows correct (worst bit 179.7 mV inside its band) | (counted with the alike pairs) |
| CL rises, rail 1.8 to 1.2 V; read in coupling mode | 2 of 2 words kept | 0 of 2 reads gave the even row's word, 0 of 2 the odd row's |
| CL falls, rail 1.2 to 1.8 V; both rows read | 4 of 4 rows hold the pair's word (6 of 6 reads of the group with the coupled ones; worst bit 119.9 mV inside its band) | 0 of 4 reads gave the even row's word, 0 of 4 the odd row's |

An unlike pair's word is not defined after CL rises: rewrite such words
after the change. An earlier run of the same bench (on the tree of commit
85c9b99, with the sense-amplifier sheet then in progress) saw the linked
BL-side nodes of the unlike pairs in the drawn column at 0.41 and 0.43 V,
near the cells' trip point, until the first access: such a pair can rest
near its trip point while the clock is stopped, drawing crowbar current
(not measured). This was one run at one corner without mismatch; other
corners were not run.

## The built-in self-test and supply stepping

With TM high, `eggtwin_bist` runs March C-
({up w0} {up r0 w1} {up r1 w0} {down r0 w1} {down r1 w0} {up r0}, ten
operations a word) over the mode that CL selects: 64 words with CL low, 32
words with CL high (A[2] held 0). Every register of the controller is clocked
on CLK fall, so the macro sees half a cycle of setup and of hold. A test
starts at the third CLK fall after RSTB rises and launches its first operation
at the fourth. FAIL and FADDR record the first failing read; DONE rises two
falls after the last read; the results stay on the pins until a new test
starts or reset. TM low during a test stops it.

A tester screens the read margin by stepping the supply:

1. Hold CLK low, set CL for the mode under test, and set VDD to the first
   step (for coupling mode, from 1.26 V down through 1.14 V and below).
2. Pulse RSTB low, set TM high, run CLK (5 MHz in coupling mode, 20 MHz in
   normal mode) until DONE is high; record PASS, FAIL and FADDR.
3. Set TM low, stop CLK low, step VDD down, and repeat from 2. The lowest
   rail at which PASS is still high is the part's margin; FADDR names the
   first word to fail below it.

A step across the modes' ranges is a mode change (see above): rewrite the
array, which the test's first element (up w0) does.

## Real-number model

`model/eggtwin.sv` (module `eggtwin_model`, for Icarus) has the macro's pins
and its supply as a real input, and works in both modes (64 x 4 with CL low,
32 x 4 with CL high). Its read is the sum of the stages that the block
benches time at the corner (design review DR9):

    t_access = t_clk_wlen + t_segment + t_chain + t_sa + t_out
    split    = V (1 - exp(-r t_open / V)),   r = I_cell / C_dl
    read ok  <=> split >= sa_need and SAE before CLK falls
    write ok <=> t_clk_wlen + t_segment + t_write before CLK falls

and over the rail each figure follows a power law through the block benches'
three rails (vdd, 0.85 vdd, 0.7 vdd). Data are lost below the rail at which
the coupled pair's hold margin falls to zero; the standby current is the
blocks' leakage counted as the macro holds them. The parameters come from
benches/model/ (blocks.sp, hold.sp, standby.sp), simulated at each corner
through the sign-off's own netlists, and scripts/model_params.py; the
transistor side is the macro's access read (benches/model/macro.sp, drawn
column extracted, C only). Run C: CI (`.ci/run`) on a clean clone of commit
f810f0e, the bench `model`:

| corner | model access (ns) | transistors (ns) | difference | model split at SAE (mV) | model's lowest read / write rail at 5 MHz (V) | hold rail (V) | model standby (uA) |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 6.315 | 6.089 | 3.71 % | 546.4 | 0.796 / 0.782 | 0.369 | 0.0034 |
| ss, 1.14 V, 0 C | 13.350 | 14.704 | 9.21 % | 597.5 | 0.928 / 0.915 | 0.475 | 0.0022 |
| ff, 1.26 V, 70 C | 3.496 | 3.774 | 7.37 % | 437.5 | 0.527 / 0.482 | 0.325 | 0.128 |
| sf, 1.14 V, 0 C | 13.449 | 14.005 | 3.97 % | 892.8 | 0.925 / 0.910 | 0.483 | 0.0023 |
| fs, 1.14 V, 70 C | 6.666 | 6.717 | 0.76 % | 333.1 | 0.718 / 0.749 | 0.221 | 0.069 |

The limit on the difference is 15 % at every corner (row
model_access_agree). The model's standby at ff (0.128 uA) lies above the
macro's own bench (0.099 uA, row standby_ua, schematic): the block bench
counts each block's leakage in isolation. Below its block benches' lowest
rail the model carries the nearest pair's law, and in normal mode it uses
the coupling-mode figures carried up the rail: its normal-mode timing is not
compared with the transistors.

## Area

| item | area | view, run |
|---|---|---|
| bitcell (7T) | 22.02 um2 (4.70 x 4.685 um) | drawn layout (layout/eggtwin_colio.tcl); `signoff run signoff/column.toml --only lvs` |
| critical column (16 cells, precharge, mux leg, write driver, sense amplifier) | 2182 um2 in CI of commit ead35a4; 2193.4 um2 in a run of `signoff run signoff/column.toml --only lvs` on a layout being redrawn in the working tree | drawn layout |
| macro | not known: only the critical column and the bitcell are drawn; the 256 cells alone take 256 x 22.02 = 5637 um2 | |

## Results of the sign-off

The rows of the sign-off, every corner and point, generated from the
sign-off's values by `scripts/datasheet.py` from the run folders of CI
(`.ci/run` on a clean clone, copied into build/signoff/):

    python3 scripts/datasheet.py \
      --source build/signoff/eggtwin signoff/eggtwin.toml "CI (.ci/run) on a clean clone of commit f810f0e" \
      --source build/signoff/column signoff/column.toml "CI (.ci/run) on a clean clone of commit f810f0e"

A row's status is the one that the sign-off gave it; sa_offset is unmet
(signoff/pending). signoff calls every row of the macro's configuration
(kind models) "met on the schematic", whatever it simulated; the view column
says which netlists each row's run used.

<!-- results: begin -->
Generated by scripts/datasheet.py from the sign-off's values; do not edit this block by hand.
Runs:
- run 1: CI (.ci/run) on a clean clone of commit f810f0e (`build/signoff/eggtwin/spec/values.csv`, configuration `signoff/eggtwin.toml`)
- run 2: CI (.ci/run) on a clean clone of commit f810f0e (`build/signoff/column/spec/values.csv`, configuration `signoff/column.toml`)

| row | what | limit | corner and point | value | unit | view | row's status | run |
|---|---|---|---|---|---|---|---|---|
| func_tt | Words written and read back at typical: 16 in normal mode at 1.8 V, 16 in coupling mode at 1.2 V | at least 32 | tt | 32 | words | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| rw_coupled | Coupling mode, 1.14 V, 5 MHz: words of 16 written and read back correctly | at least 16 | tt vdd=1.14 | 16 | words | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| rw_coupled | Coupling mode, 1.14 V, 5 MHz: words of 16 written and read back correctly | at least 16 | ss_cold vdd=1.14 | 16 | words | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| rw_coupled | Coupling mode, 1.14 V, 5 MHz: words of 16 written and read back correctly | at least 16 | ff_hot vdd=1.14 | 16 | words | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| rw_coupled | Coupling mode, 1.14 V, 5 MHz: words of 16 written and read back correctly | at least 16 | sf_cold vdd=1.14 | 16 | words | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| rw_coupled | Coupling mode, 1.14 V, 5 MHz: words of 16 written and read back correctly | at least 16 | fs_hot vdd=1.14 | 16 | words | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| access_ns | Coupling-mode read access, clock edge to valid output, slow, 1.14 V, 0 C | at most 20 | ss_cold vdd=1.14 | 14.709 | ns | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| rsnm_coupled | Read SNM of a coupled pair at 1.14 V, mean - 3 sigma, worst corner, with mismatch | at least 50 | tt vdd=1.14, 3sigma of 50 samples | 176.02 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_coupled | Read SNM of a coupled pair at 1.14 V, mean - 3 sigma, worst corner, with mismatch | at least 50 | tt vdd=1.14, 3sigma of 50 samples | 220.87 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_coupled | Read SNM of a coupled pair at 1.14 V, mean - 3 sigma, worst corner, with mismatch | at least 50 | ss_cold vdd=1.14, 3sigma of 50 samples | 193.22 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_coupled | Read SNM of a coupled pair at 1.14 V, mean - 3 sigma, worst corner, with mismatch | at least 50 | ss_cold vdd=1.14, 3sigma of 50 samples | 239.01 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_coupled | Read SNM of a coupled pair at 1.14 V, mean - 3 sigma, worst corner, with mismatch | at least 50 | ff_hot vdd=1.14, 3sigma of 50 samples | 154.01 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_coupled | Read SNM of a coupled pair at 1.14 V, mean - 3 sigma, worst corner, with mismatch | at least 50 | ff_hot vdd=1.14, 3sigma of 50 samples | 198.96 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_coupled | Read SNM of a coupled pair at 1.14 V, mean - 3 sigma, worst corner, with mismatch | at least 50 | sf_cold vdd=1.14, 3sigma of 50 samples | 141.35 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_coupled | Read SNM of a coupled pair at 1.14 V, mean - 3 sigma, worst corner, with mismatch | at least 50 | sf_cold vdd=1.14, 3sigma of 50 samples | 185.69 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_coupled | Read SNM of a coupled pair at 1.14 V, mean - 3 sigma, worst corner, with mismatch | at least 50 | fs_hot vdd=1.14, 3sigma of 50 samples | 203.32 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_coupled | Read SNM of a coupled pair at 1.14 V, mean - 3 sigma, worst corner, with mismatch | at least 50 | fs_hot vdd=1.14, 3sigma of 50 samples | 249.74 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| margin_ratio | Coupling-mode read SNM over the same cell's normal-mode read SNM, 1.2 V, typical | at least 1.2 | tt vdd=1.2 | 1.2292 | x | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | tt vdd=1.14 sample 1 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | tt vdd=1.14 sample 2 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | tt vdd=1.14 sample 3 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | tt vdd=1.14 sample 4 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | tt vdd=1.14 sample 5 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | tt vdd=1.14 sample 6 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | tt vdd=1.14 sample 7 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | tt vdd=1.14 sample 8 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | tt vdd=1.14 sample 9 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | tt vdd=1.14 sample 10 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | tt vdd=1.14 sample 11 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | tt vdd=1.14 sample 12 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | tt vdd=1.14 sample 13 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | tt vdd=1.14 sample 14 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | tt vdd=1.14 sample 15 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | tt vdd=1.14 sample 16 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | tt vdd=1.14 sample 17 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | tt vdd=1.14 sample 18 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | tt vdd=1.14 sample 19 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | tt vdd=1.14 sample 20 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ss_cold vdd=1.14 sample 1 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ss_cold vdd=1.14 sample 2 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ss_cold vdd=1.14 sample 3 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ss_cold vdd=1.14 sample 4 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ss_cold vdd=1.14 sample 5 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ss_cold vdd=1.14 sample 6 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ss_cold vdd=1.14 sample 7 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ss_cold vdd=1.14 sample 8 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ss_cold vdd=1.14 sample 9 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ss_cold vdd=1.14 sample 10 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ss_cold vdd=1.14 sample 11 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ss_cold vdd=1.14 sample 12 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ss_cold vdd=1.14 sample 13 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ss_cold vdd=1.14 sample 14 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ss_cold vdd=1.14 sample 15 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ss_cold vdd=1.14 sample 16 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ss_cold vdd=1.14 sample 17 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ss_cold vdd=1.14 sample 18 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ss_cold vdd=1.14 sample 19 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ss_cold vdd=1.14 sample 20 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ff_hot vdd=1.14 sample 1 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ff_hot vdd=1.14 sample 2 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ff_hot vdd=1.14 sample 3 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ff_hot vdd=1.14 sample 4 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ff_hot vdd=1.14 sample 5 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ff_hot vdd=1.14 sample 6 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ff_hot vdd=1.14 sample 7 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ff_hot vdd=1.14 sample 8 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ff_hot vdd=1.14 sample 9 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ff_hot vdd=1.14 sample 10 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ff_hot vdd=1.14 sample 11 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ff_hot vdd=1.14 sample 12 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ff_hot vdd=1.14 sample 13 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ff_hot vdd=1.14 sample 14 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ff_hot vdd=1.14 sample 15 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ff_hot vdd=1.14 sample 16 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ff_hot vdd=1.14 sample 17 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ff_hot vdd=1.14 sample 18 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ff_hot vdd=1.14 sample 19 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | ff_hot vdd=1.14 sample 20 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | sf_cold vdd=1.14 sample 1 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | sf_cold vdd=1.14 sample 2 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | sf_cold vdd=1.14 sample 3 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | sf_cold vdd=1.14 sample 4 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | sf_cold vdd=1.14 sample 5 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | sf_cold vdd=1.14 sample 6 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | sf_cold vdd=1.14 sample 7 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | sf_cold vdd=1.14 sample 8 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | sf_cold vdd=1.14 sample 9 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | sf_cold vdd=1.14 sample 10 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | sf_cold vdd=1.14 sample 11 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | sf_cold vdd=1.14 sample 12 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | sf_cold vdd=1.14 sample 13 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | sf_cold vdd=1.14 sample 14 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | sf_cold vdd=1.14 sample 15 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | sf_cold vdd=1.14 sample 16 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | sf_cold vdd=1.14 sample 17 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | sf_cold vdd=1.14 sample 18 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | sf_cold vdd=1.14 sample 19 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | sf_cold vdd=1.14 sample 20 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | fs_hot vdd=1.14 sample 1 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | fs_hot vdd=1.14 sample 2 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | fs_hot vdd=1.14 sample 3 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | fs_hot vdd=1.14 sample 4 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | fs_hot vdd=1.14 sample 5 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | fs_hot vdd=1.14 sample 6 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | fs_hot vdd=1.14 sample 7 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | fs_hot vdd=1.14 sample 8 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | fs_hot vdd=1.14 sample 9 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | fs_hot vdd=1.14 sample 10 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | fs_hot vdd=1.14 sample 11 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | fs_hot vdd=1.14 sample 12 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | fs_hot vdd=1.14 sample 13 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | fs_hot vdd=1.14 sample 14 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | fs_hot vdd=1.14 sample 15 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | fs_hot vdd=1.14 sample 16 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | fs_hot vdd=1.14 sample 17 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | fs_hot vdd=1.14 sample 18 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | fs_hot vdd=1.14 sample 19 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| retention_0v7 | Coupled pair held at 0.7 V keeps its data and reads back at 1.14 V, with mismatch | at least 1 | fs_hot vdd=1.14 sample 20 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| standby_ua | Macro standby current, coupling mode, clock stopped, fast, 1.26 V, 70 C | at most 1 | ff_hot | 0.098997 | uA | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| read_energy_pj | Read energy per access, typical, 1.2 V | at most 2 | tt vdd=1.2 | 0.88549 | pJ | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| read_1v0 | Coupling-mode read at 1.0 V, slow, 0 C (stretch) | at least 1 | ss_cold vdd=1.0 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic (stretch) | run 1 |
| standby_300na | Macro standby current, stretch bound (stretch) | at most 0.3 | ff_hot | 0.098997 | uA | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic (stretch) | run 1 |
| cell_area | 7T bitcell area, from its layout (stretch) | no limit | the bounding box of eggtwin_bitcell | 22.02 | um2 | layout | measured (stretch) | run 1 |
| model_access_agree | Real-number model's access time against the transistors, each corner | at most 15 | tt | 3.7133 | % | command (model) | met on the schematic | run 1 |
| model_access_agree | Real-number model's access time against the transistors, each corner | at most 15 | ss_cold | 9.2071 | % | command (model) | met on the schematic | run 1 |
| model_access_agree | Real-number model's access time against the transistors, each corner | at most 15 | ff_hot | 7.3736 | % | command (model) | met on the schematic | run 1 |
| model_access_agree | Real-number model's access time against the transistors, each corner | at most 15 | sf_cold | 3.9666 | % | command (model) | met on the schematic | run 1 |
| model_access_agree | Real-number model's access time against the transistors, each corner | at most 15 | fs_hot | 0.7637 | % | command (model) | met on the schematic | run 1 |
| logic_bench | March C- controller: self-checking bench around the model | at most 0 | tt | 0 | failures | command (logic) | met | run 1 |
| logic_reset | March C- controller: outputs unknown after reset, Icarus | at most 0 | tt | 0 | outputs | command (logic) | met | run 1 |
| flow_period | March C- controller: clock period closed in the flow (20 MHz) | at most 50 | tt | 50 | ns | command (flow) | met | run 1 |
| flow_setup_slack | March C- controller: worst setup slack, slow and fast, 5% derate | at least 0 | tt | 4.2108 | ns | command (flow) | met | run 1 |
| flow_hold_slack | March C- controller: worst hold slack, slow and fast, 5% derate | at least 0 | tt | 0.1897 | ns | command (flow) | met | run 1 |
| flow_violations | March C- controller: routing and DRC violations after the flow | at most 0 | tt | 0 | violations | command (flow) | met | run 1 |
| rw_normal | Normal mode at each corner's vddn, 20 MHz: words of 16 written and read back (every row, every word group) | at least 16 | tt | 16 | words | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| rw_normal | Normal mode at each corner's vddn, 20 MHz: words of 16 written and read back (every row, every word group) | at least 16 | ss_cold | 16 | words | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| rw_normal | Normal mode at each corner's vddn, 20 MHz: words of 16 written and read back (every row, every word group) | at least 16 | ff_hot | 16 | words | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| rw_normal | Normal mode at each corner's vddn, 20 MHz: words of 16 written and read back (every row, every word group) | at least 16 | sf_cold | 16 | words | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| rw_normal | Normal mode at each corner's vddn, 20 MHz: words of 16 written and read back (every row, every word group) | at least 16 | fs_hot | 16 | words | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| segments_isolated_coupled | Highest unaddressed wordline segment during a cycle, as a share of the rail, coupling mode | at most 0.1 | tt vdd=1.14 | 0.00867 | x rail | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| segments_isolated_coupled | Highest unaddressed wordline segment during a cycle, as a share of the rail, coupling mode | at most 0.1 | ss_cold vdd=1.14 | 0.01293 | x rail | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| segments_isolated_coupled | Highest unaddressed wordline segment during a cycle, as a share of the rail, coupling mode | at most 0.1 | ff_hot vdd=1.14 | 0.00885 | x rail | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| segments_isolated_coupled | Highest unaddressed wordline segment during a cycle, as a share of the rail, coupling mode | at most 0.1 | sf_cold vdd=1.14 | 0.01684 | x rail | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| segments_isolated_coupled | Highest unaddressed wordline segment during a cycle, as a share of the rail, coupling mode | at most 0.1 | fs_hot vdd=1.14 | 0.01136 | x rail | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| segments_isolated_normal | Highest unaddressed wordline segment during a cycle, as a share of the rail, normal mode | at most 0.1 | tt | 0.01972 | x rail | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| segments_isolated_normal | Highest unaddressed wordline segment during a cycle, as a share of the rail, normal mode | at most 0.1 | ss_cold | 0.03704 | x rail | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| segments_isolated_normal | Highest unaddressed wordline segment during a cycle, as a share of the rail, normal mode | at most 0.1 | ff_hot | 0.04344 | x rail | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| segments_isolated_normal | Highest unaddressed wordline segment during a cycle, as a share of the rail, normal mode | at most 0.1 | sf_cold | 0.01959 | x rail | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| segments_isolated_normal | Highest unaddressed wordline segment during a cycle, as a share of the rail, normal mode | at most 0.1 | fs_hot | 0.01778 | x rail | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| pulses_coupled | Reads without exactly one segment pulse and one SAE pulse, coupling mode | at most 0 | tt vdd=1.14 | 0 | cycles | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| pulses_coupled | Reads without exactly one segment pulse and one SAE pulse, coupling mode | at most 0 | ss_cold vdd=1.14 | 0 | cycles | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| pulses_coupled | Reads without exactly one segment pulse and one SAE pulse, coupling mode | at most 0 | ff_hot vdd=1.14 | 0 | cycles | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| pulses_coupled | Reads without exactly one segment pulse and one SAE pulse, coupling mode | at most 0 | sf_cold vdd=1.14 | 0 | cycles | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| pulses_coupled | Reads without exactly one segment pulse and one SAE pulse, coupling mode | at most 0 | fs_hot vdd=1.14 | 0 | cycles | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| pulses_coupled_write | Writes with a missing or extra segment pulse, an SAE pulse, or a Q that moved, coupling mode | at most 0 | tt vdd=1.14 | 0 | cycles | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| pulses_coupled_write | Writes with a missing or extra segment pulse, an SAE pulse, or a Q that moved, coupling mode | at most 0 | ss_cold vdd=1.14 | 0 | cycles | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| pulses_coupled_write | Writes with a missing or extra segment pulse, an SAE pulse, or a Q that moved, coupling mode | at most 0 | ff_hot vdd=1.14 | 0 | cycles | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| pulses_coupled_write | Writes with a missing or extra segment pulse, an SAE pulse, or a Q that moved, coupling mode | at most 0 | sf_cold vdd=1.14 | 0 | cycles | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| pulses_coupled_write | Writes with a missing or extra segment pulse, an SAE pulse, or a Q that moved, coupling mode | at most 0 | fs_hot vdd=1.14 | 0 | cycles | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| pulses_normal | Reads without exactly one segment pulse and one SAE pulse, normal mode | at most 0 | tt | 0 | cycles | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| pulses_normal | Reads without exactly one segment pulse and one SAE pulse, normal mode | at most 0 | ss_cold | 0 | cycles | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| pulses_normal | Reads without exactly one segment pulse and one SAE pulse, normal mode | at most 0 | ff_hot | 0 | cycles | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| pulses_normal | Reads without exactly one segment pulse and one SAE pulse, normal mode | at most 0 | sf_cold | 0 | cycles | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| pulses_normal | Reads without exactly one segment pulse and one SAE pulse, normal mode | at most 0 | fs_hot | 0 | cycles | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| pulses_normal_write | Writes with a missing or extra segment pulse, an SAE pulse, or a Q that moved, normal mode | at most 0 | tt | 0 | cycles | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| pulses_normal_write | Writes with a missing or extra segment pulse, an SAE pulse, or a Q that moved, normal mode | at most 0 | ss_cold | 0 | cycles | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| pulses_normal_write | Writes with a missing or extra segment pulse, an SAE pulse, or a Q that moved, normal mode | at most 0 | ff_hot | 0 | cycles | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| pulses_normal_write | Writes with a missing or extra segment pulse, an SAE pulse, or a Q that moved, normal mode | at most 0 | sf_cold | 0 | cycles | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| pulses_normal_write | Writes with a missing or extra segment pulse, an SAE pulse, or a Q that moved, normal mode | at most 0 | fs_hot | 0 | cycles | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| select_quiet_coupled | Highest segment when PREB or a column select changes, coupling mode (0.1 of the 1.14 V rail) | at most 114 | tt vdd=1.14 | 13.485 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| select_quiet_coupled | Highest segment when PREB or a column select changes, coupling mode (0.1 of the 1.14 V rail) | at most 114 | ss_cold vdd=1.14 | 56.656 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| select_quiet_coupled | Highest segment when PREB or a column select changes, coupling mode (0.1 of the 1.14 V rail) | at most 114 | ff_hot vdd=1.14 | 4.924 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| select_quiet_coupled | Highest segment when PREB or a column select changes, coupling mode (0.1 of the 1.14 V rail) | at most 114 | sf_cold vdd=1.14 | 1.436 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| select_quiet_coupled | Highest segment when PREB or a column select changes, coupling mode (0.1 of the 1.14 V rail) | at most 114 | fs_hot vdd=1.14 | 2.955 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| rw_coupled_own_vdd | Coupling mode at the corner's own vdd (1.2 V tt, 1.26 V ff_hot), 5 MHz: words of 16 written and read back | at least 16 | tt | 16 | words | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| rw_coupled_own_vdd | Coupling mode at the corner's own vdd (1.2 V tt, 1.26 V ff_hot), 5 MHz: words of 16 written and read back | at least 16 | ff_hot | 16 | words | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| split_at_sae_coupled | Least data-line split at SAE (half the rail), coupling mode, drawn column, pair 7, both polarities | at least 100 | tt vdd=1.14 | 442.13 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| split_at_sae_coupled | Least data-line split at SAE (half the rail), coupling mode, drawn column, pair 7, both polarities | at least 100 | ss_cold vdd=1.14 | 613.52 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| split_at_sae_coupled | Least data-line split at SAE (half the rail), coupling mode, drawn column, pair 7, both polarities | at least 100 | ff_hot vdd=1.14 | 396.04 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| split_at_sae_coupled | Least data-line split at SAE (half the rail), coupling mode, drawn column, pair 7, both polarities | at least 100 | sf_cold vdd=1.14 | 948.63 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| split_at_sae_coupled | Least data-line split at SAE (half the rail), coupling mode, drawn column, pair 7, both polarities | at least 100 | fs_hot vdd=1.14 | 249.96 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| split_at_sae_normal | Least data-line split at SAE (half the rail), normal mode at vddn, drawn column, row 15, both polarities | at least 100 | tt | 400.02 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| split_at_sae_normal | Least data-line split at SAE (half the rail), normal mode at vddn, drawn column, row 15, both polarities | at least 100 | ss_cold | 438.88 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| split_at_sae_normal | Least data-line split at SAE (half the rail), normal mode at vddn, drawn column, row 15, both polarities | at least 100 | ff_hot | 510.12 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| split_at_sae_normal | Least data-line split at SAE (half the rail), normal mode at vddn, drawn column, row 15, both polarities | at least 100 | sf_cold | 489.91 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| split_at_sae_normal | Least data-line split at SAE (half the rail), normal mode at vddn, drawn column, row 15, both polarities | at least 100 | fs_hot | 289.82 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.62 and 1.98 V, mean - 3 sigma, every corner, with mismatch | at least 50 | tt vddn=1.62, 3sigma of 50 samples | 181.27 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.62 and 1.98 V, mean - 3 sigma, every corner, with mismatch | at least 50 | tt vddn=1.62, 3sigma of 50 samples | 239.73 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.62 and 1.98 V, mean - 3 sigma, every corner, with mismatch | at least 50 | tt vddn=1.98, 3sigma of 50 samples | 168.96 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.62 and 1.98 V, mean - 3 sigma, every corner, with mismatch | at least 50 | tt vddn=1.98, 3sigma of 50 samples | 234.25 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.62 and 1.98 V, mean - 3 sigma, every corner, with mismatch | at least 50 | ss_cold vddn=1.62, 3sigma of 50 samples | 219.94 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.62 and 1.98 V, mean - 3 sigma, every corner, with mismatch | at least 50 | ss_cold vddn=1.62, 3sigma of 50 samples | 277.48 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.62 and 1.98 V, mean - 3 sigma, every corner, with mismatch | at least 50 | ss_cold vddn=1.98, 3sigma of 50 samples | 219.22 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.62 and 1.98 V, mean - 3 sigma, every corner, with mismatch | at least 50 | ss_cold vddn=1.98, 3sigma of 50 samples | 283.48 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.62 and 1.98 V, mean - 3 sigma, every corner, with mismatch | at least 50 | ff_hot vddn=1.62, 3sigma of 50 samples | 130.79 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.62 and 1.98 V, mean - 3 sigma, every corner, with mismatch | at least 50 | ff_hot vddn=1.62, 3sigma of 50 samples | 190.92 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.62 and 1.98 V, mean - 3 sigma, every corner, with mismatch | at least 50 | ff_hot vddn=1.98, 3sigma of 50 samples | 106.81 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.62 and 1.98 V, mean - 3 sigma, every corner, with mismatch | at least 50 | ff_hot vddn=1.98, 3sigma of 50 samples | 173.17 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.62 and 1.98 V, mean - 3 sigma, every corner, with mismatch | at least 50 | sf_cold vddn=1.62, 3sigma of 50 samples | 148.07 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.62 and 1.98 V, mean - 3 sigma, every corner, with mismatch | at least 50 | sf_cold vddn=1.62, 3sigma of 50 samples | 204.26 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.62 and 1.98 V, mean - 3 sigma, every corner, with mismatch | at least 50 | sf_cold vddn=1.98, 3sigma of 50 samples | 139.19 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.62 and 1.98 V, mean - 3 sigma, every corner, with mismatch | at least 50 | sf_cold vddn=1.98, 3sigma of 50 samples | 203.9 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.62 and 1.98 V, mean - 3 sigma, every corner, with mismatch | at least 50 | fs_hot vddn=1.62, 3sigma of 50 samples | 205.69 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.62 and 1.98 V, mean - 3 sigma, every corner, with mismatch | at least 50 | fs_hot vddn=1.62, 3sigma of 50 samples | 266.49 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.62 and 1.98 V, mean - 3 sigma, every corner, with mismatch | at least 50 | fs_hot vddn=1.98, 3sigma of 50 samples | 189.13 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.62 and 1.98 V, mean - 3 sigma, every corner, with mismatch | at least 50 | fs_hot vddn=1.98, 3sigma of 50 samples | 255.39 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| sa_offset | Data-line split that the sense amplifier needs at SAE to read both values (slice 0 with its real data lines), mean + 3 sigma, every corner, with mismatch | at most 50 | tt vdd=1.14, 3sigma of 50 samples | -22.021 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | missed on the schematic | run 1 |
| sa_offset | Data-line split that the sense amplifier needs at SAE to read both values (slice 0 with its real data lines), mean + 3 sigma, every corner, with mismatch | at most 50 | tt vdd=1.14, 3sigma of 50 samples | 50.195 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | missed on the schematic | run 1 |
| sa_offset | Data-line split that the sense amplifier needs at SAE to read both values (slice 0 with its real data lines), mean + 3 sigma, every corner, with mismatch | at most 50 | ss_cold vdd=1.14, 3sigma of 50 samples | -14.243 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | missed on the schematic | run 1 |
| sa_offset | Data-line split that the sense amplifier needs at SAE to read both values (slice 0 with its real data lines), mean + 3 sigma, every corner, with mismatch | at most 50 | ss_cold vdd=1.14, 3sigma of 50 samples | 50.996 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | missed on the schematic | run 1 |
| sa_offset | Data-line split that the sense amplifier needs at SAE to read both values (slice 0 with its real data lines), mean + 3 sigma, every corner, with mismatch | at most 50 | ff_hot vdd=1.14, 3sigma of 50 samples | -23.61 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | missed on the schematic | run 1 |
| sa_offset | Data-line split that the sense amplifier needs at SAE to read both values (slice 0 with its real data lines), mean + 3 sigma, every corner, with mismatch | at most 50 | ff_hot vdd=1.14, 3sigma of 50 samples | 53.636 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | missed on the schematic | run 1 |
| sa_offset | Data-line split that the sense amplifier needs at SAE to read both values (slice 0 with its real data lines), mean + 3 sigma, every corner, with mismatch | at most 50 | sf_cold vdd=1.14, 3sigma of 50 samples | -20.52 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | missed on the schematic | run 1 |
| sa_offset | Data-line split that the sense amplifier needs at SAE to read both values (slice 0 with its real data lines), mean + 3 sigma, every corner, with mismatch | at most 50 | sf_cold vdd=1.14, 3sigma of 50 samples | 49.448 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | missed on the schematic | run 1 |
| sa_offset | Data-line split that the sense amplifier needs at SAE to read both values (slice 0 with its real data lines), mean + 3 sigma, every corner, with mismatch | at most 50 | fs_hot vdd=1.14, 3sigma of 50 samples | -22.578 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | missed on the schematic | run 1 |
| sa_offset | Data-line split that the sense amplifier needs at SAE to read both values (slice 0 with its real data lines), mean + 3 sigma, every corner, with mismatch | at most 50 | fs_hot vdd=1.14, 3sigma of 50 samples | 50.753 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | missed on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 1 | 3.9957 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 2 | 3.8502 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 3 | 4.0575 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 4 | 4.0994 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 5 | 3.6289 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 6 | 4.1022 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 7 | 4.2357 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 8 | 3.8257 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 9 | 4.0847 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 10 | 3.9427 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 11 | 3.9982 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 12 | 3.7278 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 13 | 4.0589 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 14 | 3.9105 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 15 | 3.4526 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 16 | 3.9786 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 17 | 3.7895 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 18 | 3.8043 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 19 | 4.0262 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 20 | 3.8135 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 21 | 3.9637 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 22 | 3.7248 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 23 | 3.9531 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 24 | 3.7525 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 25 | 3.7358 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 26 | 3.8724 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 27 | 3.4691 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 28 | 3.9528 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 29 | 3.9854 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 30 | 3.7908 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 31 | 3.8035 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 32 | 4.0664 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 33 | 3.9109 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 34 | 3.6431 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 35 | 3.9046 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 36 | 3.6444 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 37 | 3.836 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 38 | 4.1612 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 39 | 4.2299 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 40 | 3.7868 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 41 | 3.8947 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 42 | 3.9617 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 43 | 3.7554 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 44 | 4.0392 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 45 | 3.8656 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 46 | 3.8992 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 47 | 3.9954 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 48 | 3.71 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 49 | 3.9727 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 50 | 4.0839 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 1 | 2.894 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 2 | 2.7664 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 3 | 2.9426 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 4 | 2.9799 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 5 | 2.5852 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 6 | 2.983 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 7 | 3.0988 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 8 | 2.7473 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 9 | 2.9706 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 10 | 2.8471 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 11 | 2.8981 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 12 | 2.6663 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 13 | 2.9467 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 14 | 2.8244 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 15 | 2.4344 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 16 | 2.8814 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 17 | 2.7204 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 18 | 2.7326 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 19 | 2.9197 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 20 | 2.7372 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 21 | 2.866 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 22 | 2.6649 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 23 | 2.8603 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 24 | 2.6861 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 25 | 2.6763 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 26 | 2.7909 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 27 | 2.447 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 28 | 2.8547 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 29 | 2.8849 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 30 | 2.7196 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 31 | 2.7306 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 32 | 2.9548 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 33 | 2.8203 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 34 | 2.5966 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 35 | 2.8186 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 36 | 2.5966 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 37 | 2.7585 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 38 | 3.0342 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 39 | 3.0954 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 40 | 2.7161 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 41 | 2.8079 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 42 | 2.8672 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 43 | 2.6873 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 44 | 2.9311 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 45 | 2.7829 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 46 | 2.8097 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 47 | 2.8944 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 48 | 2.6485 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 49 | 2.8749 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 50 | 2.9711 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 1 | 6.3228 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 2 | 6.1589 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 3 | 6.4245 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 4 | 6.4639 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 5 | 5.8452 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 6 | 6.4933 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 7 | 6.6248 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 8 | 6.1253 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 9 | 6.4449 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 10 | 6.2648 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 11 | 6.3058 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 12 | 6.0053 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 13 | 6.4205 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 14 | 6.1955 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 15 | 5.6418 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 16 | 6.2856 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 17 | 6.0466 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 18 | 6.0712 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 19 | 6.3538 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 20 | 6.1106 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 21 | 6.2957 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 22 | 5.9811 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 23 | 6.2472 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 24 | 6.0283 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 25 | 5.9756 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 26 | 6.1573 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 27 | 5.6571 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 28 | 6.2769 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 29 | 6.3282 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 30 | 6.0668 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 31 | 6.0865 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 32 | 6.4373 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 33 | 6.2249 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 34 | 5.8639 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 35 | 6.1999 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 36 | 5.8706 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 37 | 6.1066 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 38 | 6.5548 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 39 | 6.6381 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 40 | 6.0652 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 41 | 6.1972 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 42 | 6.306 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 43 | 6.0357 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 44 | 6.379 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 45 | 6.1771 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 46 | 6.2212 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 47 | 6.3244 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 48 | 5.9792 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 49 | 6.2934 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 50 | 6.4395 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 1 | 1.3507 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 2 | 1.2603 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 3 | 1.3522 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 4 | 1.4082 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 5 | 1.2042 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 6 | 1.337 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 7 | 1.466 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 8 | 1.2429 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 9 | 1.4036 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 10 | 1.3199 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 11 | 1.3839 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 12 | 1.1917 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 13 | 1.3535 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 14 | 1.3455 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 15 | 1.0871 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 16 | 1.3721 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 17 | 1.279 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 18 | 1.2906 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 19 | 1.3929 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 20 | 1.2455 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 21 | 1.3219 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 22 | 1.2237 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 23 | 1.3826 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 24 | 1.223 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 25 | 1.2553 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 26 | 1.3068 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 27 | 1.0989 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 28 | 1.3255 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 29 | 1.3257 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 30 | 1.2518 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 31 | 1.256 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 32 | 1.352 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 33 | 1.3059 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 34 | 1.2049 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 35 | 1.3251 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 36 | 1.1977 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 37 | 1.2962 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 38 | 1.395 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 39 | 1.4343 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 40 | 1.2484 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 41 | 1.3084 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 42 | 1.2891 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 43 | 1.2149 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 44 | 1.367 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 45 | 1.2525 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 46 | 1.2847 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 47 | 1.3528 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 48 | 1.1891 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 49 | 1.342 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 50 | 1.3785 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 1 | 10.113 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 2 | 9.9537 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 3 | 10.385 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 4 | 10.269 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 5 | 9.2639 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 6 | 10.689 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 7 | 10.569 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 8 | 9.9471 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 9 | 10.248 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 10 | 10.045 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 11 | 9.942 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 12 | 9.8051 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 13 | 10.392 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 14 | 9.7653 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 15 | 9.138 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 16 | 9.924 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 17 | 9.5673 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 18 | 9.579 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 19 | 10.018 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 20 | 9.8791 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 21 | 10.136 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 22 | 9.5964 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 23 | 9.7483 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 24 | 9.7264 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 25 | 9.4628 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 26 | 9.7987 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 27 | 9.1278 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 28 | 10.043 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 29 | 10.219 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 30 | 9.7335 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 31 | 9.7734 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 32 | 10.45 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 33 | 9.9783 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 34 | 9.3234 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 35 | 9.85 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 36 | 9.366 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 37 | 9.6786 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 38 | 10.631 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 39 | 10.735 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 40 | 9.7427 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 41 | 9.8953 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 42 | 10.328 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 43 | 9.7813 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 44 | 10.222 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 45 | 10.081 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 46 | 10.053 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 47 | 10.108 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 48 | 9.7218 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 49 | 10.059 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 50 | 10.372 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| model_split_at_sae | Real-number model's data-line split at SAE at the corner's rail, drawn column, pair 7, from the block benches | at least 100 | tt | 546.38 | mV | command (model_read) | met on the schematic | run 1 |
| model_split_at_sae | Real-number model's data-line split at SAE at the corner's rail, drawn column, pair 7, from the block benches | at least 100 | ss_cold | 597.45 | mV | command (model_read) | met on the schematic | run 1 |
| model_split_at_sae | Real-number model's data-line split at SAE at the corner's rail, drawn column, pair 7, from the block benches | at least 100 | ff_hot | 437.49 | mV | command (model_read) | met on the schematic | run 1 |
| model_split_at_sae | Real-number model's data-line split at SAE at the corner's rail, drawn column, pair 7, from the block benches | at least 100 | sf_cold | 892.8 | mV | command (model_read) | met on the schematic | run 1 |
| model_split_at_sae | Real-number model's data-line split at SAE at the corner's rail, drawn column, pair 7, from the block benches | at least 100 | fs_hot | 333.05 | mV | command (model_read) | met on the schematic | run 1 |
| model_read_rail | Real-number model's lowest rail at which reads work at 5 MHz (split at SAE above the amplifier's need, SAE before CLK falls) | at most 1.14 | tt | 0.7956 | V | command (model_read) | met on the schematic | run 1 |
| model_read_rail | Real-number model's lowest rail at which reads work at 5 MHz (split at SAE above the amplifier's need, SAE before CLK falls) | at most 1.14 | ss_cold | 0.9277 | V | command (model_read) | met on the schematic | run 1 |
| model_read_rail | Real-number model's lowest rail at which reads work at 5 MHz (split at SAE above the amplifier's need, SAE before CLK falls) | at most 1.14 | ff_hot | 0.5271 | V | command (model_read) | met on the schematic | run 1 |
| model_read_rail | Real-number model's lowest rail at which reads work at 5 MHz (split at SAE above the amplifier's need, SAE before CLK falls) | at most 1.14 | sf_cold | 0.9247 | V | command (model_read) | met on the schematic | run 1 |
| model_read_rail | Real-number model's lowest rail at which reads work at 5 MHz (split at SAE above the amplifier's need, SAE before CLK falls) | at most 1.14 | fs_hot | 0.718 | V | command (model_read) | met on the schematic | run 1 |
| model_write_rail | Real-number model's lowest rail at which the coupled write flips the pair before CLK falls at 5 MHz | at most 1.14 | tt | 0.7821 | V | command (model_read) | met on the schematic | run 1 |
| model_write_rail | Real-number model's lowest rail at which the coupled write flips the pair before CLK falls at 5 MHz | at most 1.14 | ss_cold | 0.915 | V | command (model_read) | met on the schematic | run 1 |
| model_write_rail | Real-number model's lowest rail at which the coupled write flips the pair before CLK falls at 5 MHz | at most 1.14 | ff_hot | 0.4823 | V | command (model_read) | met on the schematic | run 1 |
| model_write_rail | Real-number model's lowest rail at which the coupled write flips the pair before CLK falls at 5 MHz | at most 1.14 | sf_cold | 0.91 | V | command (model_read) | met on the schematic | run 1 |
| model_write_rail | Real-number model's lowest rail at which the coupled write flips the pair before CLK falls at 5 MHz | at most 1.14 | fs_hot | 0.749 | V | command (model_read) | met on the schematic | run 1 |
| model_hold_rail | Real-number model's rail below which the coupled pair loses its word (hold margin zero, nominal) | at most 0.7 | tt | 0.3689 | V | command (model_read) | met on the schematic | run 1 |
| model_hold_rail | Real-number model's rail below which the coupled pair loses its word (hold margin zero, nominal) | at most 0.7 | ss_cold | 0.4749 | V | command (model_read) | met on the schematic | run 1 |
| model_hold_rail | Real-number model's rail below which the coupled pair loses its word (hold margin zero, nominal) | at most 0.7 | ff_hot | 0.3254 | V | command (model_read) | met on the schematic | run 1 |
| model_hold_rail | Real-number model's rail below which the coupled pair loses its word (hold margin zero, nominal) | at most 0.7 | sf_cold | 0.4833 | V | command (model_read) | met on the schematic | run 1 |
| model_hold_rail | Real-number model's rail below which the coupled pair loses its word (hold margin zero, nominal) | at most 0.7 | fs_hot | 0.2206 | V | command (model_read) | met on the schematic | run 1 |
| model_standby_ua | Real-number model's standby current: the blocks' leakage counted as the macro holds them | at most 1 | ff_hot | 0.12803 | uA | command (model_read) | met on the schematic | run 1 |
| column_rw | Drawn critical column, coupling mode, 1.14 V, 5 MHz: pairs 0 and 7 each written with 1 and 0 and read back | at least 4 | tt vdd=1.14 | 4 | words | extracted (eggtwin_bitcell, eggtwin_colio, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__dfxtp_1; other cells schematic) | met | run 2 |
| column_rw | Drawn critical column, coupling mode, 1.14 V, 5 MHz: pairs 0 and 7 each written with 1 and 0 and read back | at least 4 | ss_cold vdd=1.14 | 4 | words | extracted (eggtwin_bitcell, eggtwin_colio, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__dfxtp_1; other cells schematic) | met | run 2 |
| column_rw | Drawn critical column, coupling mode, 1.14 V, 5 MHz: pairs 0 and 7 each written with 1 and 0 and read back | at least 4 | ff_hot vdd=1.14 | 4 | words | extracted (eggtwin_bitcell, eggtwin_colio, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__dfxtp_1; other cells schematic) | met | run 2 |
| column_rw | Drawn critical column, coupling mode, 1.14 V, 5 MHz: pairs 0 and 7 each written with 1 and 0 and read back | at least 4 | sf_cold vdd=1.14 | 4 | words | extracted (eggtwin_bitcell, eggtwin_colio, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__dfxtp_1; other cells schematic) | met | run 2 |
| column_rw | Drawn critical column, coupling mode, 1.14 V, 5 MHz: pairs 0 and 7 each written with 1 and 0 and read back | at least 4 | fs_hot vdd=1.14 | 4 | words | extracted (eggtwin_bitcell, eggtwin_colio, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__dfxtp_1; other cells schematic) | met | run 2 |
| bitcell_rsnm | Drawn bitcell: read SNM of a coupled pair of drawn cells at 1.14 V, nominal, every corner | at least 50 | tt vdd=1.14 | 205.85 | mV | extracted (eggtwin_bitcell, eggtwin_colio, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__dfxtp_1; other cells schematic) | met | run 2 |
| bitcell_rsnm | Drawn bitcell: read SNM of a coupled pair of drawn cells at 1.14 V, nominal, every corner | at least 50 | ss_cold vdd=1.14 | 223.01 | mV | extracted (eggtwin_bitcell, eggtwin_colio, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__dfxtp_1; other cells schematic) | met | run 2 |
| bitcell_rsnm | Drawn bitcell: read SNM of a coupled pair of drawn cells at 1.14 V, nominal, every corner | at least 50 | ff_hot vdd=1.14 | 184.26 | mV | extracted (eggtwin_bitcell, eggtwin_colio, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__dfxtp_1; other cells schematic) | met | run 2 |
| bitcell_rsnm | Drawn bitcell: read SNM of a coupled pair of drawn cells at 1.14 V, nominal, every corner | at least 50 | sf_cold vdd=1.14 | 171.68 | mV | extracted (eggtwin_bitcell, eggtwin_colio, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__dfxtp_1; other cells schematic) | met | run 2 |
| bitcell_rsnm | Drawn bitcell: read SNM of a coupled pair of drawn cells at 1.14 V, nominal, every corner | at least 50 | fs_hot vdd=1.14 | 233.39 | mV | extracted (eggtwin_bitcell, eggtwin_colio, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__dfxtp_1; other cells schematic) | met | run 2 |
<!-- results: end -->

## What is not verified

- Running the March C- controller at 5 MHz on the low rail (1.14 to 1.26 V)
  relies on the margin of its 20 MHz closure on the stock slow and fast
  libraries, which are not characterised at that rail: unverified.
- The normal-mode rail's top, 1.98 V, lies above the stock libraries' 1.95 V:
  the controller is not timed there.
- The controller is not in the transistor benches; the standby figure
  excludes it.
- Only the critical column and the bitcell are drawn; the other blocks are
  simulated from their schematics with estimated wire loads.
- Setup and hold times of the macro's inputs are not characterised.
- The model's normal-mode timing: its parameters come from coupling-mode
  block benches, carried up the rail; only coupling-mode reads are compared
  with the transistors.
- Rows and parts not met stand in the project's pending list
  (signoff/pending): the sense amplifier's offset on the drawn column
  (sa_offset, 53.6 mV against 50 mV), the sense timing, the standby rule in
  the slices, the corner crossings after the chain's retune, and CI's time.
