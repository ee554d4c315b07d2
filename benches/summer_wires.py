"""The drawn summer's wiring: each net that had a wire estimate, its extracted capacitance beside that estimate.

Reads the capacitors of the extracted netlist ($SIGNOFF_NETLIST, or the file named on the command line) inside
the summer's own subcircuit. A net's figure is the sum of every capacitor between it and any other node.
"""

import os
import re
import sys
from pathlib import Path

CELL = "mt_summer"

# The schematic's wire estimates, fF, before the block was drawn. The layout labels each of these nets by
# this name (in the schematic's netlist XDP, XDN, TAIL, PREBP, PREBN, C1BP and C1BN were unnamed).
ESTIMATES_FF = {
    "XDP": 3, "XDN": 3, "TAIL": 3,
    "INTP": 50, "INTN": 50,
    "RSTB": 5, "RST": 5,
    "SC": 5, "SCV": 5,
    "PREBP": 1, "PREBN": 1, "C1BP": 1, "C1BN": 1,
    "G1": 2, "G1V": 2,
}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
# a number, a scale and at most the unit F after it
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?f?", re.IGNORECASE)


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number: 3f, 3fF, 0.003p and 3e-15 are the same; 3x is refused."""
    found = NUMBER.fullmatch(text)
    if not found:
        raise ValueError(text)
    value, suffix = found.groups()
    return float(value) * SUFFIXES.get((suffix or "").lower(), 1.0)


def cards(text):
    """(line number, card) for each card, continuation lines joined and comments dropped."""
    joined = []
    for index, line in enumerate(text.splitlines(), 1):
        line = re.split(r"\s\$|;", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {index}: a continuation with no card before it")
            joined[-1][1] += " " + line[1:].strip()
            continue
        joined.append([index, line.strip()])
    return [tuple(card) for card in joined]


def capacitor(line, card):
    """(node, node, farads) of one capacitor card; m multiplies."""
    words = card.split()
    if len(words) < 4:
        raise NetlistError(f"line {line}: capacitor card cannot be parsed: {card}")
    nodes, rest = words[1:3], words[3:]
    settings = {}
    value = None
    for word in rest:
        key, equals, text = word.partition("=")
        try:
            if equals:
                settings[key.lower()] = number(text)
            elif value is None:
                value = number(word)
            else:
                raise ValueError(word)
        except ValueError:
            raise NetlistError(f"line {line}: capacitor card cannot be parsed: {card}") from None
    if value is None:
        value = settings.pop("c", None)
    if value is None:
        raise NetlistError(f"line {line}: capacitor card has no value: {card}")
    return nodes[0], nodes[1], value * settings.get("m", 1.0)


def capacitors(text, cell=CELL):
    """Every capacitor inside the subcircuit cell. Every card of the file must read as SPICE."""
    found = []
    stack = []
    seen = False
    for line, card in cards(text):
        head = card.split()[0].lower()
        if head == ".subckt":
            words = card.split()
            if len(words) < 2:
                raise NetlistError(f"line {line}: .subckt with no name")
            stack.append(words[1].lower())
            seen = seen or stack == [cell.lower()]
        elif head == ".ends":
            if not stack:
                raise NetlistError(f"line {line}: .ends with no .subckt")
            stack.pop()
        elif head.startswith("."):
            continue
        elif not head[0].isalpha():
            raise NetlistError(f"line {line}: cannot be parsed: {card}")
        elif head[0] == "c":
            a, b, farads = capacitor(line, card)
            if stack == [cell.lower()]:
                found.append((a, b, farads))
    if not seen:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    if stack:
        raise NetlistError(f"subcircuit {stack[-1]} has no .ends")
    return found


def totals(found, nets):
    """Each net's capacitance to every other node, fF; a net with no capacitor fails."""
    wanted = {net.lower(): net for net in nets}
    total = {net: 0.0 for net in nets}
    counted = {net: 0 for net in nets}
    for a, b, farads in found:
        if a.lower() == b.lower():
            continue
        for node in (a, b):
            net = wanted.get(node.lower())
            if net is not None:
                total[net] += farads * 1e15
                counted[net] += 1
    missing = [net for net in nets if not counted[net]]
    if missing:
        raise NetlistError(f"no capacitor on {', '.join(missing)}")
    return total


def figures(total, estimates=ESTIMATES_FF):
    """Printed figures: each net extracted and estimated, and INTP less INTN over their mean."""
    rows = []
    for net, estimate in estimates.items():
        rows.append((f"{net.lower()}_ff", total[net]))
        rows.append((f"{net.lower()}_estimate_ff", float(estimate)))
    mean = (total["INTP"] + total["INTN"]) / 2
    rows.append(("intp_intn_difference_pct", 100 * (total["INTP"] - total["INTN"]) / mean))
    return rows


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("summer_wires: no netlist (SIGNOFF_NETLIST is not set)", file=sys.stderr)
        return 1
    try:
        text = Path(path).read_text()
        rows = figures(totals(capacitors(text), list(ESTIMATES_FF)))
    except OSError as failure:
        print(f"summer_wires: cannot read the netlist {path}: {failure.strerror}", file=sys.stderr)
        return 1
    except NetlistError as failure:
        print(f"summer_wires: {path}: {failure}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
