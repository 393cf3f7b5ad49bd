#!/usr/bin/env python3
import argparse
import sys
from collections import defaultdict
from pathlib import Path

HEADER = "Device;Net1;Net2;Capacitance [fF]"


class NetlistError(Exception):
    pass


def read_pairs(path):
    """Capacitance in fF of every pair of nets, summed over both orders and repeated rows."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    lines = path.read_text(encoding="utf-8").splitlines()
    if not lines or not lines[0].startswith(HEADER):
        raise NetlistError(f"{path}: first line is not the kpex header '{HEADER}'")

    pairs = defaultdict(float)
    nets = set()
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split(";")
        if len(fields) not in (4, 5) or not fields[1] or not fields[2]:
            raise NetlistError(f"{path}:{number}: not a row of device, two nets and a value: {line!r}")
        _, first, second, capacitance = fields[:4]
        resistance = fields[4] if len(fields) == 5 else ""

        # Resistor rows of --mode RC carry no capacitance.
        if not capacitance and resistance:
            continue
        try:
            value = float(capacitance)
        except ValueError:
            raise NetlistError(f"{path}:{number}: capacitance {capacitance!r} is no number") from None
        nets.update((first, second))
        if first != second:
            pairs[frozenset((first, second))] += value
    if not pairs:
        raise NetlistError(f"{path}: holds no capacitance")
    return pairs, nets


def coupling(pairs, first, second):
    return pairs.get(frozenset((first, second)), 0.0)


def total(pairs, net):
    return sum(value for pair, value in pairs.items() if net in pair)


def neighbours(pairs, net):
    found = [(next(iter(pair - {net})), value) for pair, value in pairs.items() if net in pair]
    return sorted(found, key=lambda item: (-item[1], item[0]))


def summary(pairs, nets, fixed):
    """Rows of each net's capacitance to the fixed nets, to the other listed nets and in all."""
    rows = []
    for net in nets:
        row = {"net": net}
        for other in fixed:
            row[other] = coupling(pairs, net, other)
        for other in nets:
            if other != net:
                row[other] = coupling(pairs, net, other)
        row["fixed"] = sum(coupling(pairs, net, other) for other in fixed)
        row["all"] = total(pairs, net)
        rows.append(row)
    return rows


def format_table(rows, columns):
    header = ["net"] + [f"to {column}" for column in columns[:-2]] + ["fixed total", "all nets"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        cells = [row["net"]] + [f"{row[column]:.3f}" if column in row else "" for column in columns]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Capacitances of chosen nets from the CSV netlist of kpex's 2.5D engine.")
    parser.add_argument("netlist", help="the *_k25d_pex_netlist.csv of a kpex run")
    parser.add_argument("nets", nargs="+", help="nets to report")
    parser.add_argument("--fixed", default="avss,VSUBS", help="comma-separated nets at a fixed potential")
    parser.add_argument("--all", action="store_true", help="also list every neighbour of each net")
    args = parser.parse_args(argv)
    fixed = [net for net in args.fixed.split(",") if net]

    try:
        pairs, present = read_pairs(args.netlist)
        missing = [net for net in args.nets + fixed if net not in present]
        if missing:
            raise NetlistError(f"{args.netlist}: no net named {', '.join(missing)}")
    except NetlistError as error:
        print(f"kpex_caps: {error}", file=sys.stderr)
        return 1

    columns = fixed + [net for net in args.nets if len(args.nets) > 1] + ["fixed", "all"]
    print(f"capacitance in fF, {args.netlist}")
    print(format_table(summary(pairs, args.nets, fixed), columns))
    if args.all:
        for net in args.nets:
            print(f"neighbours of {net}: " + ", ".join(f"{other} {value:.3f}" for other, value in neighbours(pairs, net)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
