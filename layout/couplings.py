"""The drawn summer's couplings into its two sides, from the extracted netlist.

For a pair of mirrored nets (INTP and INTN unless --pair names another), prints each other net's
capacitance to the first and to the second side by side, sorted by their difference, largest first.
A net that has a twin on the other side is set beside it: the row XDP/XDN gives XDP to INTP against
XDN to INTN. Named twins are listed below; an unnamed net (the extraction names a net by the
schematic, netN where the schematic gave none) is paired with the one unnamed net whose devices are
its own with the two sides exchanged. Reads the extracted netlist only, and only reports.

    python layout/couplings.py [netlist] [--pair A B] [--all] [--top N] [--totals NET ...]

The netlist is build/extracted/mt_summer.spice unless named.
"""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from summer_wires import CELL, NetlistError, capacitors, cards  # noqa: E402

NETLIST = "build/extracted/mt_summer.spice"

# the two sides' named nets, INTP's side first
TWINS = [("INTP", "INTN"), ("XDP", "XDN"), ("XP", "XN"), ("PREBP", "PREBN"), ("C1BP", "C1BN"),
         ("C2BP", "C2BN"), ("C3BP", "C3BN"), ("MGBP", "MGBN"), ("DPRE", "DPREB"), ("D1", "D1B"), ("D2", "D2B"),
         ("D3", "D3B")]
PAIRS = [("INTP", "INTN"), ("XDP", "XDN"), ("PREBP", "PREBN"), ("C1BP", "C1BN")]
UNNAMED = re.compile(r"net\d+|a_.*", re.IGNORECASE)


def coupling_table(found):
    """{(a, b): fF} in both orders, names in upper case; a node's loop on itself counts nothing."""
    table = {}
    for a, b, farads in found:
        a, b = a.upper(), b.upper()
        if a == b:
            continue
        for key in ((a, b), (b, a)):
            table[key] = table.get(key, 0.0) + farads * 1e15
    return table


def devices(text, cell=CELL):
    """(model, nodes, settings) of each device card inside the cell; nodes in upper case."""
    found = []
    depth = 0
    for line, card in cards(text):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            depth += 1
            inside = depth == 1 and len(words) > 1 and words[1].lower() == cell.lower()
            continue
        if head == ".ends":
            depth -= 1
            continue
        if depth != 1 or not inside or head[0] not in "xm":
            continue
        plain = [w for w in words[1:] if "=" not in w]
        settings = tuple(sorted(w.lower() for w in words[1:] if "=" in w and w.split("=")[0].lower() in ("w", "l")))
        if len(plain) < 3:
            raise NetlistError(f"line {line}: device card cannot be parsed: {card}")
        found.append((plain[-1].lower(), [n.upper() for n in plain[:-1]], settings))
    return found


def signature(net, cards_of, swap):
    """What a net's devices look like from the net: itself @, named nets by name (swapped to the
    other side by swap), other unnamed nets *. A transistor's drain and source are one unordered pair."""
    seen = Counter()
    for model, nodes, settings in cards_of[net]:
        names = ["@" if n == net else ("*" if UNNAMED.fullmatch(n) else swap.get(n, n)) for n in nodes]
        if len(names) == 4:
            names = [tuple(sorted((names[0], names[2]))), names[1], names[3]]
        seen[(model, tuple(map(str, names)), settings)] += 1
    return frozenset(seen.items())


def find_twins(found, twins=TWINS):
    """Named twins, and each unnamed net paired with the one unnamed net that mirrors it."""
    swap = {}
    for p, n in twins:
        swap[p], swap[n] = n, p
    cards_of = {}
    for card in found:
        for node in set(card[1]):
            cards_of.setdefault(node, []).append(card)
    unnamed = sorted(n for n in cards_of if UNNAMED.fullmatch(n))
    own = {n: signature(n, cards_of, {}) for n in unnamed}
    mirrored = {n: signature(n, cards_of, swap) for n in unnamed}
    pairs = list(twins)
    for net in unnamed:
        if own[net] == mirrored[net]:
            continue
        match = [m for m in unnamed if m != net and own[m] == mirrored[net]]
        if len(match) == 1 and net < match[0]:
            # INTP's side first: the net that reaches INTP (or a named net of INTP's side) leads
            p, n = (net, match[0])
            if not any(node in {a for a, _ in twins} for _, nodes, _ in cards_of[net] for node in nodes):
                p, n = n, p
            pairs.append((p, n))
    return pairs


def rows(table, first, second, twins=TWINS):
    """(label, to first, to second, difference) for each net that couples to either side.

    A net with a twin is read into the first side and its twin into the second; the pair itself is
    left out.
    """
    known = {a for a, _ in table}
    for side in (first, second):
        if side not in known:
            raise NetlistError(f"no capacitor on {side}")
    mirror = {}
    for p, n in twins:
        mirror[p], mirror[n] = (p, n), (p, n)
    if mirror.get(first) != (first, second):
        mirror = {}
    out = []
    done = set()
    for net in sorted(known - {first, second}):
        if net in done:
            continue
        pair = mirror.get(net)
        if pair is not None and pair != (first, second):
            p, n = pair
            done.update(pair)
            a, b = table.get((p, first), 0.0), table.get((n, second), 0.0)
            label = f"{p}/{n}"
        else:
            done.add(net)
            a, b = table.get((net, first), 0.0), table.get((net, second), 0.0)
            label = net
        if a or b:
            out.append((label, a, b, a - b))
    out.sort(key=lambda row: (-abs(row[3]), row[0]))
    return out


def total(table, net):
    net = net.upper()
    if not any(a == net for a, _ in table):
        raise NetlistError(f"no capacitor on {net}")
    return sum(value for (a, _), value in table.items() if a == net)


def report(table, first, second, twins=TWINS, limit=None):
    found = rows(table, first, second, twins)
    lines = [f"{'net':<16}{first:>9}{second:>9}{'diff':>9}   fF"]
    for label, a, b, d in found[:limit]:
        lines.append(f"{label:<16}{a:9.3f}{b:9.3f}{d:+9.3f}")
    sa, sb = total(table, first), total(table, second)
    lines.append(f"{'total':<16}{sa:9.3f}{sb:9.3f}{sa - sb:+9.3f}")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", nargs="?", default=NETLIST)
    parser.add_argument("--pair", nargs=2, metavar=("A", "B"), default=("INTP", "INTN"))
    parser.add_argument("--all", action="store_true", help="INTP/INTN, then each other named pair of the block")
    parser.add_argument("--top", type=int, default=None, help="only the largest differences")
    parser.add_argument("--totals", nargs="*", default=(), metavar="NET", help="each net's whole capacitance")
    args = parser.parse_args(argv[1:])
    try:
        text = Path(args.netlist).read_text()
        table = coupling_table(capacitors(text))
        twins = find_twins(devices(text))
        pairs = PAIRS if args.all else [tuple(n.upper() for n in args.pair)]
        for index, (a, b) in enumerate(pairs):
            if index:
                print()
            print("\n".join(report(table, a, b, twins, args.top)))
        if args.totals:
            print()
            for net in args.totals:
                print(f"{net.upper():<16}{total(table, net):9.3f} fF")
    except OSError as failure:
        print(f"couplings: cannot read {args.netlist}: {failure.strerror}", file=sys.stderr)
        return 1
    except NetlistError as failure:
        print(f"couplings: {args.netlist}: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
