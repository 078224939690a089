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


def word(pair_or_row, group, coupling):
    """The address A[5:0] of a word: row r = A[5:2] (pair p = A[5:3]), group c = A[1:0]."""
    return (pair_or_row << 3 | group) if coupling else (pair_or_row << 2 | group)


def read_write(addresses, datas):
    return [Access(1, 1, a, d) for a, d in zip(addresses, datas)] + [Access(1, 0, a, d) for a, d in zip(addresses, datas)]


def func_tt():
    """16 words in normal mode at vddn (every row, every group, data and its
    complement), then 16 in coupling mode at vdd (every pair twice, every group
    four times, each pair's two words with complementary data)."""
    rows = list(range(16))
    normal = [word(r, r % 4, False) for r in rows]
    ndata = [0b0101 if r % 2 == 0 else 0b1010 for r in rows]
    ndata = [d ^ (0b1111 if r % 4 >= 2 else 0) for d, r in zip(ndata, rows)]
    coupled, cdata = [], []
    for p in range(8):
        for k, c in enumerate((p % 4, (p + 2) % 4)):
            coupled.append(word(p, c, True))
            cdata.append(0b0011 ^ (0b1111 * (k ^ p & 1)))
    return [Segment("vddn", 0, read_write(normal, ndata), 50.0), Segment("vdd", 1, read_write(coupled, cdata), 50.0)]


def rw_coupled():
    """Coupling mode, 5 MHz: 16 words. The two word groups of each pair are
    written back to back with opposite data, and the next pair's first write
    goes to the word group just written with the opposite data again, so that
    a write that also reached the previous pair (its wordlines not yet low, or
    raised before the decoder settled) changes a word that is read. Every word
    is read at the end, the first read in the pair last written (the other
    word), so that the sequence holds a write then a read of the same pair."""
    addresses, datas = [], []
    for p in range(8):
        for c, d in ((p % 4, 0b0101), ((p + 1) % 4, 0b1010)):
            addresses.append(word(p, c, True))
            datas.append(d)
    order = [14] + list(range(14)) + [15]
    writes = [Access(1, 1, a, d) for a, d in zip(addresses, datas)]
    reads = [Access(1, 0, addresses[k], datas[k]) for k in order]
    return [Segment("vdd", 1, writes + reads, 200.0)]


def rw_normal():
    """Normal mode at vddn, 20 MHz: 16 words, one in every row, rows 2k and
    2k+1 in word group k % 4 (every group four times) with opposite data, so
    that a write that also reached the previous row changes a word that is
    read. Every word is read at the end."""
    addresses = [word(r, (r // 2) % 4, False) for r in range(16)]
    datas = [0b0110 if r % 2 == 0 else 0b1001 for r in range(16)]
    datas = [d ^ (0b1111 if r % 4 >= 2 else 0) for d, r in zip(datas, range(16))]
    return [Segment("vddn", 0, read_write(addresses, datas), 50.0)]


def access():
    """Coupling mode, 5 MHz: write 1111 and 0000 to two words, read the first,
    then the second: every bit of Q falls in the timed read."""
    a, b = word(0, 0, True), word(7, 3, True)
    return [Segment("vdd", 1, [Access(1, 1, a, 0b1111), Access(1, 1, b, 0b0000), Access(1, 0, a, 0b1111),
                               Access(1, 0, b, 0b0000)], 200.0)]


def energy():
    """Coupling mode, 5 MHz: write two words, then eight reads alternating
    between them (every Q bit toggles), for the charge per read."""
    a, b = word(2, 1, True), word(5, 2, True)
    reads = [Access(1, 0, a if k % 2 == 0 else b, 0b1010 if k % 2 == 0 else 0b0101) for k in range(8)]
    return [Segment("vdd", 1, [Access(1, 1, a, 0b1010), Access(1, 1, b, 0b0101), *reads], 200.0, 400.0)]


def standby():
    """Coupling mode: every pair written in agreement (32 words), the clock then
    stopped low with CE low. The standby current is taken from the end of the run."""
    addresses = [word(p, c, True) for p in range(8) for c in range(4)]
    datas = [(0b0110 if (p + c) % 2 else 0b1001) for p in range(8) for c in range(4)]
    return [Segment("vdd", 1, [Access(1, 1, a, d) for a, d in zip(addresses, datas)] + [Access(1, 0, addresses[0], datas[0])],
                    50.0, 1000.0)]


BENCHES = {"func_tt": func_tt, "rw_coupled": rw_coupled, "rw_normal": rw_normal, "access": access, "energy": energy, "standby": standby}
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
    for number, seg in enumerate(segments):
        if number:
            # Mode change with the clock stopped low: CL first, then the rail (or
            # the rail first when it rises), each a ramp.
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
        # two idle cycles at the start flush the launch flip-flops' power-up state
        cycles = [IDLE] * (2 if number == 0 else 1) + [*seg.accesses, IDLE]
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
    # consistent pair data at the start: Q = 0 in even rows, Q = 1 in odd rows, so
    # that the BL-side nodes of each pair agree
    lines.append("* initial data, so that no cell starts at its metastable point")
    for j in range(16):
        col = "xb.xdut.xio0" if j == 0 else f"xb.xdut.xcol{j}"
        ics = []
        for r in range(16):
            q = "0" if r % 2 == 0 else "{" + first_rail + "}"
            qb = "{" + first_rail + "}" if r % 2 == 0 else "0"
            ics.append(f"v({col}.q{r})={q} v({col}.qb{r})={qb}")
        lines.append(".ic " + " ".join(ics))
    expect_text = f"# Reads of bench {name}: generated by benches/stimulus.py; do not edit.\n" \
                  "# sample time (ns), rail, expected Q3..Q0, address\n" + "\n".join(expect) + "\n"
    access_text = f"# Cycles of bench {name}: generated by benches/stimulus.py; do not edit.\n" \
                  "# rise (ns), rail, cl, ce, we, address, data\n" + "\n".join(cycles_out) + "\n"
    return "\n".join(lines) + "\n", expect_text, access_text, end


def main(names):
    for name in names or BENCHES:
        spice, expect, cycles, _ = build(name, BENCHES[name]())
        (HERE / "stim" / f"{name}.spice").write_text(spice)
        (HERE / "stim" / f"{name}.expect").write_text(expect)
        (HERE / "stim" / f"{name}.access").write_text(cycles)


if __name__ == "__main__":
    main(sys.argv[1:])
