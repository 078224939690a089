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
| read access, CLK at 50 % to the last Q within 10 % of its rail, worst of both polarities, pair 7 of the drawn column | ss, 0 C, 1.14 V, coupling mode | 13.46 ns (Q rising; Q falling 13.25 ns); limit 20 ns | extracted column and bitcell, other blocks schematic, trtol=1; run A: `python3 scripts/plots.py run access_ss_cold` (`signoff sim signoff/eggtwin.toml access --corner ss_cold --samples 0 --at vdd=1.0,1.07,1.14,1.2,1.26 -j 2`) on the tree of commit b7350fe (the design of c091c78) |
| the same, against the rail | ss, 0 C | 53.38 ns at 1.0 V (Q falling 51.84 ns), 24.09 ns at 1.07 V, 13.46 ns at 1.14 V, 9.29 ns at 1.2 V, 6.90 ns at 1.26 V; every read correct | run A; `docs/img/access_vs_vdd.png` |
| read access at each corner's rail, Q rising then falling, the worse | every corner, coupling mode | see "Real-number model" below (the model bench's transistor side) | extracted column |
| setup and hold of CE, WE, A, D to CLK rise | every corner | not characterised; the controller launches them at CLK fall (half a cycle of setup and of hold) | |

Below the coupling-mode rail the read slows fast: in run A the data lines'
split at SAE on the rising read was 957.8 mV at 1.0 V, 803.2 mV at 1.07 V,
614.3 mV at 1.14 V, 501.4 mV at 1.2 V and 421.3 mV at 1.26 V, every read
correct; a read at 1.0 V (the stretch row read_1v0) takes 53 ns. The
project row split_at_sae_coupled (at least 100 mV) is held at the corners'
rails only. These access decks run at trtol=1; at ngspice's default step
control the same deck read 14.77 ns and 112 ns on the earlier design
(docs/failures.md, "Timing benches on too coarse a time step").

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
the tree of commit ba4fb9a (the same figures as on commit bd6b5f9 before).
The figures with mismatch (mean - 3 sigma at every corner) are the
sign-off's rows rsnm_coupled, rsnm_normal (1.98 V) and rsnm_normal_low
(1.62 V) below.

## Standby current

Coupling mode, clock stopped low, CE low, wordlines low, bitlines precharged,
controller excluded, every pair written:

![Standby current against temperature, ff, 1.26 V](img/standby_vs_temp.png)

| temperature | macro | array | decoder and timing chain | control | slices |
|---|---|---|---|---|---|
| 0 C | 9.8 nA | 2.0 nA | 1.5 nA | 4.9 nA (not settled) | 1.3 nA |
| 27 C | 4.9 nA | 2.4 nA | 1.8 nA | -0.5 nA (not settled) | 1.2 nA |
| 70 C | 19.7 nA | 8.7 nA | 3.6 nA | 5.3 nA | 2.1 nA |

Limit 1 uA at ff, 1.26 V, 70 C; stretch 300 nA. View: schematic. Run B:
`python3 scripts/plots.py run standby_ff` (`signoff sim signoff/eggtwin.toml
standby --corner ff_hot --samples 0 --schematic --at temp=0,27,70 -j 1`) on
the tree of commit b7350fe (the design of c091c78; CI on that commit, with
the column extracted, gave 19.7 nA at 70 C). The bench writes one word of
every pair before the clock stops, the word group changing from pair to
pair so that every group is written; the cells that no write reaches start
with both rows alike. Every PMOS that is off in standby with the full rail
across it is high-threshold or long (design review DR5), the slices' too.
At 0 C and 27 C the control block's current has not settled at the end of
the 1 us with the clock stopped (its supply still being charged back, 4.9
nA at 0 C and -0.5 nA at 27 C), so the totals there are not settled
figures; the cause is not analysed. On the kit's other model set
(libs.tech/ngspice) this design was not run.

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
column extracted, C only; at ngspice's default step control, under which
the access bench read 13.53 against 12.72 ns at ss_cold: docs/failures.md,
"Timing benches on too coarse a time step"). Run C: CI (`.ci/run`) on a
clean clone of commit c091c78, the bench `model`:

| corner | model access (ns) | transistors (ns) | difference | model split at SAE (mV) | model's lowest read / write rail at 5 MHz (V) | hold rail (V) | model standby (uA) |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 5.804 | 6.175 | 6.01 % | 466.0 | 0.808 / 0.792 | 0.369 | 0.0024 |
| ss, 1.14 V, 0 C | 13.464 | 14.710 | 8.47 % | 534.7 | 0.936 / 0.926 | 0.475 | 0.0022 |
| ff, 1.26 V, 70 C | 3.441 | 3.454 | 0.39 % | 436.2 | 0.563 / 0.537 | 0.325 | 0.0233 |
| sf, 1.14 V, 0 C | 12.960 | 13.695 | 5.36 % | 846.7 | 0.948 / 0.936 | 0.483 | 0.0023 |
| fs, 1.14 V, 70 C | 6.160 | 6.560 | 6.09 % | 333.9 | 0.734 / 0.759 | 0.221 | 0.0128 |

The limit on the difference is 15 % at every corner (row
model_access_agree). The access bench itself (trtol=1, row access_ns) reads
13.46 ns at ss_cold. The model's standby at ff (0.0233 uA) lies above the
macro's own bench (0.0197 uA, row standby_ua, extracted column): the block
bench counts each block's leakage in isolation. The model's sense section
takes its amplifier's need from the block bench: 20 to 40 mV, but 250 mV at
sf, 0 C, where the drawn amplifier in that section reads 1 only from a large
split (the section gives it 4 ns of precharge; the offset bench, row
sa_offset, finds at most 23.0 mV with mismatch): the model's lowest read
rail at sf is on the safe side. Below its block benches' lowest rail the
model carries the nearest pair's law, and in normal mode it uses the
coupling-mode figures carried up the rail: its normal-mode timing is not
compared with the transistors.

## Area

| item | area | view, run |
|---|---|---|
| bitcell (7T) | 22.02 um2 (4.70 x 4.685 um) | drawn layout (layout/eggtwin_colio.tcl); `signoff run signoff/column.toml --only lvs` |
| critical column (16 cells, precharge, mux leg, write driver, sense amplifier) | 2235.5 um2 (CI on a clean clone of commit c091c78, `signoff run signoff/column.toml`) | drawn layout |
| macro | not known: only the critical column and the bitcell are drawn; the 256 cells alone take 256 x 22.02 = 5637 um2 | |

## Results of the sign-off

The rows of the sign-off, every corner and point, generated from the
sign-off's values by `scripts/datasheet.py` from the run folders of CI
(`.ci/run` on a clean clone, copied into build/signoff/):

    python3 scripts/datasheet.py \
      --source build/signoff/eggtwin signoff/eggtwin.toml "CI (.ci/run) on a clean clone of commit c091c78" \
      --source build/signoff/column signoff/column.toml "CI (.ci/run) on a clean clone of commit c091c78"

A row's status is the one that the sign-off gave it; every row is met.
signoff calls every row of the macro's configuration
(kind models) "met on the schematic", whatever it simulated; the view column
says which netlists each row's run used.

<!-- results: begin -->
Generated by scripts/datasheet.py from the sign-off's values; do not edit this block by hand.
Runs:
- run 1: CI (.ci/run) on a clean clone of commit c091c78 (`/work/ci-clone/build/signoff/eggtwin/spec/values.csv`, configuration `signoff/eggtwin.toml`)
- run 2: CI (.ci/run) on a clean clone of commit c091c78 (`/work/ci-clone/build/signoff/column/spec/values.csv`, configuration `signoff/column.toml`)

| row | what | limit | corner and point | value | unit | view | row's status | run |
|---|---|---|---|---|---|---|---|---|
| func_tt | Words written and read back at typical: 16 in normal mode at 1.8 V, 16 in coupling mode at 1.2 V | at least 32 | tt | 32 | words | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| rw_coupled | Coupling mode, 1.14 V, 5 MHz: words of 16 written and read back correctly | at least 16 | tt vdd=1.14 | 16 | words | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| rw_coupled | Coupling mode, 1.14 V, 5 MHz: words of 16 written and read back correctly | at least 16 | ss_cold vdd=1.14 | 16 | words | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| rw_coupled | Coupling mode, 1.14 V, 5 MHz: words of 16 written and read back correctly | at least 16 | ff_hot vdd=1.14 | 16 | words | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| rw_coupled | Coupling mode, 1.14 V, 5 MHz: words of 16 written and read back correctly | at least 16 | sf_cold vdd=1.14 | 16 | words | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| rw_coupled | Coupling mode, 1.14 V, 5 MHz: words of 16 written and read back correctly | at least 16 | fs_hot vdd=1.14 | 16 | words | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| access_ns | Coupling-mode read access, clock edge to valid output, slow, 1.14 V, 0 C | at most 20 | ss_cold vdd=1.14 | 13.46 | ns | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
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
| standby_ua | Macro standby current, coupling mode, clock stopped, fast, 1.26 V, 70 C | at most 1 | ff_hot | 0.019703 | uA | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| read_energy_pj | Read energy per access, typical, 1.2 V | at most 2 | tt vdd=1.2 | 1.8765 | pJ | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| read_1v0 | Coupling-mode read at 1.0 V, slow, 0 C (stretch) | at least 1 | ss_cold vdd=1.0 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic (stretch) | run 1 |
| standby_300na | Macro standby current, stretch bound (stretch) | at most 0.3 | ff_hot | 0.019703 | uA | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic (stretch) | run 1 |
| cell_area | 7T bitcell area, from its layout (stretch) | no limit | the bounding box of eggtwin_bitcell | 22.02 | um2 | layout | measured (stretch) | run 1 |
| model_access_agree | Real-number model's access time against the transistors, each corner | at most 15 | tt | 6.0081 | % | command (model) | met on the schematic | run 1 |
| model_access_agree | Real-number model's access time against the transistors, each corner | at most 15 | ss_cold | 8.4711 | % | command (model) | met on the schematic | run 1 |
| model_access_agree | Real-number model's access time against the transistors, each corner | at most 15 | ff_hot | 0.3879 | % | command (model) | met on the schematic | run 1 |
| model_access_agree | Real-number model's access time against the transistors, each corner | at most 15 | sf_cold | 5.3635 | % | command (model) | met on the schematic | run 1 |
| model_access_agree | Real-number model's access time against the transistors, each corner | at most 15 | fs_hot | 6.0904 | % | command (model) | met on the schematic | run 1 |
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
| segments_isolated_coupled | Highest unaddressed wordline segment during a cycle, as a share of the rail, coupling mode | at most 0.1 | tt vdd=1.14 | 0.0105 | x rail | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| segments_isolated_coupled | Highest unaddressed wordline segment during a cycle, as a share of the rail, coupling mode | at most 0.1 | ss_cold vdd=1.14 | 0.0079 | x rail | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| segments_isolated_coupled | Highest unaddressed wordline segment during a cycle, as a share of the rail, coupling mode | at most 0.1 | ff_hot vdd=1.14 | 0.01181 | x rail | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| segments_isolated_coupled | Highest unaddressed wordline segment during a cycle, as a share of the rail, coupling mode | at most 0.1 | sf_cold vdd=1.14 | 0.00576 | x rail | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| segments_isolated_coupled | Highest unaddressed wordline segment during a cycle, as a share of the rail, coupling mode | at most 0.1 | fs_hot vdd=1.14 | 0.01436 | x rail | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| segments_isolated_normal | Highest unaddressed wordline segment during a cycle, as a share of the rail, normal mode | at most 0.1 | tt | 0.01525 | x rail | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| segments_isolated_normal | Highest unaddressed wordline segment during a cycle, as a share of the rail, normal mode | at most 0.1 | ss_cold | 0.01509 | x rail | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| segments_isolated_normal | Highest unaddressed wordline segment during a cycle, as a share of the rail, normal mode | at most 0.1 | ff_hot | 0.01643 | x rail | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| segments_isolated_normal | Highest unaddressed wordline segment during a cycle, as a share of the rail, normal mode | at most 0.1 | sf_cold | 0.01321 | x rail | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| segments_isolated_normal | Highest unaddressed wordline segment during a cycle, as a share of the rail, normal mode | at most 0.1 | fs_hot | 0.01714 | x rail | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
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
| select_quiet_coupled | Highest segment when PREB or a column select changes, coupling mode (0.1 of the 1.14 V rail) | at most 114 | tt vdd=1.14 | 1.111 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| select_quiet_coupled | Highest segment when PREB or a column select changes, coupling mode (0.1 of the 1.14 V rail) | at most 114 | ss_cold vdd=1.14 | 0.565 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| select_quiet_coupled | Highest segment when PREB or a column select changes, coupling mode (0.1 of the 1.14 V rail) | at most 114 | ff_hot vdd=1.14 | 0.963 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| select_quiet_coupled | Highest segment when PREB or a column select changes, coupling mode (0.1 of the 1.14 V rail) | at most 114 | sf_cold vdd=1.14 | 0.67 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| select_quiet_coupled | Highest segment when PREB or a column select changes, coupling mode (0.1 of the 1.14 V rail) | at most 114 | fs_hot vdd=1.14 | 1.493 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| rw_coupled_own_vdd | Coupling mode at the corner's own vdd (1.2 V tt, 1.26 V ff_hot), 5 MHz: words of 16 written and read back | at least 16 | tt | 16 | words | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| rw_coupled_own_vdd | Coupling mode at the corner's own vdd (1.2 V tt, 1.26 V ff_hot), 5 MHz: words of 16 written and read back | at least 16 | ff_hot | 16 | words | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| split_at_sae_coupled | Least data-line split at SAE (half the rail), coupling mode, drawn column, pair 7, both polarities | at least 100 | tt vdd=1.14 | 372.06 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| split_at_sae_coupled | Least data-line split at SAE (half the rail), coupling mode, drawn column, pair 7, both polarities | at least 100 | ss_cold vdd=1.14 | 614.29 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| split_at_sae_coupled | Least data-line split at SAE (half the rail), coupling mode, drawn column, pair 7, both polarities | at least 100 | ff_hot vdd=1.14 | 290.62 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| split_at_sae_coupled | Least data-line split at SAE (half the rail), coupling mode, drawn column, pair 7, both polarities | at least 100 | sf_cold vdd=1.14 | 1045.4 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| split_at_sae_coupled | Least data-line split at SAE (half the rail), coupling mode, drawn column, pair 7, both polarities | at least 100 | fs_hot vdd=1.14 | 270.95 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| split_at_sae_normal | Least data-line split at SAE (half the rail), normal mode at vddn, drawn column, row 15, both polarities | at least 100 | tt | 344.1 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| split_at_sae_normal | Least data-line split at SAE (half the rail), normal mode at vddn, drawn column, row 15, both polarities | at least 100 | ss_cold | 318.63 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| split_at_sae_normal | Least data-line split at SAE (half the rail), normal mode at vddn, drawn column, row 15, both polarities | at least 100 | ff_hot | 380.35 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| split_at_sae_normal | Least data-line split at SAE (half the rail), normal mode at vddn, drawn column, row 15, both polarities | at least 100 | sf_cold | 416.03 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| split_at_sae_normal | Least data-line split at SAE (half the rail), normal mode at vddn, drawn column, row 15, both polarities | at least 100 | fs_hot | 306.33 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.98 V (the rail's upper end), mean - 3 sigma, every corner, with mismatch | at least 50 | tt, 3sigma of 50 samples | 168.96 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.98 V (the rail's upper end), mean - 3 sigma, every corner, with mismatch | at least 50 | tt, 3sigma of 50 samples | 234.25 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.98 V (the rail's upper end), mean - 3 sigma, every corner, with mismatch | at least 50 | ss_cold, 3sigma of 50 samples | 219.22 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.98 V (the rail's upper end), mean - 3 sigma, every corner, with mismatch | at least 50 | ss_cold, 3sigma of 50 samples | 283.48 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.98 V (the rail's upper end), mean - 3 sigma, every corner, with mismatch | at least 50 | ff_hot, 3sigma of 50 samples | 106.81 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.98 V (the rail's upper end), mean - 3 sigma, every corner, with mismatch | at least 50 | ff_hot, 3sigma of 50 samples | 173.17 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.98 V (the rail's upper end), mean - 3 sigma, every corner, with mismatch | at least 50 | sf_cold, 3sigma of 50 samples | 139.19 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.98 V (the rail's upper end), mean - 3 sigma, every corner, with mismatch | at least 50 | sf_cold, 3sigma of 50 samples | 203.9 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.98 V (the rail's upper end), mean - 3 sigma, every corner, with mismatch | at least 50 | fs_hot, 3sigma of 50 samples | 189.13 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal | Normal-mode read SNM of one cell at vddn 1.98 V (the rail's upper end), mean - 3 sigma, every corner, with mismatch | at least 50 | fs_hot, 3sigma of 50 samples | 255.39 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal_low | Normal-mode read SNM of one cell at vddn 1.62 V (the rail's lower end), mean - 3 sigma, every corner, with mismatch | at least 50 | tt, 3sigma of 50 samples | 181.27 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal_low | Normal-mode read SNM of one cell at vddn 1.62 V (the rail's lower end), mean - 3 sigma, every corner, with mismatch | at least 50 | tt, 3sigma of 50 samples | 239.73 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal_low | Normal-mode read SNM of one cell at vddn 1.62 V (the rail's lower end), mean - 3 sigma, every corner, with mismatch | at least 50 | ss_cold, 3sigma of 50 samples | 219.94 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal_low | Normal-mode read SNM of one cell at vddn 1.62 V (the rail's lower end), mean - 3 sigma, every corner, with mismatch | at least 50 | ss_cold, 3sigma of 50 samples | 277.48 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal_low | Normal-mode read SNM of one cell at vddn 1.62 V (the rail's lower end), mean - 3 sigma, every corner, with mismatch | at least 50 | ff_hot, 3sigma of 50 samples | 130.79 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal_low | Normal-mode read SNM of one cell at vddn 1.62 V (the rail's lower end), mean - 3 sigma, every corner, with mismatch | at least 50 | ff_hot, 3sigma of 50 samples | 190.92 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal_low | Normal-mode read SNM of one cell at vddn 1.62 V (the rail's lower end), mean - 3 sigma, every corner, with mismatch | at least 50 | sf_cold, 3sigma of 50 samples | 148.07 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal_low | Normal-mode read SNM of one cell at vddn 1.62 V (the rail's lower end), mean - 3 sigma, every corner, with mismatch | at least 50 | sf_cold, 3sigma of 50 samples | 204.26 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal_low | Normal-mode read SNM of one cell at vddn 1.62 V (the rail's lower end), mean - 3 sigma, every corner, with mismatch | at least 50 | fs_hot, 3sigma of 50 samples | 205.69 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| rsnm_normal_low | Normal-mode read SNM of one cell at vddn 1.62 V (the rail's lower end), mean - 3 sigma, every corner, with mismatch | at least 50 | fs_hot, 3sigma of 50 samples | 266.49 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met | run 1 |
| sa_offset | Data-line split that the sense amplifier needs at SAE to read both values (slice 0 with its real data lines), mean + 3 sigma, every corner, with mismatch | at most 50 | tt vdd=1.14, 3sigma of 50 samples | -8.7044 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| sa_offset | Data-line split that the sense amplifier needs at SAE to read both values (slice 0 with its real data lines), mean + 3 sigma, every corner, with mismatch | at most 50 | tt vdd=1.14, 3sigma of 50 samples | 20.76 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| sa_offset | Data-line split that the sense amplifier needs at SAE to read both values (slice 0 with its real data lines), mean + 3 sigma, every corner, with mismatch | at most 50 | ss_cold vdd=1.14, 3sigma of 50 samples | -8.7474 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| sa_offset | Data-line split that the sense amplifier needs at SAE to read both values (slice 0 with its real data lines), mean + 3 sigma, every corner, with mismatch | at most 50 | ss_cold vdd=1.14, 3sigma of 50 samples | 19.633 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| sa_offset | Data-line split that the sense amplifier needs at SAE to read both values (slice 0 with its real data lines), mean + 3 sigma, every corner, with mismatch | at most 50 | ff_hot vdd=1.14, 3sigma of 50 samples | -9.7545 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| sa_offset | Data-line split that the sense amplifier needs at SAE to read both values (slice 0 with its real data lines), mean + 3 sigma, every corner, with mismatch | at most 50 | ff_hot vdd=1.14, 3sigma of 50 samples | 23.004 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| sa_offset | Data-line split that the sense amplifier needs at SAE to read both values (slice 0 with its real data lines), mean + 3 sigma, every corner, with mismatch | at most 50 | sf_cold vdd=1.14, 3sigma of 50 samples | -8.0697 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| sa_offset | Data-line split that the sense amplifier needs at SAE to read both values (slice 0 with its real data lines), mean + 3 sigma, every corner, with mismatch | at most 50 | sf_cold vdd=1.14, 3sigma of 50 samples | 19.237 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| sa_offset | Data-line split that the sense amplifier needs at SAE to read both values (slice 0 with its real data lines), mean + 3 sigma, every corner, with mismatch | at most 50 | fs_hot vdd=1.14, 3sigma of 50 samples | -9.147 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| sa_offset | Data-line split that the sense amplifier needs at SAE to read both values (slice 0 with its real data lines), mean + 3 sigma, every corner, with mismatch | at most 50 | fs_hot vdd=1.14, 3sigma of 50 samples | 21.622 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 1 | 3.8598 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 2 | 3.792 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 3 | 4.0138 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 4 | 4.0356 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 5 | 3.8309 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 6 | 3.6998 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 7 | 3.9837 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 8 | 3.5947 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 9 | 4.0038 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 10 | 3.6433 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 11 | 4.011 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 12 | 4.0082 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 13 | 3.6101 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 14 | 3.9273 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 15 | 3.9805 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 16 | 4.1081 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 17 | 3.7596 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 18 | 3.8594 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 19 | 3.9672 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 20 | 4.1802 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 21 | 3.7727 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 22 | 3.623 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 23 | 3.6284 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 24 | 3.7832 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 25 | 4.014 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 26 | 3.8815 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 27 | 3.9618 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 28 | 4.0111 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 29 | 4.1416 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 30 | 3.8718 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 31 | 3.5519 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 32 | 3.7935 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 33 | 3.7865 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 34 | 3.9335 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 35 | 4.2371 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 36 | 4.029 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 37 | 3.955 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 38 | 3.8029 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 39 | 3.8394 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 40 | 3.7422 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 41 | 3.7522 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 42 | 4.2062 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 43 | 4.0112 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 44 | 3.8216 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 45 | 3.6191 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 46 | 3.9022 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 47 | 3.6357 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 48 | 3.5978 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 49 | 4.0023 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | tt vdd=1.14 sample 50 | 3.5099 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 1 | 2.776 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 2 | 2.7161 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 3 | 2.9055 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 4 | 2.9256 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 5 | 2.7537 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 6 | 2.6446 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 7 | 2.8827 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 8 | 2.5556 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 9 | 2.9004 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 10 | 2.5916 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 11 | 2.908 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 12 | 2.9049 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 13 | 2.5708 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 14 | 2.8355 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 15 | 2.8835 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 16 | 2.9916 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 17 | 2.6937 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 18 | 2.7792 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 19 | 2.8693 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 20 | 3.051 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 21 | 2.7033 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 22 | 2.5769 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 23 | 2.5801 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 24 | 2.7146 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 25 | 2.909 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 26 | 2.7975 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 27 | 2.8652 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 28 | 2.9059 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 29 | 3.0191 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 30 | 2.7914 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 31 | 2.5209 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 32 | 2.7229 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 33 | 2.716 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 34 | 2.8397 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 35 | 3.1013 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 36 | 2.9234 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 37 | 2.8601 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 38 | 2.7298 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 39 | 2.7626 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 40 | 2.6759 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 41 | 2.686 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 42 | 3.0755 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 43 | 2.9051 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 44 | 2.7458 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 45 | 2.5762 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 46 | 2.814 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 47 | 2.5891 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 48 | 2.5571 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 49 | 2.9003 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ss_cold vdd=1.14 sample 50 | 2.4817 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 1 | 6.1545 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 2 | 6.0958 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 3 | 6.3703 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 4 | 6.3794 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 5 | 6.1192 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 6 | 5.9451 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 7 | 6.3083 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 8 | 5.7954 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 9 | 6.325 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 10 | 5.9035 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 11 | 6.3766 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 12 | 6.3403 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 13 | 5.8158 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 14 | 6.2373 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 15 | 6.2949 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 16 | 6.4448 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 17 | 6.0322 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 18 | 6.1518 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 19 | 6.2958 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 20 | 6.5592 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 21 | 6.0657 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 22 | 5.8524 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 23 | 5.8611 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 24 | 6.0519 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 25 | 6.3585 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 26 | 6.1935 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 27 | 6.2707 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 28 | 6.3536 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 29 | 6.5115 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 30 | 6.1623 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 31 | 5.7419 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 32 | 6.0567 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 33 | 6.0573 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 34 | 6.2438 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 35 | 6.6443 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 36 | 6.3594 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 37 | 6.2838 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 38 | 6.0739 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 39 | 6.1368 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 40 | 6.0255 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 41 | 6.0231 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 42 | 6.6086 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 43 | 6.3621 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 44 | 6.1081 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 45 | 5.8346 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 46 | 6.2049 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 47 | 5.863 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 48 | 5.8134 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 49 | 6.336 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | ff_hot vdd=1.14 sample 50 | 5.7127 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 1 | 1.2819 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 2 | 1.2216 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 3 | 1.3404 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 4 | 1.3803 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 5 | 1.2745 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 6 | 1.2276 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 7 | 1.356 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 8 | 1.1874 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 9 | 1.3679 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 10 | 1.1556 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 11 | 1.2994 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 12 | 1.3507 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 13 | 1.1942 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 14 | 1.31 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 15 | 1.3552 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 16 | 1.4357 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 17 | 1.2339 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 18 | 1.2937 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 19 | 1.3209 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 20 | 1.4361 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 21 | 1.2199 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 22 | 1.1745 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 23 | 1.175 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 24 | 1.2558 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 25 | 1.3479 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 26 | 1.2789 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 27 | 1.3596 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 28 | 1.3422 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 29 | 1.4323 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 30 | 1.2916 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 31 | 1.1707 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 32 | 1.2827 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 33 | 1.2644 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 34 | 1.3273 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 35 | 1.445 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 36 | 1.3864 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 37 | 1.3068 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 38 | 1.2793 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 39 | 1.2671 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 40 | 1.2318 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 41 | 1.2258 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 42 | 1.4292 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 43 | 1.3332 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 44 | 1.249 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 45 | 1.1932 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 46 | 1.3111 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 47 | 1.1896 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 48 | 1.1775 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 49 | 1.3404 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | sf_cold vdd=1.14 sample 50 | 1.1168 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 1 | 9.8671 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 2 | 9.9162 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 3 | 10.256 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 4 | 10.128 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 5 | 9.7927 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 6 | 9.4691 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 7 | 10.027 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 8 | 9.1823 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 9 | 10.046 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 10 | 9.6188 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 11 | 10.502 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 12 | 10.174 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 13 | 9.2421 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 14 | 10.026 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 15 | 10.027 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 16 | 10.157 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 17 | 9.7018 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 18 | 9.823 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 19 | 10.153 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 20 | 10.484 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 21 | 9.8502 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 22 | 9.389 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 23 | 9.4144 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 24 | 9.6816 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 25 | 10.219 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 26 | 10.012 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 27 | 9.9072 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 28 | 10.233 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 29 | 10.346 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 30 | 9.8886 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 31 | 9.0975 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 32 | 9.5689 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 33 | 9.6444 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 34 | 9.9513 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 35 | 10.711 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 36 | 10.076 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 37 | 10.184 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 38 | 9.6299 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 39 | 9.8875 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 40 | 9.6313 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 41 | 9.7047 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 42 | 10.665 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 43 | 10.287 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 44 | 9.8894 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 45 | 9.2777 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 46 | 9.9066 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 47 | 9.3766 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 48 | 9.2685 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 49 | 10.208 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| write_trip | Bitline driven low by the write driver and mux leg against a coupled pair's two pull-ups (pair held), coupling mode, 1.14 V, every corner, with mismatch | at most 100 | fs_hot vdd=1.14 sample 50 | 9.2191 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| model_split_at_sae | Real-number model's data-line split at SAE at the corner's rail, drawn column, pair 7, from the block benches | at least 100 | tt | 465.95 | mV | command (model_read) | met on the schematic | run 1 |
| model_split_at_sae | Real-number model's data-line split at SAE at the corner's rail, drawn column, pair 7, from the block benches | at least 100 | ss_cold | 534.68 | mV | command (model_read) | met on the schematic | run 1 |
| model_split_at_sae | Real-number model's data-line split at SAE at the corner's rail, drawn column, pair 7, from the block benches | at least 100 | ff_hot | 436.18 | mV | command (model_read) | met on the schematic | run 1 |
| model_split_at_sae | Real-number model's data-line split at SAE at the corner's rail, drawn column, pair 7, from the block benches | at least 100 | sf_cold | 846.68 | mV | command (model_read) | met on the schematic | run 1 |
| model_split_at_sae | Real-number model's data-line split at SAE at the corner's rail, drawn column, pair 7, from the block benches | at least 100 | fs_hot | 333.9 | mV | command (model_read) | met on the schematic | run 1 |
| model_read_rail | Real-number model's lowest rail at which reads work at 5 MHz (split at SAE above the amplifier's need, SAE before CLK falls) | at most 1.14 | tt | 0.8079 | V | command (model_read) | met on the schematic | run 1 |
| model_read_rail | Real-number model's lowest rail at which reads work at 5 MHz (split at SAE above the amplifier's need, SAE before CLK falls) | at most 1.14 | ss_cold | 0.9364 | V | command (model_read) | met on the schematic | run 1 |
| model_read_rail | Real-number model's lowest rail at which reads work at 5 MHz (split at SAE above the amplifier's need, SAE before CLK falls) | at most 1.14 | ff_hot | 0.5628 | V | command (model_read) | met on the schematic | run 1 |
| model_read_rail | Real-number model's lowest rail at which reads work at 5 MHz (split at SAE above the amplifier's need, SAE before CLK falls) | at most 1.14 | sf_cold | 0.948 | V | command (model_read) | met on the schematic | run 1 |
| model_read_rail | Real-number model's lowest rail at which reads work at 5 MHz (split at SAE above the amplifier's need, SAE before CLK falls) | at most 1.14 | fs_hot | 0.7343 | V | command (model_read) | met on the schematic | run 1 |
| model_write_rail | Real-number model's lowest rail at which the coupled write flips the pair before CLK falls at 5 MHz | at most 1.14 | tt | 0.7923 | V | command (model_read) | met on the schematic | run 1 |
| model_write_rail | Real-number model's lowest rail at which the coupled write flips the pair before CLK falls at 5 MHz | at most 1.14 | ss_cold | 0.9262 | V | command (model_read) | met on the schematic | run 1 |
| model_write_rail | Real-number model's lowest rail at which the coupled write flips the pair before CLK falls at 5 MHz | at most 1.14 | ff_hot | 0.5373 | V | command (model_read) | met on the schematic | run 1 |
| model_write_rail | Real-number model's lowest rail at which the coupled write flips the pair before CLK falls at 5 MHz | at most 1.14 | sf_cold | 0.9364 | V | command (model_read) | met on the schematic | run 1 |
| model_write_rail | Real-number model's lowest rail at which the coupled write flips the pair before CLK falls at 5 MHz | at most 1.14 | fs_hot | 0.7586 | V | command (model_read) | met on the schematic | run 1 |
| model_hold_rail | Real-number model's rail below which the coupled pair loses its word (hold margin zero, nominal) | at most 0.7 | tt | 0.3689 | V | command (model_read) | met on the schematic | run 1 |
| model_hold_rail | Real-number model's rail below which the coupled pair loses its word (hold margin zero, nominal) | at most 0.7 | ss_cold | 0.4749 | V | command (model_read) | met on the schematic | run 1 |
| model_hold_rail | Real-number model's rail below which the coupled pair loses its word (hold margin zero, nominal) | at most 0.7 | ff_hot | 0.3254 | V | command (model_read) | met on the schematic | run 1 |
| model_hold_rail | Real-number model's rail below which the coupled pair loses its word (hold margin zero, nominal) | at most 0.7 | sf_cold | 0.4833 | V | command (model_read) | met on the schematic | run 1 |
| model_hold_rail | Real-number model's rail below which the coupled pair loses its word (hold margin zero, nominal) | at most 0.7 | fs_hot | 0.2207 | V | command (model_read) | met on the schematic | run 1 |
| model_standby_ua | Real-number model's standby current: the blocks' leakage counted as the macro holds them | at most 1 | ff_hot | 0.02333 | uA | command (model_read) | met on the schematic | run 1 |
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
- Parts of the design review not met in full stand in the project's
  pending list (signoff/pending): the sense timing (SAE still fires well
  after the amplifier's need), the standby rule in the slices, and the
  margin ratio at three corner crossings (no row of the specification
  there). Every row of the sign-off is met.
