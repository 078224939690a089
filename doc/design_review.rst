Second review of the plan: cases that held
==========================================

Cases found by reading the plan and the specification. Each entry says, in
short, what the case was, whether it held for the plan, what changed, and
which run shows it. Figures are from schematic simulations; their runs are
named in ``docs/review.md``.

1. WLEN did not wait for the row decoder
----------------------------------------
Held for the plan. The plan raised WLEN within the register and phase-logic
budget after CLK rise, with nothing tied to the row decoder's longer path
(register, inverter, NOR2, NAND3). While the old row's RWLB was still low and
the new word select had already fallen, the old row's segment in the new word
group could pulse, with WEN on in a write.

Change: ``eggtwin_ctrl`` holds WLEN (and with it WEN and every word select)
until a decode-ready replica has switched: a toggle register of the same kind
as the address registers, a latch of its old state (transparent while CLK is
low), their XOR, and one gate of each kind on the decoder's path plus one of
margin. The benches launch every input from kit flip-flops at CLK rise, and
``rw_coupled`` and ``rw_normal`` order their writes so that a write reaching
the previous pair or row changes a word that is read back: each pair's (or
row pair's) two words carry opposite data, and in coupling mode the next
pair's first write goes to the word group just written, with the opposite
data. ``scripts/segments.py`` also reports the highest unaddressed segment in
every cycle, held by the rows ``segments_isolated_coupled`` and
``segments_isolated_normal`` at every corner.

2. Normal mode was written and read on transistors only at typical
-------------------------------------------------------------------
Held for the plan: only ``func_tt`` ran normal mode, at typical and 1.8 V.

Change: the bench ``rw_normal`` writes and reads 16 words in normal mode on
the whole macro (every row, every word group, neighbouring rows of one group
with opposite data) at each corner's normal-mode rail ``vddn`` (1.62 V at
ss_cold, sf_cold and fs_hot, 1.98 V at ff_hot, 1.8 V at tt); the row
``rw_normal`` holds it at every corner, with the segment and pulse rows
``segments_isolated_normal``, ``pulses_normal`` and ``pulses_normal_write``.
The crossings at 1.62 and 1.98 V (slow and cold, fast and hot at each rail)
are not run yet; they stand in the pending list under ``corner_crossings``.
