#!/usr/bin/env python3
# ============================================================================
# fixture.py : flat counter netlist from extracted slice netlists
# ============================================================================

import argparse
import pathlib
import sys

ROOT      = pathlib.Path(__file__).resolve().parents[3]
EXTRACTED = ROOT / "build" / "extracted"
SLICES    = ("garc_cntbit_1", "garc_csprop_1", "garc_csmux_1", "garc_endtap_1")
NAMES     = {8: "garc_cnt8_csel", 16: "garc_cnt16_csel"}
SUPPLIES  = ("VDD", "VSS")


class FixtureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Slice netlists
# ----------------------------------------------------------------------------

class Slice:
    def __init__(self, name, ports, lines):
        self.name, self.ports, self.lines = name, ports, lines


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise FixtureError(f"continuation without a line: {raw!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def read_slice(folder, name):
    path = pathlib.Path(folder) / f"{name}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise FixtureError(f"cannot read {path}: {error} (make builds the extracted netlists)") from error
    ports, body = None, []
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            ports = words[2:]
        elif keyword == ".ends":
            if ports is None:
                raise FixtureError(f"{path}: .ends before .subckt {name}")
            return Slice(name, ports, body)
        elif ports is not None:
            if keyword.startswith("."):
                raise FixtureError(f"{path}: unexpected {words[0]} inside {name}")
            body.append(words)
    raise FixtureError(f"{path}: no complete .subckt {name}")


def terminals(words):
    """Node positions of a device line: X devices up to the model name, C and R two."""
    kind = words[0][0].upper()
    if kind == "X":
        plain = [index for index, word in enumerate(words) if "=" not in word]
        if len(plain) < 3:
            raise FixtureError(f"device line without nodes: {' '.join(words)}")
        return range(1, plain[-1])
    if kind in "CR":
        if len(words) < 4:
            raise FixtureError(f"short device line: {' '.join(words)}")
        return range(1, 3)
    raise FixtureError(f"device kind {kind} is not expected in a slice: {' '.join(words)}")


# ----------------------------------------------------------------------------
# Row of the carry-select counter
# ----------------------------------------------------------------------------

def row(bits, si_high=(), rst_high=()):
    """Instances left to right as (instance, slice, {port: row net})."""
    if bits <= 0 or bits % 4:
        raise FixtureError(f"a counter has a positive multiple of 4 bits, not {bits}")
    for bit in (*si_high, *rst_high):
        if not 0 <= bit < bits:
            raise FixtureError(f"bit {bit} is outside the counter")
    # An endtap stands before each bit. The one at the row start ties C(0)
    # high, and the first of each block ties S(4j) high and the mux's G low.
    blocks = bits // 4
    places = [("xtap0", "garc_endtap_1", {"H": "c0"})]
    for block in range(blocks):
        first = 4 * block
        for bit in range(first, first + 4):
            tap = {"H": f"s{first}", "L": f"g{block}"} if bit == first else {}
            si = f"s{first}" if bit in si_high else f"s{bit}"
            so = f"p{block}" if bit == first + 3 else f"s{bit + 1}"
            places.append((f"xtap{bit + 1}", "garc_endtap_1", tap))
            clear = f"s{first}" if bit in rst_high else "RST_N"
            places.append((f"xbit{bit}", "garc_cntbit_1",
                           {"CK": "CK", "T": f"t{bit}", "RST_N": clear, "Q": f"Q[{bit}]"}))
            places.append((f"xprop{bit}", "garc_csprop_1",
                           {"SI": si, "Q": f"Q[{bit}]", "C": f"c{block}", "SO": so, "T": f"t{bit}"}))
        if block < blocks - 1:
            places.append((f"xmux{block}", "garc_csmux_1",
                           {"CI": f"c{block}", "P": f"p{block}", "G": f"g{block}", "CO": f"c{block + 1}"}))
    places.append((f"xtap{bits + 1}", "garc_endtap_1", {}))
    return places


def flatten(name, bits, slices, si_high=(), rst_high=()):
    """The counter as one flat subcircuit, inner nets named instance_net."""
    ports = ["CK", "RST_N", *(f"Q[{bit}]" for bit in range(bits)), *SUPPLIES]
    lines = [f"* {name}, flat test fixture from the extracted slice netlists",
             f".subckt {name} {' '.join(ports)}"]
    counts = {}
    for instance, cell, wiring in row(bits, si_high, rst_high):
        part = slices[cell]
        unknown = set(wiring) - set(part.ports)
        if unknown:
            raise FixtureError(f"{cell} has no port {', '.join(sorted(unknown))}")

        def net(node):
            if node in SUPPLIES:
                return node
            return wiring.get(node, f"{instance}_{node}")

        for words in part.lines:
            nodes = terminals(words)
            kind = "Cw" if words[0][0].upper() == "C" else words[0][0].upper()
            number = counts.get(kind, 0)
            counts[kind] = number + 1
            renamed = [f"{kind}{number}"] + [net(word) if index in nodes else word
                                            for index, word in enumerate(words) if index]
            lines.append(" ".join(renamed))
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def write(out, bits, extracted=EXTRACTED, si_high=(), rst_high=(), name=None):
    slices = {cell: read_slice(extracted, cell) for cell in SLICES}
    text = flatten(name or NAMES.get(bits, f"garc_cnt{bits}_csel"), bits, slices, si_high, rst_high)
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a flat carry-select counter netlist for the counter bench.")
    parser.add_argument("bits", type=int, help="counter width, a multiple of 4")
    parser.add_argument("--out", required=True, help="netlist to write")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of the extracted slice netlists")
    parser.add_argument("--si-high", type=int, action="append", default=[], metavar="BIT",
                        help="tie SI of this bit to the block's tie-high (a planted fault)")
    parser.add_argument("--rst-high", type=int, action="append", default=[], metavar="BIT",
                        help="tie RST_N of this bit to the block's tie-high (a planted fault)")
    parser.add_argument("--name", help="subcircuit name (default garc_cnt<bits>_csel)")
    args = parser.parse_args(argv)
    try:
        path = write(args.out, args.bits, args.extracted, args.si_high, args.rst_high, args.name)
    except FixtureError as error:
        print(f"fixture: {error}", file=sys.stderr)
        return 1
    print(f"fixture: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
