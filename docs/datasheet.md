# Eggtwin datasheet

Eggtwin is a 256-bit single-port SRAM macro in SKY130 (sky130A, nfet_01v8 and
pfet_01v8), the retention RAM of an always-on microcontroller. Its bitcell is
the 7T/14T coupling cell of *Processor Coupling Architecture for Aggressive
Voltage Scaling on Multicores* (section 2.1, Coupling SRAM): a 6T cell and one
NMOS link. With pin CL high the links of each pair of adjacent rows tie the
pair's storage nodes together, so that a read sees two pull-downs against one
access device; the macro then holds half as many words at a lower rail.

Every figure below names its view (schematic, extracted layout, or model) and
the run that made it. A line marked **TODO** is a figure that no run has given
yet.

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
| read access, CLK at 50 % to the last Q within 10 % of its rail, worst of both polarities, pair 7 of the drawn column | ss, 0 C, 1.14 V, coupling mode | 18.08 ns (Q rising; Q falling 16.13 ns); limit 20 ns | extracted column and bitcell, other blocks schematic; `python3 scripts/plots.py run access_ss_cold` (`signoff sim signoff/eggtwin.toml access --corner ss_cold --samples 0 --at vdd=1.0,1.07,1.14,1.2,1.26`) on the working tree at commit c07d48a, whose layout script had uncommitted changes |
| the same, against the rail | ss, 0 C | 66.87 ns at 1.0 V, 31.16 ns at 1.07 V, 18.08 ns at 1.14 V, 13.49 ns at 1.2 V, 10.06 ns at 1.26 V; every read correct | the same run; `docs/img/access_vs_vdd.png` |
| read access | tt, 1.2 V, normal and coupling mode | **TODO**: from the next sign-off run | |
| setup and hold of CE, WE, A, D to CLK rise | every corner | **TODO**: not characterised; the controller launches them at CLK fall (half a cycle of setup and of hold) | |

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
| 0 C | 10.1 nA | 2.1 nA | 0.9 nA | 3.9 nA | 3.3 nA |
| 27 C | 21.0 nA | 2.6 nA | 1.1 nA | 1.3 nA | 15.9 nA |
| 70 C | 148.3 nA | 8.8 nA | 2.6 nA | 4.1 nA | 132.8 nA |

Limit 1 uA at ff, 1.26 V, 70 C; stretch 300 nA. View: schematic. Run:
`python3 scripts/plots.py run standby_ff` (`signoff sim signoff/eggtwin.toml
standby --corner ff_hot --samples 0 --schematic --at temp=0,27,70 -j 1`) on
the working tree between commits bd6b5f9 and 85c9b99, whose sense-amplifier
sheet then held
uncommitted changes in progress (output buffer PMOS 1.0 um and latch PMOS
1.68 um in place of 0.42 and 0.84 um). The slices, which carry the sense
amplifiers and write drivers, dominate at 70 C: 132.8 nA here against 77 nA
with the committed sizes (the project's earlier standby run). **TODO**: run
again once the sense amplifier's sizes are committed.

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
stopped), with the bench and stimulus of commit 85c9b99; the working tree
then held uncommitted changes to the sense-amplifier sheet and the layout
script (work in progress), which the run may have seen. Pairs 0 to 3 of word group 0
(bit 0 in the drawn column's slice):

| step | pairs 0 and 1 (rows alike) | pairs 2 and 3 (rows unlike: 0101 / 1010 and 1010 / 0101) |
|---|---|---|
| normal mode, 1.8 V, before | 4 of 4 rows read correctly | 4 of 4 rows read correctly |
| CL rises, rail 1.8 to 1.2 V; read in coupling mode | 2 of 2 words kept | read 0000 and 0001: neither row's word; each column's pair settles on its own |
| CL falls, rail 1.2 to 1.8 V; both rows read | 4 of 4 rows hold the pair's word | both rows of each pair read alike (0000, 0001), the word the pair took in coupling mode |

Right after CL rises, the linked BL-side nodes of an unlike pair in the drawn
column sat at 0.41 V (pair 2) and 0.43 V (pair 3), near the cells' trip
point, until the first access; after it they were at a rail. So an unlike
pair can rest near its trip point for as long as the clock is stopped: its
word is undefined until rewritten, and its cells draw crowbar current
meanwhile (not measured here). This was one run at one corner without
mismatch; other corners were not run.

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

## Area

| item | area | view, run |
|---|---|---|
| bitcell (7T) | 22.02 um2 (4.70 x 4.685 um) | drawn layout (layout/eggtwin_colio.tcl); `signoff run signoff/column.toml --only lvs` |
| critical column (16 cells, precharge, mux leg, write driver, sense amplifier) | 2182 um2 in CI of commit ead35a4; 2193.4 um2 in a run of `signoff run signoff/column.toml --only lvs` on a layout being redrawn in the working tree | drawn layout |
| macro | **TODO**: only the critical column is drawn; the macro's area is not known | |

## Results of the sign-off

The rows of the sign-off, every corner and point, generated from the
sign-off's values (`scripts/datasheet.py`). The block below is made from
single-bench runs of `signoff sim` while this datasheet was written;
**TODO**: generate it again from a whole `signoff run` of both configurations
(build/signoff/eggtwin and build/signoff/column):

    python3 scripts/datasheet.py \
      --source build/signoff/eggtwin signoff/eggtwin.toml "signoff run signoff/eggtwin.toml, commit ..." \
      --source build/signoff/column signoff/column.toml "signoff run signoff/column.toml, commit ..."

In run 1 the rail was swept (--at vdd=...), so signoff judged every point of
the sweep against each row's limit; the specification states access_ns at
1.14 V only, where it is met (18.08 ns). A row's status is the one of the run
that the line names, not the sign-off's verdict.

<!-- results: begin -->
Generated by scripts/datasheet.py from the sign-off's values; do not edit this block by hand.
Runs:
- run 1: signoff sim signoff/eggtwin.toml access --corner ss_cold --samples 0 --at vdd=1.0,1.07,1.14,1.2,1.26 (working tree at commit c07d48a) (`build/plots/access_ss_cold/spec/values.csv`, configuration `signoff/eggtwin.toml`)
- run 2: signoff sim signoff/eggtwin.toml rsnm --corner tt --samples 0 --at vdd=1.2 (working tree at commit bd6b5f9) (`build/plots/rsnm_tt/spec/values.csv`, configuration `signoff/eggtwin.toml`)
- run 3: signoff sim signoff/eggtwin.toml standby --corner ff_hot --samples 0 --schematic --at temp=0,27,70 -j 1 (working tree between commits bd6b5f9 and 85c9b99, sense-amplifier sizes in progress) (`build/plots/standby_ff/spec/values.csv`, configuration `signoff/eggtwin.toml`)

| row | what | limit | corner and point | value | unit | view | row's status | run |
|---|---|---|---|---|---|---|---|---|
| access_ns | Coupling-mode read access, clock edge to valid output, slow, 1.14 V, 0 C | at most 20 | ss_cold vdd=1.0 | 66.869 | ns | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | missed on the schematic | run 1 |
| access_ns | Coupling-mode read access, clock edge to valid output, slow, 1.14 V, 0 C | at most 20 | ss_cold vdd=1.07 | 31.156 | ns | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | missed on the schematic | run 1 |
| access_ns | Coupling-mode read access, clock edge to valid output, slow, 1.14 V, 0 C | at most 20 | ss_cold vdd=1.14 | 18.077 | ns | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | missed on the schematic | run 1 |
| access_ns | Coupling-mode read access, clock edge to valid output, slow, 1.14 V, 0 C | at most 20 | ss_cold vdd=1.2 | 13.493 | ns | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | missed on the schematic | run 1 |
| access_ns | Coupling-mode read access, clock edge to valid output, slow, 1.14 V, 0 C | at most 20 | ss_cold vdd=1.26 | 10.064 | ns | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | missed on the schematic | run 1 |
| read_1v0 | Coupling-mode read at 1.0 V, slow, 0 C (stretch) | at least 1 | ss_cold vdd=1.0 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic (stretch) | run 1 |
| read_1v0 | Coupling-mode read at 1.0 V, slow, 0 C (stretch) | at least 1 | ss_cold vdd=1.07 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic (stretch) | run 1 |
| read_1v0 | Coupling-mode read at 1.0 V, slow, 0 C (stretch) | at least 1 | ss_cold vdd=1.14 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic (stretch) | run 1 |
| read_1v0 | Coupling-mode read at 1.0 V, slow, 0 C (stretch) | at least 1 | ss_cold vdd=1.2 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic (stretch) | run 1 |
| read_1v0 | Coupling-mode read at 1.0 V, slow, 0 C (stretch) | at least 1 | ss_cold vdd=1.26 | 1 | pass | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic (stretch) | run 1 |
| split_at_sae_coupled | Least data-line split at SAE (half the rail), coupling mode, drawn column, pair 7, both polarities | at least 100 | ss_cold vdd=1.0 | 971.19 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| split_at_sae_coupled | Least data-line split at SAE (half the rail), coupling mode, drawn column, pair 7, both polarities | at least 100 | ss_cold vdd=1.07 | 447.63 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| split_at_sae_coupled | Least data-line split at SAE (half the rail), coupling mode, drawn column, pair 7, both polarities | at least 100 | ss_cold vdd=1.14 | 1040.8 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| split_at_sae_coupled | Least data-line split at SAE (half the rail), coupling mode, drawn column, pair 7, both polarities | at least 100 | ss_cold vdd=1.2 | 958.07 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| split_at_sae_coupled | Least data-line split at SAE (half the rail), coupling mode, drawn column, pair 7, both polarities | at least 100 | ss_cold vdd=1.26 | 1054.5 | mV | extracted (eggtwin_bitcell, eggtwin_colio; other cells schematic) | met on the schematic | run 1 |
| margin_ratio | Coupling-mode read SNM over the same cell's normal-mode read SNM, 1.2 V, typical | at least 1.2 | tt vdd=1.2 | 1.2292 | x | extracted (eggtwin_bitcell; other cells schematic) | met | run 2 |
| standby_ua | Macro standby current, coupling mode, clock stopped, fast, 1.26 V, 70 C | at most 1 | ff_hot temp=0.0 | 0.010107 | uA | schematic | met on the schematic | run 3 |
| standby_ua | Macro standby current, coupling mode, clock stopped, fast, 1.26 V, 70 C | at most 1 | ff_hot temp=27.0 | 0.020973 | uA | schematic | met on the schematic | run 3 |
| standby_ua | Macro standby current, coupling mode, clock stopped, fast, 1.26 V, 70 C | at most 1 | ff_hot temp=70.0 | 0.14826 | uA | schematic | met on the schematic | run 3 |
| standby_300na | Macro standby current, stretch bound (stretch) | at most 0.3 | ff_hot temp=0.0 | 0.010107 | uA | schematic | met on the schematic (stretch) | run 3 |
| standby_300na | Macro standby current, stretch bound (stretch) | at most 0.3 | ff_hot temp=27.0 | 0.020973 | uA | schematic | met on the schematic (stretch) | run 3 |
| standby_300na | Macro standby current, stretch bound (stretch) | at most 0.3 | ff_hot temp=70.0 | 0.14826 | uA | schematic | met on the schematic (stretch) | run 3 |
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
- Rows that are not met or not built yet stand in the project's pending list
  (signoff/pending), among them the sense amplifier's offset on the drawn
  column (sa_offset) and the sense timing.
