"""Writes a flat SPICE netlist with its capacitors in one fixed order, from standard input.

Magic writes the capacitors of a flat extraction in an order that changes from run to run, and
the transient solver's rounding, and so whether a marginal step converges, follows that order.
"""

import sys


def main():
    lines = sys.stdin.read().splitlines()
    capacitors = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) == 4:
            capacitors.append((tuple(sorted(words[1:3])), words[3]))
    if not capacitors:
        sys.exit("sort_caps: the netlist holds no capacitor")
    out, placed = [], False
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) == 4:
            if not placed:
                out += [f"C{index} {a} {b} {value}" for index, ((a, b), value) in enumerate(sorted(capacitors))]
                placed = True
            continue
        out.append(line)
    print("\n".join(out))


if __name__ == "__main__":
    main()
