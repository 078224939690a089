# Design failures

Each failure met while building the macro, with its cause and its fix. Figures
name their run; up to the drawn column they are schematic simulations, and
from there each note says where the drawn column is extracted.

## Read margin ratio 1.14 with the planned cell
- Seen: rsnm at tt, 1.2 V (`signoff sim signoff/eggtwin.toml rsnm`), cell
  ratio 1.5 (pull-down 0.64 um, access 0.42 um), link 1.5 um, pull-up
  0.42/0.25 um: coupled 291 mV, normal 254 mV, ratio 1.145 (limit 1.2).
- Cause: the read disturb of this cell is small (the '0' node rises to 0.11 V
  at 1.2 V), so the read margin sits near its ceiling and a larger pull-down
  ratio hardly moves it; widening the pull-down or the link changed the ratio
  by under 0.01 (pull-down 0.42 to 0.64 um, link 1.5 to 3.0 um). The margin is
  set by the access device and the pull-up against the pull-down in the
  inverter's transition.
- Fix: a weak pull-up (0.42/1.5 um) and an access device wider than the
  pull-down (1.0 um against 0.84 um). The pair then has two inverters against
  one access device where the single cell has one: ratio 1.254 at tt, 1.2 V.

## Coupled read margin at sf, 0 C below 50 mV with mismatch
- Seen: rsnm_coupled with 50 samples, cell 0.6 um access and 0.42 um
  pull-down: mean - 3 sigma 46.9 mV at sf_cold, 1.14 V (sigma 24 mV).
- Cause: minimum-area access and pull-down devices; their threshold mismatch
  dominates the spread.
- Fix: twice the area for both (access 1.0 um, pull-down 0.84 um, the same
  ratio): 110.7 mV at sf_cold, the worst corner.

## Launch flip-flops' power-up state written into the macro
- Seen: first func_tt debug run: the macro's registers took CE = 1, WE = 1,
  A = 63 at the first clock edge, before any access was launched.
- Cause: the bench's launch flip-flops start from the operating point, where
  their slave latches can hold 1; the macro captured that at the first edge.
- Fix: two idle cycles at the start of every macro bench (benches/stimulus.py).

## High-side data line left at a threshold below the rail in a write
- Seen: func_tt debug run at tt, 1.8 V: writing a 1 into a cell that held 0,
  BL and DL settled at 1.0 V for the rest of the high phase.
- Cause: the write driver only pulled the low side; the high side floated
  (precharge off), the cell's '0' discharged it before flipping, and the
  access device can lift it back only to a threshold below the rail.
- Fix: the write driver is two tri-state inverters: both data lines driven.

## Bench cost: the time step held at 0.1 ns
- Seen: func_tt with `.tran 0.1n`: 4 GB of memory and about 45 s a cycle.
- Cause: ngspice takes the print step as its largest time step, and the deck
  saved every node.
- Fix: `.tran 10n` (the sources' corners are breakpoints, so every edge is
  still resolved; the access time moved by 0.002 ns from 2 ns to 10 ns at tt),
  `.save` of the needed vectors only, and KLU (signoff's spice options):
  func_tt, 72 cycles of 50 ns at tt, in 419 s on one core (the clean-clone
  CI run of commit 16a2670).

## Operating point of the macro at ss, 0 C, 1.14 V
- Seen: the sign-off run's access and rw_coupled at ss_cold, 1.14 V took 24
  and 28 minutes, against under 2 and 5 at the other corners.
- Cause: ngspice's operating point failed there and fell back to dynamic gmin
  stepping, slow with 3,500 devices.
- Fix: every macro bench ramps its supply from 0 V in the first 4 ns, so the
  operating point is the trivial one; the cells' initial data stay in .ic.
  access at ss_cold: 105 s.

## Dummy segment's cells drew a read current every cycle
- Seen: energy bench, tt, 1.2 V: 2.5 pJ a read (limit 2), 1.3 pJ of it from
  the array's supply; the array supply drew 0.2 mA for the whole dummy pulse.
- Cause: the four cells that load the dummy segment had their bitlines tied
  to the rail, so each pulse drew a read current through them.
- Fix: the dummy cells' bitlines are their own nets. With the shorter timing
  paths below: 0.986 pJ.

## Access time close to its limit at ss, 0 C, 1.14 V
- Seen: access bench at ss_cold, 1.14 V: 18.9 ns (limit 20, target 10); the
  data line had fallen to 0 V long before SAE.
- Cause: long logic paths: four replica gates after the decode-ready XOR,
  WLEN through an AND4 and a buffer, SAE through an AND3, a NOR latch and a
  buffer; and a three-stage slow chain.
- Fix: replica of the decoder's own gates only (NOR2, NAND3), WLEN from a
  NAND4 and one inverter, a NAND set-reset latch that drives SAE itself, a
  two-stage slow chain: 14.0 ns, with the data-line split at SAE still the
  whole rail (1140 mV).

## The margin ratio's script stopped a run on a one-lobe cell
- Seen: the planted halved pull-down: one of 250 rsnm runs at sf_cold gave
  a normal-mode margin of 0 (a monostable cell), and the ratio's script
  exited with an error, so the run had no figures and the fault's row could
  not fail by its value.
- Cause: scripts/snm.py treated a zero denominator as bad input.
- Fix: the ratio is printed as inf (not a finite number), so a row that
  reads it fails while the run's other figures stand.

## Supply currents not found under ngspice's hsa behaviour
- Seen: energy bench: `no such vector as 'i(xb.vma)'`.
- Cause: with `ngbehavior=hsa` (signoff's start-up file) a source inside a
  subcircuit is named v.xb.vma.
- Fix: the decks measure i(v.xb.vma) and its siblings.

## Normal-mode read margin at 1.98 V below 50 mV with mismatch
- Seen: rsnm_normal (one cell, CL low, at vddn) with 50 samples, cell
  ratio 0.84 (access 1.0 um, pull-down 0.84 um): mean - 3 sigma 20.2 mV at
  ff_hot, 1.98 V (`signoff sim signoff/eggtwin.toml rsnm_normal --corner
  ff_hot --at vddn=1.98`).
- Cause: the access device wider than the pull-down, chosen for the margin
  ratio at 1.2 V; at the top of the normal-mode rail, with fast NMOS and
  hot, the read disturb of the single cell eats its margin.
- Fix: pull-down 1.12 um (cell ratio 1.12): 100.6 mV at ff_hot, 1.98 V, the
  worst of the five corners at 1.62 and 1.98 V; margin_ratio 1.229 at tt,
  1.2 V; rsnm_coupled 135.9 mV at sf_cold (`signoff sim
  signoff/eggtwin.toml rsnm rsnm_normal`, schematic, 50 samples).

## The planted halved pull-down no longer failed rsnm_coupled
- Seen: the cell with 0.56 um pull-downs (half of 1.12 um): rsnm_coupled
  62.6 mV at sf_cold (mean - 3 sigma, 50 samples), above its 50 mV floor.
- Cause: the coupled pair has two pull-downs against one access device, so
  half of the re-sized pull-down still holds it.
- Fix: the fault is aimed at rsnm_normal, which it fails at 9 of the 20
  corner and rail points (worst -50.7 mV at sf_cold, 1.98 V).

## The read-back benches passed with a driver that cannot write 0
- Seen: tests/faults/write_one_only.patch (a write driver whose D = 0 drives
  neither data line) applied to a copy of commit cf3aae8's tree: rw_coupled
  reads back 0 of 16 at tt (1.14 V and 1.2 V) and rw_normal 0 of 16 at tt,
  every word read as 1111; the same copy without the patch reads 16 of 16 in
  both (schematic, `signoff sim signoff/eggtwin.toml rw_coupled --corner tt`
  and `... rw_normal --corner tt`). Before the fix every cell started with
  0 on its BL-side node and each address was written once, so no bit went
  from 1 to 0 and such a driver read back 16 of 16.
- Cause: the stimulus' initial data was the same in every bench and every
  cell, and no address was written twice.
- Fix: benches/stimulus.py follows the array through each bench and starts
  every cell at the complement of its first write (pairs alike in coupling
  mode); retention's two pairs likewise; every read's word differs from the
  one before it in every bit (tests/test_stimulus.py checks both).

## The drawn column's ports were labelled off their tracks
- Seen: the first LVS of eggtwin_colio (`signoff run signoff/column.toml
  --only drc,lvs,pex`): port PREB lacked its 6 pfet_01v8 gates, CSEL,
  CSELB, DL and DLB likewise; 88 nets in the layout, 79 in the schematic.
- Cause: the script put every port label at one fixed x, left of where most
  of the periphery's metal-2 tracks begin, so the labels lay on no metal.
- Fix: each port is labelled at the left end of the first track of its net,
  and the script stops if a port has no track; LVS matches.

## The re-sized pull-down broke the drawn bitcell's DRC
- Seen: with the pull-down at 1.12 um (from 0.84), `signoff run
  signoff/column.toml --only drc,lvs,pex`: li.3 (KLayout and Magic) at the
  VSS contact and poly.4 at both access gates, in the bitcell and 32 times
  in the column.
- Cause: the pull-down diffusion, now taller than the access devices', came
  within 0.055 um of the access gates above their diffusion, and the VSS
  contact's li reached up towards the cross-coupling pad of MD2.
- Fix: above the access devices' height the pull-down diffusion keeps only
  the gates' 0.25 um overhang; the VSS contact's li takes its enclosure
  along x. DRC clean, LVS match; the drawing follows the sizes at the top
  of layout/eggtwin_colio.tcl.

## Access at ss_cold missed 20 ns with the drawn column
- Seen: `signoff sim signoff/eggtwin.toml access --corner ss_cold` with the
  extracted column: 20.63 ns (rising Q0, the drawn slice; the three
  schematic slices' Q at 14.8 ns after CLK, SAE at 11.6 ns). Extracted wire
  capacitance of the sense amplifier's output stage: ON1 and ON2 12 fF, L1
  9 fF, O1 6 fF, QI 7 fF.
- Cause: the output buffers, NOR latch and output buffer lay in one 24 um
  row, so their tracks ran 12 to 17 um, with ON1 beside ON2 and L1 beside
  L2 (nets that swing apart) on neighbouring tracks; L1 rises through two
  0.84 um PMOS in series at ss.
- Fix: the output stage in two rows (PMOS over NMOS, each device above its
  counterpart) under the latch, each shared net dropping at one of its own
  gates; the latch NMOS beside the input pair on A and B; no complementary
  nets on neighbouring tracks. With the sheet's current sense amplifier
  (input pair 3.0/0.3 um): ON1 and ON2 10.8 and 11.1 fF, L1 6.0 fF; access
  18.30 ns at ss_cold, 1.14 V (extracted column, same command).

## Sense amplifier read the last value again: 20 mV of history offset
- Seen: sa_offset at ss_cold, 1.14 V, nominal (`signoff sim
  signoff/eggtwin.toml sa_offset --corner ss_cold --samples 0`): 20 mV of
  held split needed for either value, with the output latch starting
  opposite to it; with the latch starting at the value read, 4.8 mV read
  right.
- Cause: the NAND output latch sat on the StrongARM outputs ON1 and ON2,
  so its state loaded the two sides unequally.
- Fix: one equal inverter on each StrongARM output, and a NOR set-reset
  latch behind them: 2.6 and 3.6 mV nominal. With input pair 3/0.3 um and
  latch pairs 2/0.3 and 1.68/0.3 um: mean + 3 sigma of 50 samples 36.5 mV
  at sf_cold, the worst corner (schematic).

## Drawn sense amplifier: 92 mV of offset from its wiring
- Seen: sa_offset at tt, 1.14 V, nominal, with the extracted column (the
  layout of commit 48ce7f0): 91.9 mV needed to read 1, 0 to read 0; the
  schematic needs under 4 mV.
- Cause: unequal wiring inside the drawn amplifier: its nodes A and B carry
  5.95 and 4.97 fF, O1 and O2 5.24 and 4.05 fF, ON1 and ON2 10.83 and
  11.09 fF (the extracted netlist).
- Fix: the drawn amplifier's rows mirrored about one axis (the next three
  notes, attempts 2 and 3): 0.9 to 12.5 mV nominal at the five corners.

## Decoder and drivers leaked 0.186 uA in standby
- Seen: standby at ff_hot, 1.26 V, 70 C: decoder 0.186 of 0.241 uA.
- Cause: minimum-length pfet_01v8 off in standby with the full rail across
  them (7.3 nA/um off at ff, 70 C, 1.26 V).
- Fix: every PMOS of the predecoder, word select and delay chain a kit
  pfet_01v8_hvt (9.4 pA/um); the segment drivers' series pull-ups 2.0/0.18
  um (0.24 nA/um): decoder 0.0026 uA, total 0.092 uA (schematic, the
  circuit of this fix with a latch sized 1.26/0.64 um).

## Drawn sense amplifier: SAE beside one input and one drain node
- Seen: `signoff sim signoff/eggtwin.toml sa_offset --corner tt --samples 0`
  with the extracted column: 0 mV of split needed to read 0, 91.9 mV to
  read 1.
- Cause (part of it): in the amplifier's two metal-2 channels SAE ran on the
  track beside node A and beside DLB, and neither B nor DL had such a
  neighbour; SAE's rise kicked one half only.
- Fix, attempt 1: the channels' tracks in symmetric order (DL | A | ON1 and
  ON2 | B | DLB between supply tracks, SAE at the channel's edge): 56.2 mV,
  same command, still above the 50 mV bound. The unequal track lengths of
  A/B and O1/O2 are left; the row stays in signoff/pending.

## The planted halved pull-down stopped moving the extracted bitcell
- Seen: with the bitcell's layout key set, the patch that halves the
  pull-down in the schematic left rsnm_normal met (105.2 mV at ff_hot, 10
  samples, `signoff sim signoff/eggtwin.toml rsnm_normal --corner ff_hot
  --samples 10` on a patched copy).
- Cause: the benches simulate the bitcell's extracted layout, which the
  schematic patch does not touch.
- Fix: the planted slip is made in the layout script's size table too
  (build = "make netlist layout"); the patched copy then gives -15.4 mV.

## A redrawn sheet tied a net to a rail through a body label
- Seen: after the sense amplifier's sheet was drawn with wires, its netlist
  compared with the old one (lines sorted) showed MIV2P, MIV2N, MLP1 and MLN1
  on VSS in place of O2; a net name placed beside its wire had left O2
  unnamed (net1), and xschem ended with an error.
- Cause: the wire from the second output buffer to the latch ran through the
  end of MIV2N's body stub, where the label VSS sits, so O2 joined VSS; the
  name O2 was 20 units off the wire.
- Fix: O2 routed clear of the body stubs and its name put on the wire; the
  netlist is again byte for byte the old one, and the column's LVS matches
  (`signoff run signoff/column.toml --only lvs`).

## Drawn sense amplifier: rows and drops not about one axis (attempt 2)
- Seen: after attempt 1, 56.2 mV to read 1 at tt (extracted column); the
  extraction gave A 6.11 and B 5.95 fF, ON1 11.31 and ON2 11.97 fF, ON1-SAE
  0.68 fF against ON2-SAE 0.28 fF.
- Cause: the amplifier's NMOS row sat 4 um left of its PMOS row's axis, and
  the metal-3 drops (SAE, ON1, A, ON2, B) were in one row of increasing x,
  so SAE lay beside ON1 and the two halves' tracks had unequal lengths.
- Fix: row D moved under row C's axis, the drops mirrored about it
  (ON1 | ON2, A | B, DL | DLB, VDDS outside each data line, SAE and PREB
  outermost), the DL-DLB equaliser moved to the write-driver row, A's and
  ON1's tracks trimmed to their mirror images' load: A 5.57 / B 5.60 fF,
  ON1 11.68 / ON2 11.73 fF.

## Drawn sense amplifier could not read 1 at sf, 0 C within its window
- Seen: `signoff sim signoff/eggtwin.toml sa_offset --corner sf_cold
  --samples 0` (extracted column): 1962 mV, i.e. no read of 1 even on the
  full pulse; the waves: the amplifier decided at 4.6 ns, O1 took 1.5 ns to
  rise through its 0.42 um PMOS, and the NOR latch's series PMOS raised L1
  after 8 ns. With a 12.6 ns window both values read on 1.1 mV.
- Cause: the output path (buffer, NOR set-reset latch, two inverters: five
  gates to raise Q, three of them PMOS pull-ups) with the drawn wiring
  (O1 5.2 fF, L1 6 to 9 fF) at slow PMOS and 1.14 V.
- Fix: the buffers' PMOS 1.0 um, and the NOR latch replaced by drivers
  straight from the buffers (O1 through one inverter to a 2 um PMOS, O2 to a
  1 um NMOS) with a keeper on Q behind them (attempt 3); access at ss_cold,
  1.14 V 18.08 -> 15.20 ns.

## Drawn sense amplifier hung near mid-rail at 1.14 V, 0 C
- Seen: sa_offset at sf_cold with the output path fixed: 52 / 60 mV to read
  0 / 1 (extracted); the waves on a small split: ON1 and ON2 at 0.6 and 0.5 V
  for over 5 ns after SAE.
- Cause: with ON1 and ON2 near mid-rail, the cross-coupled PMOS (1.68/0.3
  um, slow PMOS, 0 C) are below threshold and only the NMOS pair regenerates.
- Fix: MP1 and MP2 kit low-threshold PMOS (1.68/0.35 um, with low-threshold
  dummies); 23.4 mV at sf_cold, nominal. In standby both sides sit at the
  rail, so they do not leak.

## A PREB drop beside DLB alone kicked the data lines 20 mV apart
- Seen: with no wordline pulse the data lines sat at 1.18 and 1.20 V at SAE
  (sf_cold, extracted): the bench read 0 with no pulse and 1 against a
  -10.8 mV split at tt.
- Cause: PREB's metal-3 drop was DLB's outer neighbour (and DL's a supply);
  PREB's rise at the start of the access kicked DLB only. Channel A had
  CSELB beside DL and CSEL beside DLB, which switch the other way.
- Fix: a VDDS drop outside each data line, PREB and SAE outermost; channel
  A ordered with VDDA beside DL and VSS beside DLB.

## sa_offset counted 0 for the value read with no pulse
- Seen: sa_need0_mv = 0 and sa_need1_mv = -10.8 at tt (extracted): the row
  read 0 mV of offset.
- Cause: the bench took "reads right with no pulse" as needing no split,
  but with the drawn wiring the data lines are not equal with no pulse; the
  amplifier's threshold was -10.8 mV, seen from the other value.
- Fix: a value read with no pulse needs minus the other value's need
  (10.8 mV at tt).

## Standby bench ran past its 30 minutes in CI
- Seen: CI (the run before this stage's): standby_ua had no value, "ngspice
  had not finished after 30 minutes", with six other macro runs beside it;
  alone it took 6 to 12 minutes a temperature.
- Cause: 32 writes at 20 MHz before the clock stops, 33 cycles of a macro
  transient, to put every pair in agreement.
- Fix: one word of every pair written (every word group), the cells never
  written starting alike on both rows of their pair; 166 s at ff_hot alone,
  0.099 uA (was 0.092 uA with 32 writes and the earlier amplifier).

## A faster sense-enable chain fired SAE later
- Seen: the model bench's path section at fs_hot and ss_cold: the chain's
  slow NMOS made short and its output PMOS a 3.36/0.3 um standard device,
  and the SAE gate a nand2_8: WL to SAE 1.19 and 2.53 ns against 1.06 and
  2.38 ns before; the access bench's split at SAE rose (fs_hot 373 -> 538 mV).
- Cause: the wide long PMOS loaded the chain's inner node four times more;
  the nand2_8 loaded SETB.
- Fix: nand2_4 kept, the chain's NMOS 0.84/0.15 um and its output PMOS a
  high-threshold 3.36/0.15 um: 0.86 and 1.99 ns.

## March C- controller: hold race through the pass-through
- Seen: the first run of the stock flow stopped in clock-tree repair
  (RSZ-0060, too many hold buffers; MD[3] -1.9 ns).
- Cause: the constraints had the system drive CE, WE, A, D and TM at CLK
  rise, while the macro captures through the TM-low multiplexer at that same
  rise.
- Fix: those pins are launched on CLK fall, as the controller's own are
  (design review DR3); the datasheet states it as the system's requirement.

## Model: the sense section's SAE pulse ended before the drawn amplifier
- Seen: the model bench's sense section at ss_cold read wrong values: SAE
  was pulsed for 4 ns, and the drawn amplifier's outputs settled after SAE
  fell.
- Cause: the section's SAE was shorter than the macro's (the read-done latch
  holds SAE until CLK falls).
- Fix: SAE held for 17 ns in the section, as the read-done latch holds it.

## Model: a free rail law fitted the slow segment driver, not the cell
- Seen: a free alpha-power fit of the cell section over three rails gave
  exponents of 6 to 8 and a negative threshold.
- Cause: at 0.7 vdd the segment driver rises slowly, and the cell was timed
  from the segment's crossing.
- Fix: exponent held at 1.3 on the reads that take place; the model's reads
  against a stepped rail are marked as not credible in signoff/pending.

## A planted fault's patch went stale when its sheet was redrawn
- Seen: CI on a clean clone of commit 4dc16b5: "error halved_pulldown:
  patch exited with 1" (SIGNOFF FAIL); the recorded slip write_one_only did
  not apply either.
- Cause: the bitcell and write-driver sheets were redrawn with wires; the
  patches' context lines were those of the old sheets.
- Fix: both patches made again against the redrawn sheets, the same slips
  (pull-downs at 0.56 um in the sheet and the layout's size table; the write
  driver's data gates at the rails); `signoff run signoff/eggtwin.toml
  --only faults`: all four caught.

## The model's parameter extraction stopped on a closed read window
- Seen: the word-group select gates at minimum width (the planted fault
  select_nmos_minimum): model_params.py stopped with "t_window is -0.15 ns:
  the stages are out of order", and at fs_hot "WL14_0 does not cross".
- Cause: a window that closes before the addressed segment rises was taken
  as a fault of the measurement, not as a read with no split.
- Fix: a closed window is a figure: t_open held at 1 ps (no split at SAE), a
  note printed; a segment that never rises closes the window at the cycle's
  end. The model's split at SAE then falls to 0.5 mV and its read rail
  lies above the corner's.

## The model bench's decks ran without the kit's ngspice initialisation
- Seen: the model bench took about 290 s a corner in CI, most of it before
  its macro deck began to simulate; `ngspice -b` on a macro deck with no
  .spiceinit spent about 180 s reading it (3.3 GB), 10 s with the kit's
  initialisation.
- Cause: the bench wrote its own .spiceinit (one thread only) into its run
  folder, which ngspice reads before the sign-off's; so its decks ran
  without the kit's HSPICE compatibility mode (libs.tech/combined/spinit),
  which drops each transistor's unused model bins before the subcircuits are
  expanded, and not as the sign-off's own benches run.
- Fix: the bench's .spiceinit carries the kit's lines and one thread. At
  ss_cold (`signoff sim signoff/eggtwin.toml model --corner ss_cold`) the
  block benches' figures moved a little: the model's split at SAE 597.45 to
  587.98 mV, its access 13.350 to 13.385 ns, agreement 9.21 to 8.79 %.

## CI over its time budget
- Seen: CI on a clean clone of commit f810f0e: 2540 s on 8 cores, about
  246 core-minutes (budget 30 minutes and 3 hours).
- Cause: every macro deck began with an operating point at t = 0 with the
  rails at 0 V, which took about 45 s of gmin stepping a run; the model
  bench's decks (above); the retention bench's DC butterfly, which solved
  the whole column at every point (about 18 of 20 s a sample); the normal
  mode's butterflies at 1.62 and 1.98 V in separate runs; the access decks'
  closing idle cycle.
- Fix: the macro decks start from their initial conditions (uic; access at
  tt moved by no digit shown, access_normal's split by 0.5 mV); the
  retention bench reads back its pairs without the butterfly; the model
  bench runs its macro deck after its block decks (2.6 GB at a time); both
  ends of the normal-mode rail in one run on the same cells (rows
  rsnm_normal and rsnm_normal_low; sample 1 at ff_hot gave 148.4806 and
  170.0305 mV either way); the access decks stop after the last timed read;
  the sa_offset deck starts 0.8 ns before its access (same figures to 0.1
  uV on four samples); CI runs the column beside the macro. Eight runs at
  once (2.6 GB each) ran out of memory beside other work: seven.

## Drawn sense amplifier: the spread of its pairs (attempt 4)
- Seen: after attempt 3, `signoff sim signoff/eggtwin.toml sa_offset
  --corner ff_hot -j 3` (extracted column, 50 samples): 53.6 mV (mean + 3
  sigma, limit 50 mV), with 0.9 to 12.5 mV nominal at the five corners.
- Cause: random mismatch of the input pair (3.0/0.3 um) and the latch pairs
  (2.0/0.3 um NMOS, 1.68/0.35 um low-threshold PMOS), not the wiring.
- Fix: each pair at twice its area, wider rather than longer, so that the
  latch regenerates as fast and the pair passes more of its split to the
  latch at the tail's current: input 6.0/0.3, latch 4.0/0.3 and 3.36/0.35
  um, their dummies alike (tail, resets and rows' x unchanged). Same
  command at each corner, extracted column: ff_hot 21.6, tt 19.9, ss_cold
  20.4, sf_cold 17.8, fs_hot 20.2 mV; the row is met at the five corners
  (4.6 mV nominal at ff_hot, `--samples 0 --at vdd=1.14`). The read path:
  `signoff sim signoff/eggtwin.toml access --corner ss_cold` 15.74 ns at
  1.14 V (split at SAE 811.4 mV), read right at 1.0 V; `signoff sim
  signoff/eggtwin.toml rw_coupled --corner tt` 16 words. What it costs
  (`signoff sim signoff/eggtwin.toml BENCH --corner C`, benches access,
  access_normal, energy and standby; before: the datasheet's figures):
  least split at SAE at fs_hot 236.3 mV coupled and 275.3 mV normal (250.0
  and 289.8 mV before), read energy at tt, 1.2 V 1.368 pJ (0.885 pJ before;
  limit 2 pJ), standby at ff_hot 0.099 uA as before.
  The taller NMOS row first met the gate pads under the PMOS row (poly.2,
  0.135 um): the rows' spacing now keeps a row's gate ends 0.21 um clear
  of them. The column grew from 2159.1 to 2185.5 um2 (`signoff run
  signoff/column.toml`).

## Model: the sense section's decisions depended on the time step
- Seen: CI on a clean clone of commit 4ec89df (the amplifier of attempt 4):
  the model and model_read benches stopped at sf_cold with "sense: no
  output moves in read 11"; the three schematic amplifiers of the section
  read 0 where the word was 1 at splits of 60 to 100 mV, and the row
  select_nmos_minimum's fault could not be judged.
- Cause: blocks.sp ran with ngspice's default step limit (0.5 ns for its
  450 ns); at sf_cold the regeneration of the larger latch fell between
  steps. With 0.05 and 0.2 ns steps every schematic amplifier reads right
  from 20 mV.
- Fix: steps of at most 0.2 ns (`signoff sim signoff/eggtwin.toml
  model_read --corner sf_cold`: split at SAE 823.99 mV, sa_need 100 mV).
- Left open: in that section the drawn amplifier still reads 1 only from
  100 mV at sf_cold, where the offset bench finds 1.96 mV nominal
  (`signoff sim signoff/eggtwin.toml sa_offset --corner sf_cold --samples
  0`); the section gives the amplifier 4 ns of precharge between reads, the
  macro a cycle's low phase. The model's sa_need is then the larger, on the
  safe side.

## High-threshold output driver against Q's keeper
- Seen: with the slices' PMOS that leak in standby made high-threshold at
  their sizes (write driver MIP; sense amplifier MIV1P, MIV2P, MQP 2/0.15,
  MKFP), `signoff sim signoff/eggtwin.toml access --corner ss_cold`
  (extracted column, other cells schematic) read no word: on the read of
  1111 Q stopped near 0.45 V and fell back when SAE fell; `signoff run
  signoff/column.toml` failed column_rw (0 words at ss_cold). With MQP
  4/0.15 and the keeper's back NMOS MKBN 0.42/2.0, the reads at 1.14 V
  passed (access_ns 16.04 ns) and the stretch read at 1.0 V (read_1v0) did
  not: Q stopped near 0.35 V.
- Cause: the keeper's back inverter fights the driver that sets Q. MQP
  2/0.15 high-threshold gives 15.5 uA at ss, 0 C, 1.14 V against 12 uA in
  MKBN 0.42/1.0 (the standard device gave 47 uA); Q settles below the trip
  point of the keeper's forward inverter, so the keeper never lets go. At
  1.0 V the high-threshold PMOS loses more than the NMOS does.
- Fix: the back inverter is cut while a read drives Q: MKGN in series with
  MKBN, gate X1 (low on a read of 1), MKGP in series with MKBP, gate O2
  (high on a read of 0); MQP 4/0.15 high-threshold, MKBN back at 0.42/1.0.
  access at ss_cold: 16.674 ns at 1.14 V, read_1v0 passes (64.33 ns at
  1.0 V); column SIGNOFF PASS; standby at ff_hot: slices 0.00227 uA.

## Timing benches on too coarse a time step
- Seen: access at ss_cold, 1.14 V moved with changes that do not touch the
  read path (split at SAE 568 mV in one run, 811 mV in another). The run
  folder of `signoff sim signoff/eggtwin.toml access --corner ss_cold` held
  685 time points for 1710 ns, about 2.5 ns apart through a read. The same
  deck run by hand (ngspice, one thread, extracted column, other cells
  schematic) gave edge 6 / edge 8: default step control 13.53 / 12.35 ns,
  split 707 / 865 mV; steps of at most 50 ps 12.72 / 10.95 ns, 160.6 / 674.8
  mV (1900 s); at most 0.1 ns 12.71 ns, 159.1 mV (973 s); at most 0.5 ns
  12.90 ns, 199.1 mV (244 s); trtol=1 12.74 / 10.96 ns, 169.8 / 672.8 mV
  (156 s, against 95 s); trtol=2 and 3: 243 and 255 mV.
- Cause: with `.tran 10n` and ngspice's default truncation-error tolerance
  (trtol 7) the steps grow wherever the nodes move smoothly, as the data
  lines do while they split; the split that SAE meets and the access time
  came from a poor solution, not only from a coarse print.
- Fix: `.options trtol=1` in the decks whose rows time a read: access and
  access_normal (about 170 and 150 s a run in CI, against about 90 and 80
  s). The design choices of this stage were checked again with it (below).
  Left at the default, for CI's time: the model's macro deck
  (benches/model/macro.sp; 260 s a corner at trtol=1 against about 120 s),
  so the transistor side of model_access_agree reads long by up to 0.8 ns
  at ss_cold; energy, whose charge integrals moved by 3 % (`signoff sim
  signoff/eggtwin.toml energy`: 1.826 pJ by default, 1.765 pJ at trtol=1;
  the default is the higher), and the read-back benches, whose figures are
  words read and the unaddressed segments' level.

## The decode-ready replica's two edges
- Seen: between two netlists that differ only in the sense-enable path,
  WLEN of the same read (CLK edge 6 of the access bench, ss_cold, 1.14 V)
  moved by 1.0 ns (6.50 against 7.47 ns after CLK).
- Cause: the replica was a toggle register: its output rose in one cycle
  and fell in the next, and the rising clock-to-Q of the kit register is
  0.8 ns the slower at ss, 0 C, 1.14 V. Which reads got the early WLEN
  depended on the state the toggle took at power-up, so the access bench
  timed one kind of cycle or the other by chance, and half the cycles gave
  the decoder 0.8 ns less.
- Fix: a reset register (sky130_fd_sc_hd__dfrtp_1) takes a 1 at every CLK
  rise and is cleared by a self-ending pulse while CLK is low
  (xschem/eggtwin_ctrl.sch): every cycle makes the slower edge.

## The predecoder slower than its replica
- Seen: access at ss_cold, 1.14 V, the read of 56 after 0 (signoff sim,
  extracted column): the selected RWLB14 fell 0.14 ns after the word select
  WSELB0 and held the segment 0.6 ns behind the dummy segment, so SAE was
  timed from a segment that rose before the addressed one.
- Cause: the predecoder's address inverters (0.42 um NMOS) drove two NOR2s
  or eight NAND3s, and the NOR2s' high-threshold series pull-ups (1.26 um)
  drove four NAND3s each; at ss, 0 C a select edge took 3.8 ns from the
  address register.
- Fix: the predecoder sized to its loads (inverters 2.0-2.52 / 1.0-1.26 um,
  NOR2 pull-ups 3.0 um, NAND3 stacks 2.0 um, the row enables E and O 2.52 /
  1.68 um): RWLB14 falls 1.6 ns before WSELB0. A buffer then took the place
  of the replica's XOR (1.5 ns at ss, 0 C), and the replica led the loaded
  address register by 0.95 ns: with trtol=1 the read after an address
  change met SAE with 126 mV at sf_cold against 1082 mV for a read of the
  same address. The replica register now carries the address register's
  load (a 4x and a 2x inverter), and the XOR is back (it also leaves the
  word-group decode time to settle): access at trtol=1 (`signoff sim
  signoff/eggtwin.toml access --corner ss_cold,sf_cold,fs_hot --at
  vdd=1.14`, extracted column): ss_cold 13.46 ns, split at SAE 614 and 683
  mV for the two reads; sf_cold 1045 and 1087 mV; fs_hot 271 and 297 mV.

## A segment pulse that the time step made
- Seen: CI on a clean clone of commit 5c5fdec: rw_coupled at sf_cold, 1.14
  V failed segments_isolated_coupled (0.74 of the rail on WL2_0 while
  address 9 read WL2_1, and on WL10_0 for address 45) and
  select_quiet_coupled (557 mV); the run's waves held one step from 3.5 to
  8.3 ns after CLK, across the word-group change 10 -> 9.
- Cause: the solution, not the circuit: the same run folder run by hand at
  trtol=1 gives 0.009 of the rail and 0.38 mV (CSEL0's hazard from A1 and A0
  changing together peaks at 0.52 V and is over before WLEN); trtol=2 and 3
  give the same.
- Fix: rw_coupled runs at trtol=3 (492 s at sf_cold against about 380 s;
  trtol=1 took 743 s). The other read-back benches, which passed, keep the
  default.


## Sense timing: a chain that did not follow the cell (design review R9)
Three attempts at a replica start, each run on a read-path deck made for
the purpose and kept outside the project (the macro's control, predecoder,
word select, word group 0's segments, the drawn column extracted and three
schematic slices, one read of pair 7 after an idle cycle, both polarities,
trtol=1 as the access bench; its figures agree with `signoff sim
signoff/eggtwin.toml access` within 3 mV on the same netlists), at the five
corners and in normal mode at vddn:
- Attempt 1: four replica cells on the dummy segment's far end, a replica
  line of a bitline's load (30 fF estimated) and the kit's 4x and 8x SAE
  NANDs. Least split at SAE 808 mV (tt) to 1126 mV (ss_cold). Cause: the
  detector and the kit's NANDs took 0.75 ns at tt and 1.4 ns at ss, 0 C
  after the replica crossed; their high-threshold PMOS are slowest cold,
  while the data lines split at 0.5 to 1 mV/ps.
- Attempt 2: the replica row raised from WLEN by a buffer, so that it leads
  the addressed segment by the chain's delay, the replica behind a mux leg
  (a replica data line, as the amplifier sees), and the SAE set NAND drawn
  from standard-threshold devices. 35 to 130 mV: the lead was 0.3 ns at
  tt and 1.0 ns at ss, 0 C (the word select and segment drivers are the
  slow gates cold), so the split tracked the decoder, not the cell; and with
  a 0.25 um standard-threshold PMOS as the SAE driver (3.2 uA/um at sf, 0 C,
  1.14 V, against 8.2 uA/um at 0.18 um and 14 at 0.15 um) SAE took 0.8 ns to
  rise at sf_cold, which gave 664 mV there.
- Attempt 3 (built): the replica row is two segment drivers in parallel
  (each with a segment's load), selected in reads and timed by the dummy
  select as every segment is by its word select; eight replica cells on a
  bitline's sixteen cells; the detector on the replica bitline itself (the
  mux leg made the replica lag at the slow corners); detector 12/0.18 um,
  buffer and SAE PMOS 32/0.18 um standard threshold. 125 to 197 mV over the
  five corners, both modes, both polarities, and 128 to 169 mV at the four
  crossings (ss and sf at 70 C, ff and fs at 0 C, 1.14 V).
Fix: attempt 3 (netlist/eggtwin_replica.spice, xschem/eggtwin_delay.sch,
the set NAND in xschem/eggtwin_ctrl.sch, the replica row in
netlist/eggtwin_core.spice).

## A wordline cut too slow to save energy
- Seen: with the replica, read energy at tt, 1.2 V rose to 2.029 pJ (limit
  2; `signoff sim signoff/eggtwin.toml energy --corner tt` on commit
  bece709) and 2.673 pJ at ff_hot, 1.26 V: the wordline fell 1.6 ns (tt)
  to 3.1 ns (ss, 0 C) after SAE, through the read-done latch, the WLEN
  gate and inverter, the word select and the segment driver, so the
  bitlines and data lines swung fully after SAE anyway, and the replica
  line, row and SAE driver added their own charge.
- Cause: the cut went through five gates, two with high-threshold PMOS
  (WLENB and WSELB rising).
- Fix: the chain's output CHN is a third input of every word-select NAND:
  the addressed segments fall about when SAE rises (tt: the bitline stops at
  0.40 V instead of 0 V). Energy 1.945 pJ at tt (`signoff sim` on the tree
  of commit c3b23c1 less the dummy-select stack below). The first version
  left the dummy select on its two-device stack while the word selects had
  three, so the replica row rose 0.2 ns before the addressed segment at fs,
  70 C (split 83 mV, under the 100 mV floor); the dummy select's stack now
  has the same third device, held on.

## Standby current: a numerical ringing and a slow inner node (design review R13)
- Seen: the standby bench (1 us with the clock stopped, the last 200 ns
  averaged) gave the control block -2.55 nA at tt and -1.89 nA at fs_hot, and
  more at 0 C than at 27 C.
- Cause: under the plain trapezoidal rule the run rang from step to step
  once the clock stopped (about +-90 uA on the control block's supply at ff,
  0 C) on the kit flip-flops' internal nodes, which carry no junction area;
  the window's average of that ringing stood in for a leakage current. And
  N1 of every segment driver (between its two series pull-ups, both off in
  standby) climbs on leakage alone for about 50 us at ff, 70 C (0.89 to
  1.19 V), the decoder's current rising with it (1.9 to 3.1 nA).
- Fix: damped trapezoidal integration (`.options xmu=0.4`) and a tail of
  256 us, each block averaged over the tail's second half and compared with
  its second quarter (benches/standby.sp; project row standby_settled, at
  most 2 %); at ff_hot a 64 us tail left the decoder moving 6.7 % of the
  total, 128 us 1.95 %, 256 us 0.12 %. A 2 ms tail with a 31 us step limit
  stalled (over 8 minutes); the 256 us tail has a 4 us limit (tail / 64).

## Read energy from a short window
- Seen: the energy bench cut to three reads (two counted, no closing idle
  cycle) gave 2.111 pJ at tt, 1.2 V against 1.877 pJ with eight (commit
  c6602ac of the CI-cost work).
- Cause: each block's supply current swings both ways within a cycle, and
  the read before the clock stops draws more than the others; a window of
  two reads does not average it out.
- Fix: eight reads and the closing idle cycle kept (benches/energy.sp).

## Runs killed for memory while working
- Seen: several macro runs ended "ngspice exit code -9" (the kernel's
  out-of-memory killer) while other simulations held about 18 GB.
- Cause: a macro deck holds about 2.5 GB; ten at once do not fit in 23 GB.
- Fix: none in the project (.ci/run already sizes its parallel runs by the
  memory available); runs while working are kept to a few at once.

## Drawn column: data lines and bitlines not alike (design review R16)
- Seen: extraction of commit 3dd42f5: DL 13.97 against DLB 16.02 fF (to VSS
  1.81 against 2.97), BL 16.67 against 17.49 fF (to VSS 5.76 against 3.52);
  the drawn slice split 372.1 mV reading 1111 and 424.2 mV reading 0000 (tt,
  1.14 V, access bench).
- Cause: rows A (precharge, mux legs) and B (write driver) were drawn left
  to right, not mirrored: DLB lay beside a VSS track and DL beside none,
  DLB's metal-3 drop ran 2.1 um further and crossed DL's and PREB's tracks,
  PREB dropped on DLB's side only, DLB's pin stubs in the amplifier's
  channels ran six tracks deeper than DL's, and the VSS strap lay beside BL
  and the VDDA strap beside BLB.
- Fix: the array on the amplifier's axis, rows A and B mirrored about it,
  mirror-image nets on shared tracks, equal drops, PREB dropped on both
  sides, DL's stubs matched to DLB's, a VDDA and a VSS strap alike on each
  side (layout/eggtwin_colio.tcl): DL/DLB 15.156/15.161 fF, BL/BLB
  15.864/15.865 fF, the drawn slice 424.7/420.6 mV at tt, 1.14 V with the
  chain of that time (`signoff run signoff/column.toml -j 2` and `signoff
  sim signoff/eggtwin.toml access --corner tt`, commit 4118a07). The column
  grows from 2235.5 to 2351.8 um2.

## The schematic columns counted their bitline wiring twice (design review R15)
- Seen: netlist/eggtwin_col.spice added the drawn column's whole BL and BLB
  wiring (16.7 and 17.2 fF) to sixteen extracted bitcells that carry their
  own; at tt, 1.14 V the 0000 read's least split came from a schematic slice
  (396.5 mV) and not from the drawn one (424.2 mV).
- Cause: the extracted bitcell carries 0.874 and 0.817 fF on its BL and BLB
  pins.
- Fix: only the periphery's share, 15.86 - 8 x (0.874 + 0.817) = 2.34 fF on
  each line (commit 7f73748). Then the schematic slices' data lines carried
  5 fF against the drawn slice's 15.16 + 5 fF, so they split far more than
  the drawn one (690 against 421 mV at tt, 1.14 V, same run); they now carry
  the drawn slice's data-line wiring as well (20.16 fF, netlist/eggtwin_core.spice).

## A read resolved wrong on too coarse a time step
- Seen: the energy bench at tt, 1.2 V (`signoff sim signoff/eggtwin.toml
  energy --corner tt` on commit c3b23c1) read four of its eight words wrong:
  every read of address 0 left Q0 at 0. Its deck ran at ngspice's default
  step control, with steps of about 0.5 ns through the read; the replica
  row and the addressed segment, 50 ps apart, landed in one step, and SAE
  met a 20 mV split.
- Cause: the solution, not the circuit: the same run folder at trtol=1
  reads address 0 right (split about 170 mV at SAE, Q0 high 1.2 ns after
  it). With SAE placed on a split of about 150 mV a read's outcome hangs on
  tens of picoseconds, which the default step control does not resolve.
  The same in rw_normal: CI on a clean clone of commit 6a9bd7a read 14 of
  16 words at sf_cold (addresses 27 and 41 wrong in the three schematic
  slices) while that run's access_normal, at trtol=1, split every slice by
  at least 184 mV there; the rw_normal run folder at trtol=3 reads 16 of 16.
- Fix: the energy and rw_normal decks at trtol=1, as the access decks
  (rw_coupled already ran at trtol=3, func_tt at tt reads 32 of 32 at the
  default).

## Read energy at the hot fast corner (design review R10)
- Seen: the project row read_energy_all (at most 2 pJ at every corner at its
  own rail) on the design before the replica: 2.471 pJ at ff_hot, 1.26 V and
  2.051 pJ at fs_hot (`signoff sim signoff/eggtwin.toml energy`, commit
  766549a); with the replica and the old cut 2.673 pJ at ff_hot (commit
  bece709); with the cut at the chain's output 2.517 pJ (commit c3b23c1,
  default step control).
- Cause: at ff, 70 C the four slices draw 0.98 pJ a read against 0.68 pJ at
  tt, 1.2 V: the amplifiers' internal nodes and output stage (input pair
  6.0/0.3 um and latch 4.0/0.3 and 3.36/0.35 um for offset, 8 um output
  PMOS), the data lines' precharge and the kick of the amplifier into them,
  charged at 1.26 V; the control's clock and fourteen registers draw 0.71 pJ.
  Part of the first figures was a numerical ringing in the quiet half of each
  cycle (about +-40 uA from step to step on the slices' supply at ff_hot,
  150 fC a cycle of its net), which trtol=1 removes.
- Attempts: the replica's earlier SAE (the bitlines swung fully anyway
  through the slow cut), the cut at the chain's output (array 0.28 to 0.21
  pJ at tt), the step control at trtol=1 (the ringing gone): 2.445 pJ at
  ff_hot, 1.953 pJ at tt (commit c3b23c1 with the energy deck at trtol=1).
  Unmet at ff_hot; listed in signoff/pending with its best figure.
- Where the charge of a read goes (one read's waves at ff_hot, 1.26 V and
  tt, 1.2 V: the energy decks of CI on commit bf5b78a run again with the
  amplifier's nodes, the data lines and the timing nodes saved; schematic
  slices 1 to 3, extracted column 0): the slices draw 697 fC a read at
  ff_hot against 555 fC at tt. Of the difference, 110 fC flows from 30 to
  100 ns after CLK rises, while SAE is held high to the end of the high
  phase: the resolved latch with its tail on leaks through its off devices
  (the low side's low-threshold PMOS, the high side's NMOS), about 0.4 uA an
  amplifier at ff, 70 C; the leakage that the bench subtracts is taken with
  the clock stopped and SAE low, so this current counts as read energy, as
  it should at 5 MHz. The data line that the cell pulls falls from 1.12 V at
  SAE (split 170 mV) to 0.37 V (0.29 V at tt): the amplifier's kick (the
  other line falls 0.15 V) and the cell until its segment falls, 0.4 ns
  after SAE (0.7 ns at tt); precharge then restores both the lines and the
  amplifier's nodes (356 fC of the slices' charge at both corners).
- Attempt 4: a faster wordline cut (the segment drivers' pull-down on WSELB
  0.42 to 1.0 um, WSELB's pull-up on CHN 2 to 4 um): 2.462 pJ at ff_hot and
  1.974 pJ at tt (ngspice on copies of those run folders with the two
  sheets changed): the array's share fell by 0.03 pJ and the decoder's rose
  by 0.05 pJ (wider gates on every WSELB); not kept. Left to build: SAE as a
  pulse that ends once the outputs are set (Q's keeper holds them), which
  would remove the held leakage (about 0.14 pJ at ff_hot), and PREB
  switched for the read word group only (twelve of the sixteen columns'
  precharge gates toggle for nothing in a read, about 0.09 pJ at ff_hot).

## CI over its core-time budget again (design review R12)
- Seen: CI on a clean clone of commit c091c78 took 205.5 core-minutes
  (budget 120, for a 2-core machine within CI's 2 hours).
- Cause: the cost is each clock edge's device evaluation in the macro decks
  (rw_coupled 7 runs of about 450 s, rw_normal 5 of 250 s, the access decks,
  the model's transistor deck, func_tt), not the simulated nanoseconds:
  cutting idle cycles bought 3 to 5 %.
- Attempts: samples sized to their figures (sa_offset, rsnm_normal and
  write_trip 20 a corner; sa_offset's bisection stops at a 1 mV bracket),
  idle cycles cut, the timing decks end at the last read's CLK fall (about
  206 to 185 core-minutes, estimated from one run of each bench); device
  bypass in the read-back and access decks (rw_coupled at sf_cold about 420
  s against 523 s, figures unchanged) and rw_coupled_own_vdd at ff_hot alone
  (tt's 1.2 V is func_tt's coupling half). Added at the same time: the model's
  transistor deck at trtol=1 (design review R11), the energy deck at trtol=1
  (a correct read needs it) and at four more corners (read_energy_all), one
  more planted fault. The README gives the measured figure of the last CI;
  unmet, listed in signoff/pending.

## The model's split at SAE from a faster wordline than the macro's
- Seen: CI on a clean clone of commit 6a9bd7a, model_read split_mv 297.8
  (tt), 339.6 (ss_cold), 193.1 (ff_hot), 580.2 (sf_cold), 218.0 (fs_hot) mV;
  on the same reads the macro's least split at SAE (benches/model/macro.sp
  with SAE and the data lines saved) is 164.2, 146.5, 170.0, 160.4, 156.1 mV.
- Cause: the window from WL14_0 to SAE agreed (1.261 ns on the block bench,
  1.242 ns in the macro at ss_cold), but the law's start came from the cell
  section, whose segment rose from an ideal select edge with one cell on it:
  above half rail about twice as fast as the macro's (1.03 V against 0.81 V
  0.4 ns after half rail), so its cell conducted about 0.3 ns earlier (the
  cell section's own split at the window's end 391 mV at ss_cold, 918 mV at
  sf_cold). The fit marks at 0.1 and 0.3 V also timed the steeper part of
  the discharge, above the split at SAE, and at ff_hot the default step
  control read the block bench's split at SAE as 132 mV against 169 mV at
  trtol=1.
- Fix: the block bench's read path carries word group 0's four columns as
  eggtwin_core does and reads the least split of the four slices at SAE;
  the model's t_open is the time that the cell section's discharge rate
  (timed between 50 and 150 mV) takes to reach that split; blocks.sp runs
  at trtol=1. New project row model_split_agree (at most 15 %): 0.19 to
  1.31 % at the five corners (`signoff sim signoff/eggtwin.toml model
  --corner C` on commit daa49fa). With the old rule put back on a scratch
  copy, 329.75 mV against 146.48 mV at ss_cold, 125.1 %: the row fails.

## The model's sense bench gave its amplifiers too short a reset
- Seen: sa_need_mv 250 at sf_cold (CI on commit 6a9bd7a): the drawn
  amplifier's reads of 1 failed up to a 150 mV split in the model's sense
  section, where sa_offset needs 16 mV and the macro's drawn slice reads 1
  on 163 mV. The inflated 580 mV split above hid it; with the model's split
  at the read path's 162 mV, the model failed its reads at sf_cold.
- Cause: the sense section held SAE high to +20 ns of each 25 ns read,
  leaving it low 8 ns; the drawn latch recharges through its 0.42 um reset
  devices in about 9 ns at sf_cold, so at the next SAE ON2 stood at 0.98 V
  against ON1's 1.16 V, a head start for a 0. In the macro SAE is low about
  30 ns between reads.
- Fix: SAE high 7 ns and low 18 ns a read, the outputs judged at +20 ns
  (held by their keepers); sa_need_mv 20 at every corner (was 40 at ss_cold,
  250 at sf_cold). The macro's own reset time (about 9 ns at sf_cold through
  the 0.42 um devices) bounds how short the low phase of SAE may become in a
  faster clock.

## CI over its budget: duplicated runs folded (design review R12, attempt 3)
- Seen: CI on a clean clone of commit bf5b78a took 2063 s on 8 cores and
  223 core-minutes (budget 25 minutes and 120 core-minutes).
- Cause: a ngspice profile of rw_coupled (1.2 us of it at tt, `.options
  acct`) shows the transient itself as the cost, about 5 Newton iterations
  a time point and 8 ms of device evaluation an iteration over some 3600
  kit transistors; the start-up is under 10 s a run under the kit's
  ngspice initialisation, which the sign-off already sets. Looser
  tolerances bought little (reltol 2e-3: -17 % on the access deck, access
  moved 0.17 ns; abstol, vntol: -2 to -4 %) and were not taken. So runs
  that repeat another run's simulation were removed instead.
- Attempt 3: rw_normal carries access_normal's two timed reads of address
  60 (split_at_sae_normal now reads rw_normal's split; no CI row runs
  access_normal), func_tt's normal half is rw_normal's sequence cycle for
  cycle, so rw_normal runs at the four other corners and its rows have
  twins on func_tt at tt; the normal-mode words are now 0000 and 1111 (so
  that every read changes every output with the timed reads among them;
  coupling mode keeps 0101 and 1010). CI on commit 6cd56b1 (run W): 2380 s
  and 223.8 core-minutes, the saving eaten by the model's read path at
  trtol=1 (model and model_read 26.7 and 13.3 core-minutes, were 19.2 and
  8.1) and by the planted fault select_nmos_minimum, which ran five
  model_read runs (23.2 core-minutes, 771 s of faults). That fault now
  fails access_ns (one run; the reads come out wrong): CI on commit
  3d5e462 (run X) 1669 s and 199.8 core-minutes. Still over both budgets;
  listed in signoff/pending with this figure.

## Read energy over 2 pJ once the kit's cells carry their junctions and wiring
- Seen: the control block and the benches' launch and load flip-flops are
  the kit's standard cells, which every macro bench took from the kit's
  SPICE netlists: no junction areas, no wiring. With the kit cells' drawn
  layouts extracted (capacitance only; signoff/eggtwin.toml lists each kit
  cell that the benches use, and the control's schematic carries the same
  extractions) the energy bench read 2.273 pJ at tt, 1.2 V (control 0.901,
  array 0.213, decoder 0.474, slices 0.685 pJ), against 1.975 pJ with the
  kit's SPICE: `signoff sim signoff/eggtwin.toml energy --corner tt` on the
  tree of commit 2774421 with that configuration.
- Cause: the control clocked all thirteen input registers and its clock
  buffer every cycle, reads included, and the four data registers followed
  D (every D bit toggles in the bench's reads) into the write drivers. A
  kit dfxtp_1 draws about 18 fJ a cycle inside itself for its two clock
  inverters (ngspice on the extracted cell at tt, 1.2 V, D held), and that
  charge is what the extraction raised.
- Attempts (the energy bench at tt, 1.2 V, kit cells extracted; ngspice on
  copies of the run folder with the control's sheet changed, except where
  a signoff command is named):
  1. the data registers on a write clock CKD (the kit's clock gate
     dlclkp_1 from CLK, enabled by CE and WE at the pins): 2.121 pJ
     (control 0.768, slices 0.666). With a 2x clock buffer 2.110 and the
     SAE pull-up MSP1 in four fingers 2.102 pJ (`signoff sim`: 2.1022 pJ;
     the 2x buffer cost 0.8 ns of access at ss_cold, 17.32 against
     16.56 ns, and was dropped again). Each block's share at that step
     (the control's gates on supplies of their own): the eight other
     registers 0.214, PREB's gates 0.183, the decode-ready replica 0.119,
     the read-done latch and SAE 0.085, WLEN 0.051, the clock buffer 0.048,
     the gated data registers 0.036 pJ.
  2. smaller moves, each alone on that step: PREB's driver buf_4 (2.069),
     MSP1 20 um wide (2.074, mostly the chain's share), no dummy load on the
     replica register (2.074), and PREB split by word group with the
     buf_4 as well (2.035, emulated: the twelve columns of the other word
     groups held precharged): none enough, and PREB by word group needs a
     second PREB pin on the drawn column.
  3. the eight registers that clock in every read (CE, WE, A5 to A0) as
     eggtwin_reg, a static master-slave register on the clock pair CKI,
     CKB with no clock inverters of its own (CKB from the replica's
     existing inverter, now 2x): 1.931 pJ on the copy; as committed (4x
     clock buffer, MSP1 in four fingers, PREB's buf_8) 1.9228 pJ (control
     0.591, array 0.214, decoder 0.471, slices 0.647), every word read
     right: `signoff sim signoff/eggtwin.toml energy --corner tt --at
     vdd=1.2`.
- Kept: the row read_energy_pj met at tt, 1.2 V. Checked on the same tree
  with `signoff sim`: access at ss_cold 16.45 ns (1.0 V: 66.1 ns), split at
  SAE 145.2 mV; rw_coupled at sf_cold 16 of 16; rw_normal at ss_cold 17 of
  17. The new register is faster than the kit's (at ss_cold RA5 rises
  4.5 ns after CLK, the kit replica register's TQ 5.7 ns), so the decode-
  ready replica keeps more than its margin.
- The model's block bench stepped its rail 5 ns after CLK fell; with the
  kit cells extracted the control's precharge gates (high-threshold PMOS in
  series) take PREB down about 7 ns after CLK falls at ss_cold, 1.14 V, so
  SAE stayed set at 0.97 V and the next read never came (`signoff sim
  signoff/eggtwin.toml model --corner ss_cold`: "the reads at vdd and 0.85
  vdd must take place"). The path section now steps 25 ns after CLK falls.

## A coupling-mode half read on too coarse a time step
- Seen: CI on a clean clone of commit ed412fb: func_tt 29 of 33 reads at tt
  (normal half 17 of 17; coupling half 12 of 16: addresses 0, 11, 25 and 43
  read with slices 1 to 3 wrong, slice 0 right).
- Cause: the coupling half ran at ngspice's default step control (trtol=7,
  kept there to save CI time). Its steps across SAE were 0.5 to 0.8 ns, and
  the data lines read 0 to 7 mV apart at SAE's half rail in every read of
  that half (the split is taken at trtol=1 in the access and read-back
  decks, about 150 mV): the amplifiers resolved on numerical noise, and
  the faster control moved the steps enough for four reads to fall wrong.
- Fix: func_tt at trtol=1 through both halves, as rw_normal and rw_coupled.
