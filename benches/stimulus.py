#!/usr/bin/env python3
"""Writes the stimulus of the macro benches: benches/stim/NAME.spice (sources
and initial conditions, included by benches/NAME.sp), benches/stim/NAME.expect
(the reads and their expected words, read by scripts/words.py) and
benches/stim/NAME.access (every clock cycle, read by scripts/segments.py).

    python3 benches/stimulus.py            # every bench
    python3 benches/stimulus.py func_tt    # one

The macro's inputs CE, WE, A[5:0] and D[3:0] are launched by kit flip-flops
clocked on CLK (in the decks); the sources written here drive those flip-flops'
D through 1 kohm with 0.2 ns edges, one cycle ahead. CLK comes from a source
with 0.2 ns edges through 50 ohm. Supply and clock levels are the parameters
vdd (coupling mode) and vddn (normal mode) of the corner.

Initial data (.ic): every cell starts at the complement of the first bit
written to it, so that every write changes its cells, 0 over 1 as well as 1
over 0 (follow() runs the array through the accesses for that). In coupling
mode the two cells of a pair hold one value on their BL-side nodes (Q of the
even row, QB of the odd row). Every read's expected word is the one the array
holds there, and differs from the word of the read before it in every bit
(tests/test_stimulus.py checks both).
"""

import dataclasses
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
EDGE = 0.2  # ns, every source edge
POWER_UP = 4.0  # ns, supply ramp from 0 at the start
RAMP = 20.0  # ns, supply ramp between modes
GAP = 40.0  # ns, clock stopped low around a mode change


@dataclasses.dataclass
class Access:
    ce: int
    we: int
    addr: int
    data: int

    def bits(self):
        return {"CE": self.ce, "WE": self.we, **{f"A{i}": self.addr >> i & 1 for i in range(6)},
                **{f"D{i}": self.data >> i & 1 for i in range(4)}}


IDLE = Access(0, 0, 0, 0)


@dataclasses.dataclass
class Segment:
    """A run of clock cycles at one rail and one CL. The first cycle is idle, so
    that the bench's flip-flops hold the first access before its clock edge."""


    rail: str  # "vdd" or "vddn"
    cl: int
    accesses: list
    period: float = 200.0  # ns
    tail: float = 0.0  # ns with the clock stopped low after the last cycle
    mixed: bool = False  # pairs may enter this coupling-mode segment holding two values
    #: idle cycles before the accesses (None: two in the first segment, one
    #: after a mode change) and after them. One idle cycle before is the
    #: least: the macro's first rise captures the launch flip-flops' reset
    #: state (an idle cycle), then a whole cycle with CE low follows the
    #: power-up. None after is the least in a bench's last segment; a
    #: segment followed by a mode change keeps one, so that the launch
    #: flip-flops hold an idle cycle while the clock is stopped.
    lead: int = None
    trail: int = 1


def word(pair_or_row, group, coupling):
    """The address A[5:0] of a word: row r = A[5:2] (pair p = A[5:3]), group c = A[1:0]."""
    return (pair_or_row << 3 | group) if coupling else (pair_or_row << 2 | group)


def writes(addresses, datas):
    return [Access(1, 1, a, d) for a, d in zip(addresses, datas)]


def reads(words):
    return [Access(1, 0, a, d) for a, d in words]


def alternating(words, last=None):
    """The words [(address, data)] in the order in which each one's data differs
    from the one before it (the first from last): each time the first word left
    that differs."""
    left, order = list(words), []
    while left:
        k = next((i for i, (_, d) in enumerate(left) if d != last), None)
        if k is None:
            raise StimulusError(f"no order of the words {order + left} changes the word at every read")
        order.append(left.pop(k))
        last = order[-1][1]
    return order


def func_tt():
    """Normal mode at vddn, then coupling mode at vdd, 20 MHz. The normal-mode
    half is rw_normal's sequence, cycle for cycle (its 16 words, data and
    order, and the timed reads of address 60), so that a run of rw_normal at
    tt would repeat it. Coupling mode: 16 words, every pair twice, every
    group four times, each pair's two words complementary. One of each
    pair's two coupling-mode words lies where a row of the pair was written
    in normal mode (rw_normal writes the two rows of a pair in different
    word groups); it is written with the complement of that row's last word,
    so that it flips the cells written in normal mode as well as their
    partners (which start at the same bit, so that the pair enters coupling
    mode holding one value). The coupling-mode reads alternate between the
    two words of data, the first the complement of the last normal-mode
    read, so that every read changes every output."""
    normal = rw_normal()[0]
    held = {}
    for acc in normal.accesses:
        if acc.we:
            held[(acc.addr >> 2, acc.addr & 3)] = acc.data
    coupled, cdata = [], []
    for p in range(8):
        groups = (p % 4, (p + 2) % 4)
        over = [(r, c) for c in groups for r in (2 * p, 2 * p + 1) if (r, c) in held]
        if len(over) != 1:
            raise StimulusError(f"pair {p}: {len(over)} rows of its words lie on normal-mode words")
        d = 0b1111 ^ held[over[0]]
        for c in groups:
            coupled.append(word(p, c, True))
            cdata.append(d if c == over[0][1] else d ^ 0b1111)
    last = [a.data for a in normal.accesses if a.ce and not a.we][-1]
    creads = alternating(zip(coupled, cdata), last)
    return [Segment("vddn", 0, normal.accesses, normal.period, lead=1),
            Segment("vdd", 1, writes(coupled, cdata) + reads(creads), 50.0, trail=0)]


def rw_coupled():
    """Coupling mode, 5 MHz: 16 words. The two word groups of each pair are
    written back to back with opposite data, and the next pair's first write
    goes to the word group just written with the opposite data again, so that
    a write that also reached the previous pair (its wordlines not yet low, or
    raised before the decoder settled) changes a word that is read. Every word
    is read at the end, the first read in the pair last written (the other
    word), so that the sequence holds a write then a read of the same pair;
    then the pairs' words two by two, the 1010 word first, so that the reads
    alternate 0101 and 1010 and every read changes every output.
    A2 is not part of a coupling-mode address (pair p = A[5:3]): pair 1's two
    words are written with A2 = 1 and read with A2 = 0, pair 5's written with
    A2 = 0 and read with A2 = 1. That they read back (scripts/words.py judges
    the word, whatever the address) and that no segment outside the addressed
    word rises in those cycles (scripts/segments.py: a write raises both rows
    of the pair, a read the even row alone) shows that A2 is ignored in
    coupling mode: a macro that took A2 as the row bit would write or read one
    row alone, and raise an unaddressed segment."""
    addresses, datas = [], []
    for p in range(8):
        for c, d in ((p % 4, 0b0101), ((p + 1) % 4, 0b1010)):
            addresses.append(word(p, c, True))
            datas.append(d)
    order = [14] + [k ^ 1 for k in range(14)] + [15]
    written = [a | (0b100 if a >> 3 == 1 else 0) for a in addresses]
    read = [a | (0b100 if a >> 3 == 5 else 0) for a in addresses]
    return [Segment("vdd", 1, writes(written, datas) + reads((read[k], datas[k]) for k in order), 200.0,
                    lead=1, trail=0)]


def rw_normal():
    """Normal mode at vddn, 20 MHz: 16 words, one in every row, written in row
    order, odd rows 1111 and even rows 0000. Rows 2k+1 and 2k+2 (k = 0..6)
    share a word group, so that a write that also reached the row written
    before it changes a word that is read; rows 0 and 15 are in word group
    0 (addresses 0 and 60, the drawn column's nearest and farthest rows);
    every group four times. The two rows of a pair (2p, 2p+1) lie in
    different word groups, so that func_tt, whose normal-mode half this is,
    enters coupling mode with every pair holding one value. Every word is
    read at the end, the reads alternating 0000 and 1111 (every read changes
    every output); the last four accesses are access_normal's last four
    (timed_reads): 0 read (0000), then 60, whose every Q rises (CLK edge
    NORMAL_EDGES[0]); 60 written 0000 and read again, every Q falling
    (NORMAL_EDGES[1]). Those two reads give the data-line split at SAE in
    normal mode (row split_at_sae_normal): two cycles more than the 16
    reads, for a falling read at 60 after a read of its complement."""
    rows = range(16)
    groups = [0 if r in (0, 15) else ((r - 1) // 2 + 1) % 4 for r in rows]
    addresses = [word(r, g, False) for r, g in zip(rows, groups)]
    datas = [0b1111 if r % 2 else 0b0000 for r in rows]
    if (addresses[0], datas[0]) != (word(0, 0, False), 0) or (addresses[15], datas[15]) != (WORST_NORMAL, 0b1111):
        raise StimulusError("rw_normal's first and last rows are not access_normal's near and worst words")
    order = alternating(list(zip(addresses, datas))[1:15], 0b1111)
    timed = timed_reads(WORST_NORMAL, word(0, 0, False))[2:]     # the two writes are among the 16
    return [Segment("vddn", 0, writes(addresses, datas) + reads(order) + timed, 50.0, lead=1, trail=0)]


#: The worst address of the drawn column (word group 0, column 0 = bit 0): pair
#: 7, rows 14 and 15, the far end of the bitlines from the periphery at row 0.
#: In normal mode row 15, the last row.
WORST_COUPLED = word(7, 0, True)
WORST_NORMAL = word(15, 0, False)
#: The CLK edges (counted from 1, the idle cycle first) of rw_normal's two
#: timed reads (the same edges in func_tt, whose normal half is rw_normal's):
#: one idle cycle, 16 writes, 15 reads, then 60 read (every Q rising) and,
#: after a write, read again (every Q falling). tests/test_stimulus.py checks
#: them against the .access files and the posts in signoff/eggtwin.toml.
NORMAL_EDGES = (33, 35)
#: The CLK edges (counted from 1, the two idle cycles first) of the access
#: benches' timed reads: every Q rising, then every Q falling. The access
#: benches keep two idle cycles before their accesses, so that the figures
#: keep their names (edge6_..., edge8_..., read by scripts/plots.py).
ACCESS_EDGES = (6, 8)


def timed_reads(worst, near):
    """worst written 1111 and near (word group 0 of the first pair or row)
    0000; near read, then worst: every Q rises (edge 6); worst written 0000
    and read: every Q falls (edge 8)."""
    return [Access(1, 1, worst, 0b1111), Access(1, 1, near, 0b0000), Access(1, 0, near, 0b0000),
            Access(1, 0, worst, 0b1111), Access(1, 1, worst, 0b0000), Access(1, 0, worst, 0b0000)]


def access():
    """Coupling mode, 5 MHz, through the drawn column at its worst address 56
    (pair 7, word group 0): a read where every Q rises after a read of the
    complement, and one where every Q falls (after a write of 0000 over 1111)."""
    return [Segment("vdd", 1, timed_reads(WORST_COUPLED, word(0, 0, True)), 200.0, lead=2, trail=0)]


def access_normal():
    """Normal mode at vddn, 20 MHz, through the drawn column at its worst row
    15 (address 60, word group 0): every Q rising after a read of the
    complement, then every Q falling, as in access."""
    return [Segment("vddn", 0, timed_reads(WORST_NORMAL, word(0, 0, False)), 50.0, lead=2, trail=0)]


def model():
    """Coupling mode, 60 ns cycles: the reads of access (address 56, every Q
    rising, then every Q falling), for the model bench's transistor side, one
    idle cycle before them (the timed reads at CLK edges 5 and 7). The
    short period keeps the run short; the high phase (30 ns) still holds the
    slowest read (about 18 ns at ss_cold, 1.14 V, extracted column) and the
    low phase the precharge."""
    return [Segment("vdd", 1, timed_reads(WORST_COUPLED, word(0, 0, True)), 60.0, lead=1, trail=0)]


def energy():
    """Coupling mode, 5 MHz: write two words of word group 0 (through the drawn
    column), pair 7's and pair 0's, then eight reads alternating between them
    (every Q bit toggles at every read), for the charge per read."""
    a, b = word(7, 0, True), word(0, 0, True)
    reads_ = [Access(1, 0, a if k % 2 == 0 else b, 0b1010 if k % 2 == 0 else 0b0101) for k in range(8)]
    return [Segment("vdd", 1, [Access(1, 1, a, 0b1010), Access(1, 1, b, 0b0101), *reads_], 200.0, 400.0)]


#: ns with the clock stopped at the end of the standby bench: the nodes that
#: no device holds settle through leakage alone (the segment drivers' N1 for
#: about 60 us at ff, 70 C); the bench (benches/standby.sp) averages the last
#: half and compares it with the quarter before, its header says why 256 us.
STANDBY_TAIL = 256000.0


def standby():
    """Coupling mode: one word of every pair written (pair p in word group
    p % 4, so that every word group and every row pair is written, 0110 and
    1001 by turns) and read back once, the clock then stopped low with CE
    low for STANDBY_TAIL. The standby current is taken from the end of the run. Every pair
    holds one value on both rows, so that no link carries a fight current:
    the words written are written to both rows of their pair, and the cells
    never written start alike on both rows (follow()). Writing all 32 words
    costs 24 more cycles of a macro transient and leaves the array in the
    same kind of state: pairs in agreement, both values present."""
    addresses = [word(p, p % 4, True) for p in range(8)]
    datas = [(0b0110 if p % 2 else 0b1001) for p in range(8)]
    return [Segment("vdd", 1, writes(addresses, datas) + [Access(1, 0, addresses[0], datas[0])], 50.0, STANDBY_TAIL)]


def mode_change():
    """Mode changes with data in the array (outside CI: make mode-change).
    Normal mode at vddn, 20 MHz: pairs 0 and 1 (word group 0) written with
    both rows alike (0101 and 1010), pairs 2 and 3 with their rows unlike
    (row 4 0101, row 5 1010; row 6 1010, row 7 0101), and read back. Then
    with the clock stopped CL rises while the rail ramps down to vdd, and
    each pair is read once in coupling mode at 5 MHz: pairs 0 and 1 should
    keep their word; for pairs 2 and 3 the word is undefined, and the
    expected word is the even row's (the bench counts how many came out
    so). Then CL falls while the rail ramps back up to vddn, and all eight
    rows are read in normal mode: both rows of a pair should now hold the
    word that the pair kept (the expected word is the one read in coupling
    mode for pairs 0 and 1, the even row's for pairs 2 and 3)."""
    rows = list(range(8))
    data = [0b0101, 0b0101, 0b1010, 0b1010, 0b0101, 0b1010, 0b1010, 0b0101]
    normal = [word(r, 0, False) for r in rows]
    before = alternating(zip(normal, data))
    pairs = [(word(p, 0, True), data[2 * p]) for p in range(4)]
    coupled = alternating(pairs, before[-1][1])
    after = alternating([(word(r, 0, False), data[r & ~1]) for r in rows], coupled[-1][1])
    return [Segment("vddn", 0, writes(normal, data) + reads(before), 50.0),
            Segment("vdd", 1, reads(coupled), 200.0, mixed=True),
            Segment("vddn", 0, reads(after), 50.0)]


#: Stimulus of benches run outside CI (make targets); not in BENCHES, whose
#: rules tests/test_stimulus.py holds every sign-off bench to.
OUTSIDE_CI = {"mode_change": mode_change}

ROWS = 16
COLUMNS = 16
BITS = 4


class StimulusError(ValueError):
    """A bench's accesses break a rule of the stimulus."""


def cells(acc, cl):
    """The cells (row, column, data bit) that an access reaches: bit b of word
    group c sits in column 4c + b; a coupling-mode write reaches both rows of
    the pair, a read the even row (the two hold one value)."""
    group = acc.addr & 3
    if not cl:
        rows = [acc.addr >> 2]
    else:
        rows = [2 * (acc.addr >> 3)] + ([2 * (acc.addr >> 3) + 1] if acc.we else [])
    return [(r, 4 * group + b, acc.data >> b & 1) for r in rows for b in range(BITS)]


def follow(segments):
    """Follows the array through the accesses. Returns (start, held): start
    {(row, column): bit} is every cell's initial bit (the BL-side node's level),
    the complement of the first bit written to it; held [(access, word)] gives
    every read with the word that the array holds there. A pair entering
    coupling mode holds one value: a cell not yet written takes its partner's
    bit; a cell never written starts with its partner (0 when neither is
    written). A pair that enters a segment marked mixed holding two values is
    left as it was (what it then holds is what the bench measures; a read
    there is expected to give the even row's word). Raises StimulusError when
    a pair enters any other coupling-mode segment holding two values, when a
    cell's first write would not change it, or when a read
    reaches a cell never written."""
    start, now, written, held = {}, {}, set(), []
    for seg in segments:
        if seg.cl:
            for p in range(ROWS // 2):
                for col in range(COLUMNS):
                    even, odd = (2 * p, col), (2 * p + 1, col)
                    if even in now and odd in now and now[even] != now[odd] and not seg.mixed:
                        raise StimulusError(f"pair {p}, column {col} enters coupling mode holding two values")
                    for cell, other in ((even, odd), (odd, even)):
                        if cell not in now and other in now:
                            start[cell] = now[cell] = now[other]
        for acc in seg.accesses:
            if not acc.ce:
                continue
            if acc.we:
                for r, col, bit in cells(acc, seg.cl):
                    if (r, col) not in written and start.setdefault((r, col), 1 - bit) == bit:
                        raise StimulusError(f"row {r}, column {col} starts at {bit}, the bit first written to it")
                    now[(r, col)] = bit
                    written.add((r, col))
            else:
                bits = cells(acc, seg.cl)
                if any((r, col) not in written for r, col, _ in bits):
                    raise StimulusError(f"address {acc.addr} is read before it is written")
                held.append((acc, sum(now[(r, col)] << b for b, (r, col, _) in enumerate(bits))))
    for r in range(ROWS):
        for col in range(COLUMNS):
            if (r, col) not in start:
                start[(r, col)] = start.get((r ^ 1, col), 0)
    return start, held


BENCHES = {"func_tt": func_tt, "rw_coupled": rw_coupled, "rw_normal": rw_normal, "access": access,
           "access_normal": access_normal, "model": model, "energy": energy, "standby": standby}
PINS = ["CE", "WE", "A5", "A4", "A3", "A2", "A1", "A0", "D3", "D2", "D1", "D0"]


def build(name, segments):
    """Returns (SPICE text, expect text, end time in ns)."""
    pwl = {pin: [] for pin in PINS + ["CLK", "CL", "VDD"]}
    expect, cycles_out, t, first_rail = [], [], 10.0, segments[0].rail

    def level(rail, bit):
        return f"{{{rail}}}" if bit else "0"

    def step(pin, at, value):
        pwl[pin].append((at, value))

    # power-up: the supply and CL ramp from 0 in the first 4 ns, so that the
    # operating point is the trivial one at 0 V
    step("VDD", 0, "0")
    step("VDD", POWER_UP, level(first_rail, 1))
    step("CL", 0, "0")
    step("CL", POWER_UP, level(first_rail, segments[0].cl))
    step("CLK", 0, "0")
    for pin in PINS:
        step(pin, 0, "0")
    rail_now = first_rail
    changes = []
    for number, seg in enumerate(segments):
        if number:
            # Mode change with the clock stopped low: CL first, then the rail (or
            # the rail first when it rises), each a ramp.
            changes.append(t)
            t += GAP / 2
            step("VDD", t, level(rail_now, 1))
            step("CL", t, level(rail_now, pwl["CL"][-1][1] != "0"))
            for pin in PINS:
                step(pin, t, level(rail_now, pwl[pin][-1][1] != "0"))
            step("VDD", t + RAMP, level(seg.rail, 1))
            step("CL", t + RAMP, level(seg.rail, seg.cl))
            for pin in PINS:
                step(pin, t + RAMP, level(seg.rail, pwl[pin][-1][1] != "0"))
            t += RAMP + GAP / 2
            rail_now = seg.rail
        # idle cycles before the accesses (Segment.lead) and after them
        lead = seg.lead if seg.lead is not None else (2 if number == 0 else 1)
        if lead < 1 or (seg.trail < 1 and number + 1 < len(segments)):
            raise StimulusError(f"segment {number}: at least one idle cycle before the accesses, and one "
                                "after them before a mode change")
        cycles = [IDLE] * lead + [*seg.accesses] + [IDLE] * seg.trail
        half = seg.period / 2
        t += half  # the first access reaches the flip-flops half a period before the idle rise
        for k, acc in enumerate(cycles):
            rise = t + k * seg.period
            # the flip-flops' D for cycle k+1 changes half a period before this rise
            if k + 1 < len(cycles):
                nxt = cycles[k + 1].bits()
                at = rise - half + EDGE
                for pin in PINS:
                    old = pwl[pin][-1][1]
                    new = level(rail_now, nxt[pin])
                    if old != new:
                        step(pin, at, old)
                        step(pin, at + EDGE, new)
            step("CLK", rise, "0")
            step("CLK", rise + EDGE, level(rail_now, 1))
            step("CLK", rise + half, level(rail_now, 1))
            step("CLK", rise + half + EDGE, "0")
            # the macro captures cycle k at this rise; the bench's flip-flops
            # captured it one rise earlier
            cycles_out.append(f"{rise:.3f} {rail_now} {seg.cl} {acc.ce} {acc.we} {acc.addr} {acc.data}")
            if acc.ce and not acc.we:
                expect.append(f"{rise + 0.95 * seg.period:.3f} {rail_now} {acc.data:04b} {acc.addr}")
        reads = [t + k * seg.period for k, acc in enumerate(cycles) if acc.ce and not acc.we]
        t += len(cycles) * seg.period
        windows = {"t_read_first": reads[0] if reads else 0, "t_read_end": reads[-1] + seg.period if reads else 0,
                   "n_reads": len(reads), "t_tail_from": t, "t_tail_to": t + seg.tail}
        t += seg.tail
    end = t + 5.0
    lines = [f"* Stimulus of bench {name}: generated by benches/stimulus.py; do not edit.",
             "* Sources behind 1 kohm into the bench's launch flip-flops, CLK behind 50 ohm;",
             "* SRSTB resets the launch flip-flops for the first 8 ns; the supply ramps up from 0",
             "* in the first 4 ns."]
    # the launch flip-flops' reset: low until 8 ns (after the power-up), then at the rail
    pwl["RSTB"] = [(0, "0"), (8.0, "0"), (8.0 + EDGE, pwl["VDD"][1][1])] + [point for point in pwl["VDD"] if point[0] > 8.0 + EDGE]
    for pin in ["VDD", "RSTB", "CL", "CLK", *PINS]:
        points = " ".join(f"{at:.3f}n {value}" for at, value in pwl[pin])
        lines.append(f"VS{pin} S{pin} 0 PWL({points})")
    lines.append(f".param tstop={end:.3f}n")
    lines.append("* the last segment's reads and its tail with the clock stopped")
    windows_text = " ".join(f"{key}={value:.3f}n" if key[0] == "t" else f"{key}={value}" for key, value in windows.items())
    lines.append(".param " + windows_text)
    lines.append(".csparam " + windows_text)
    if changes:
        # where each mode change begins: the end of the last cycle before it,
        # the clock stopped low from there (a deck may change its step
        # control there, benches/func_tt.sp)
        changes_text = " ".join(f"t_change{k}={at:.3f}n" for k, at in enumerate(changes, 1))
        lines.append("* the start of each mode change (the clock stopped low after the last cycle)")
        lines.append(".param " + changes_text)
        lines.append(".csparam " + changes_text)
    # initial data (see follow): every cell at the complement of the first bit
    # written to it; the BL-side node is Q in an even row, QB in an odd row
    lines.append("* initial data: every cell at the complement of the first bit written to it,")
    lines.append("* the two cells of a pair alike in coupling mode (BL-side node: Q of an even row,")
    lines.append("* QB of an odd row); also keeps every cell off its metastable point")
    start, _ = follow(segments)
    high = "{" + first_rail + "}"
    for j in range(COLUMNS):
        col = "xb.xdut.xio0" if j == 0 else f"xb.xdut.xcol{j}"
        ics = []
        for r in range(ROWS):
            bl_side = start[(r, j)]
            q = bl_side if r % 2 == 0 else 1 - bl_side
            ics.append(f"v({col}.q{r})={high if q else '0'} v({col}.qb{r})={'0' if q else high}")
        lines.append(".ic " + " ".join(ics))
    expect_text = f"# Reads of bench {name}: generated by benches/stimulus.py; do not edit.\n" \
                  "# sample time (ns), rail, expected Q3..Q0, address\n" + "\n".join(expect) + "\n"
    access_text = f"# Cycles of bench {name}: generated by benches/stimulus.py; do not edit.\n" \
                  "# rise (ns), rail, cl, ce, we, address, data\n" + "\n".join(cycles_out) + "\n"
    return "\n".join(lines) + "\n", expect_text, access_text, end


def main(names):
    every = BENCHES | OUTSIDE_CI
    for name in names or every:
        spice, expect, cycles, _ = build(name, every[name]())
        (HERE / "stim" / f"{name}.spice").write_text(spice)
        (HERE / "stim" / f"{name}.expect").write_text(expect)
        (HERE / "stim" / f"{name}.access").write_text(cycles)


if __name__ == "__main__":
    main(sys.argv[1:])
