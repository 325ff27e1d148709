#!/usr/bin/env python3
# ============================================================================
# sort_netlist.py              fixed element order for extracted netlists
# ============================================================================
# python3 layout/sort_netlist.py IN OUT
#
# Magic's ext2spice writes the coupling capacitors of one layout in an order
# and under names that change from run to run, and ngspice's results move by
# microvolts with the element order. Every element of a .subckt is therefore
# sorted by its text after the name, devices ahead of capacitors, and each
# name of Magic's own form (a letter and a number) is numbered again in that
# order. Names of any other form are kept.

import re
import sys


class NetlistError(Exception):
    pass


def element_key(element):
    name, body = element
    return (name[0].upper() == "C", name[0].upper(), body)


def sort_elements(elements):
    counts = {}
    lines = []
    for name, body in sorted(elements, key=element_key):
        if re.fullmatch(r"[A-Za-z]\d+", name):
            letter = name[0]
            index = counts.get(letter.upper(), 0)
            counts[letter.upper()] = index + 1
            name = f"{letter}{index}"
        lines.append(f"{name} {body}" if body else name)
    return lines


def sort_netlist(text):
    out, elements = [], None
    in_header = False
    for number, line in enumerate(text.split("\n"), 1):
        stripped = line.strip()
        lower = stripped.lower()

        # Continuation of the line above
        if stripped.startswith("+"):
            if in_header:
                out.append(line)
            elif elements:
                name, body = elements[-1]
                elements[-1] = (name, f"{body}\n{line}")
            else:
                raise NetlistError(f"line {number}: continuation with no element above it")
            continue
        in_header = False

        # Subcircuit bounds
        if lower.startswith(".subckt"):
            if elements is not None:
                raise NetlistError(f"line {number}: .subckt inside another .subckt")
            out.append(line)
            elements, in_header = [], True
        elif lower.startswith(".ends"):
            if elements is None:
                raise NetlistError(f"line {number}: .ends with no .subckt")
            out.extend(sort_elements(elements))
            out.append(line)
            elements = None

        # Elements, comments and blank lines
        elif elements is not None:
            if not re.match(r"[A-Za-z]", stripped):
                raise NetlistError(f"line {number}: not an element inside a .subckt: {stripped[:60]!r}")
            name, *body = stripped.split(None, 1)
            elements.append((name, body[0] if body else ""))
        elif stripped == "" or stripped.startswith("*") or lower == ".end":
            out.append(line)
        else:
            raise NetlistError(f"line {number}: element outside a .subckt: {stripped[:60]!r}")

    if elements is not None:
        raise NetlistError("the last .subckt has no .ends")
    if not any(line.strip().lower().startswith(".subckt") for line in out):
        raise NetlistError("no .subckt in the netlist")
    return "\n".join(out)


def main():
    if len(sys.argv) != 3:
        print("usage: sort_netlist.py IN OUT", file=sys.stderr)
        return 2
    try:
        with open(sys.argv[1]) as source:
            text = sort_netlist(source.read())
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"sort_netlist.py: {sys.argv[1]}: {error}", file=sys.stderr)
        return 1
    with open(sys.argv[2], "w") as target:
        target.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
