"""Copy of an OpenSTA SDF that the Icarus SDF reader accepts, keeping the cells' unconditional paths."""

import re
import sys

# Icarus refuses min::max triples without a typical value in the header, empty
# DELAY blocks, conditional paths and, without -ginterconnect, wire delays. The
# wire delays of the routed block are a few ps, so they are dropped.
DROPPED_HEADER = re.compile(r"^\s*\((VOLTAGE|TEMPERATURE|PROCESS) ")


def cells(lines):
    """Splits an SDF into its header, its CELL blocks and its closing line."""
    header, blocks, block, depth = [], [], None, 0
    for line in lines[:-1]:
        if block is None and line.strip() == "(CELL":
            block, depth = [], 0
        if block is None:
            header.append(line)
            continue
        block.append(line)
        depth += line.count("(") - line.count(")")
        if depth == 0:
            blocks.append(block)
            block = None
    if block is not None or lines[-1].strip() != ")":
        raise ValueError("the SDF is cut short")
    return header, blocks, lines[-1]


def convert(text):
    lines = text.rstrip("\n").split("\n")
    header, blocks, closing = cells(lines)
    kept = [line for line in header if not DROPPED_HEADER.match(line)]
    for block in blocks:
        body, index = [], 0
        while index < len(block):
            line = block[index]
            if line.lstrip().startswith("(COND "):
                index += 2
                continue
            if not line.lstrip().startswith("(INTERCONNECT "):
                body.append(line)
            index += 1
        if any(line.lstrip().startswith(("(IOPATH ", "(TIMINGCHECK")) for line in body):
            kept.extend(body)
    kept.append(closing)
    return "\n".join(kept) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: icarus_sdf.py IN OUT")
    with open(sys.argv[1]) as source:
        converted = convert(source.read())
    with open(sys.argv[2], "w") as target:
        target.write(converted)
