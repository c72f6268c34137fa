#!/usr/bin/env python3
"""Icarus copy of the sg13g2 standard-cell models

Icarus rejects the kit's specify blocks (ifnone on edge paths), and the sequential
cells read their inputs through delayed_* nets that only those blocks drive. The
copy drops every specify block, ties each delayed_* net to its pin, and gives the
primitive that drives each output pin the cell's typical rise and fall delay from
the Liberty, so that a loop in the mapped netlist rings in time instead of
oscillating at one instant.
"""
import argparse
import os
import re
import sys

LIBERTY_NAME = "sg13g2_stdcell_typ_1p20V_25C.lib"

# Nominal operating point of the delay tables
SLEW_NS = 0.1
LOAD_PF = 0.005

PRIMITIVES = ("buf", "not", "and", "nand", "or", "nor", "xor", "xnor",
              "bufif0", "bufif1", "notif0", "notif1")
UDP_PREFIX = "ihp_"


class CellError(Exception):
    pass


def blocks(text, keyword):
    """(name, body) of every `keyword (name) { ... }` group at any depth."""
    found = []
    for match in re.finditer(rf"\b{keyword}\s*\(\s*\"?([\w\[\]]*)\"?\s*\)\s*\{{", text):
        depth = 1
        position = match.end()
        while depth and position < len(text):
            if text[position] == "{":
                depth += 1
            elif text[position] == "}":
                depth -= 1
            position += 1
        if depth:
            raise CellError(f"unterminated {keyword} group {match.group(1)}")
        found.append((match.group(1), text[match.end():position - 1]))
    return found


def numbers(body, key):
    match = re.search(rf"\b{key}\s*\(\s*\\?\s*((?:\"[^\"]*\"\s*,?\s*\\?\s*)+)\)", body)
    if not match:
        raise CellError(f"table without {key}")
    rows = re.findall(r"\"([^\"]*)\"", match.group(1))
    return [[float(item) for item in row.split(",")] for row in rows]


def interpolate(points, values, at):
    """Linear interpolation in a sorted index, extrapolated at both ends."""
    if len(points) == 1:
        return values[0]
    index = 1
    while index < len(points) - 1 and points[index] < at:
        index += 1
    low, high = points[index - 1], points[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (at - low) / (high - low)


def table_delay(body):
    """A delay table read at the nominal slew and load, in ns."""
    slews = numbers(body, "index_1")[0]
    loads = numbers(body, "index_2")[0] if re.search(r"\bindex_2\b", body) else None
    rows = numbers(body, "values")
    if loads is None:
        return interpolate(slews, [row[0] for row in rows], SLEW_NS) if len(rows) > 1 \
            else interpolate(slews, rows[0], SLEW_NS)
    by_slew = [interpolate(loads, row, LOAD_PF) for row in rows]
    return interpolate(slews, by_slew, SLEW_NS)


def liberty_delays(text):
    """{cell: {output pin: (rise ns, fall ns)}}, the slowest timing arc of each pin."""
    delays = {}
    for cell, cell_body in blocks(text, "cell"):
        for pin, pin_body in blocks(cell_body, "pin"):
            if not re.search(r"\bdirection\s*:\s*\"?output", pin_body):
                continue
            rise = fall = 0.0
            for _, timing in blocks(pin_body, "timing"):
                for name, table in re.findall(r"\b(cell_rise|cell_fall)\s*\(\s*\w*\s*\)\s*\{([^{}]*)\}", timing):
                    value = table_delay(table)
                    if name == "cell_rise":
                        rise = max(rise, value)
                    else:
                        fall = max(fall, value)
            delays.setdefault(cell, {})[pin] = (rise, fall)
    return delays


def add_delays(module, name, delays):
    """Put each output pin's delay on the primitive that drives it."""
    pins = delays.get(name, {})
    for pin, (rise, fall) in pins.items():
        if rise == 0.0 and fall == 0.0:
            continue
        pattern = re.compile(rf"^(\s*)(\w+)(\s*)\((\s*{re.escape(pin)}\s*,)", re.M)
        drivers = [match for match in pattern.finditer(module)
                   if match.group(2) in PRIMITIVES or match.group(2).startswith(UDP_PREFIX)]
        if len(drivers) != 1:
            raise CellError(f"{name}: found {len(drivers)} drivers of output {pin}")
        match = drivers[0]
        delayed = f"{match.group(1)}{match.group(2)} #({rise:.3f}, {fall:.3f}){match.group(3)}({match.group(4)}"
        module = module[:match.start()] + delayed + module[match.end():]
    return module


def convert(text, delays=None):
    text = re.sub(r"^\s*specify\b.*?^\s*endspecify\b[^\n]*\n", "", text, flags=re.S | re.M)
    out = []
    for line in text.splitlines(keepends=True):
        out.append(line)
        match = re.match(r"\s*wire\s+(delayed_\w+(?:\s*,\s*delayed_\w+)*)\s*;", line)
        if match:
            for name in re.split(r"\s*,\s*", match.group(1)):
                out.append(f"\tassign {name} = {name[len('delayed_'):]};\n")
    text = "".join(out)
    if not delays:
        return text

    # Delay every cell that the Liberty times
    pieces = re.split(r"(?m)^(?=module\s)", text)
    for index, piece in enumerate(pieces):
        match = re.match(r"module\s+(\w+)", piece)
        if match:
            pieces[index] = add_delays(piece, match.group(1), delays)
    return "".join(pieces)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus copy of the sg13g2 standard-cell models")
    parser.add_argument("models", help="the kit's sg13g2_stdcell.v")
    parser.add_argument("output")
    parser.add_argument("--liberty", help=f"delay tables (default: ../lib/{LIBERTY_NAME} beside the models)")
    timing = parser.add_mutually_exclusive_group()
    timing.add_argument("--zero-delay", action="store_true", help="leave every cell without delay")
    timing.add_argument("--unit-delay", type=float, default=None, metavar="NS",
                        help="give every timed output this one delay in place of the Liberty's")
    args = parser.parse_args(argv)

    # Read the models and the delay tables
    try:
        with open(args.models) as source:
            text = source.read()
    except OSError as error:
        sys.exit(f"icarus_cells.py: {error}")
    delays = None
    if not args.zero_delay:
        liberty = args.liberty or os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(args.models))),
                                               "lib", LIBERTY_NAME)
        try:
            with open(liberty) as source:
                delays = liberty_delays(source.read())
        except (OSError, CellError) as error:
            sys.exit(f"icarus_cells.py: {error}")
        print(f"icarus_cells.py: read delays of {len(delays)} cells from {liberty}")
        if args.unit_delay is not None:
            if args.unit_delay <= 0.0:
                sys.exit("icarus_cells.py: --unit-delay must be above zero")
            delays = {cell: {pin: (args.unit_delay, args.unit_delay) if rise or fall else (0.0, 0.0)
                             for pin, (rise, fall) in pins.items()} for cell, pins in delays.items()}
            print(f"icarus_cells.py: every timed output delayed by {args.unit_delay:g} ns")

    # Convert and check
    try:
        converted = convert(text, delays)
    except CellError as error:
        sys.exit(f"icarus_cells.py: {error}")
    if "specify" in converted.replace("endspecify", ""):
        sys.exit("icarus_cells.py: a specify block was left in the copy")
    timed = len(re.findall(r"^\s*\w+ #\(", converted, flags=re.M))
    with open(args.output, "w") as target:
        target.write("// Generated by scripts/icarus_cells.py from the kit's sg13g2_stdcell.v; do not edit\n")
        target.write(converted)
    print(f"icarus_cells.py: wrote {args.output} with {timed} delayed outputs")


if __name__ == "__main__":
    main()
