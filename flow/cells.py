#!/usr/bin/env python3
"""Rewrites the sequencer's kit cells in the sign-off configuration from the flow's final netlist."""

import argparse
import re
import sys
from pathlib import Path

from netlist import NetlistError, read_design, read_kit

# listed on its own, for the sequencer's outputs
OUTPUT_BUFFER = "sky130_fd_sc_hd__buf_2"
MARKER = "# wake sequencer cells, as the flow placed them\n"
NOTE = ("# The kit's SPICE gives their transistors no junction areas, so signoff extracts each from the kit's layout.\n"
        "# Written by flow/cells.py from the flow's final netlist.\n")
ENTRY = re.compile(r'\[\[cell\]\]\nname = "sky130_fd_sc_hd__\w+"\nschematic = ""\nparasitics = "c"\n\n')
POWER = re.compile(r'(\[\[bench\]\]\nname = "power"\ncommand = "[^"]*"\ncell = \[\n)(.*?)(\]\n)', re.S)


def fail(message):
    print(f"cells: {message}", file=sys.stderr)
    sys.exit(1)


def placed_cells(netlist):
    """The kit cells that flow/netlist.py keeps, those with devices, so that its check of the list holds."""
    kit = read_kit()
    names = {cell for cell, _, _ in read_design(netlist)["instances"] if cell in kit and kit[cell]["has_devices"]}
    cells = sorted(names - {OUTPUT_BUFFER})
    if not cells:
        fail("no kit cells in the netlist")
    return cells


def rewrite(config, cells):
    start = config.find(MARKER)
    if start < 0:
        fail("the configuration has no sequencer cell block")
    end = start + len(MARKER)
    while config.startswith("#", end):
        end = config.index("\n", end) + 1
    block = ENTRY.match(config, end)
    if block is None:
        fail("the sequencer cell block holds no cell entries")
    while block is not None:
        end = block.end()
        block = ENTRY.match(config, end)
    entries = "".join(f'[[cell]]\nname = "{name}"\nschematic = ""\nparasitics = "c"\n\n' for name in cells)
    config = config[:start] + MARKER + NOTE + entries + config[end:]

    power = POWER.search(config)
    if power is None:
        fail("the configuration has no power bench with a cell list")
    kept = [line for line in power.group(2).splitlines(keepends=True) if "sky130_fd_sc_hd__" not in line
            or OUTPUT_BUFFER in line]
    listed = kept + [f'    "{name}",\n' for name in cells]
    return config[:power.start(2)] + "".join(listed) + config[power.end(2):]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="the flow's 6_final.v")
    parser.add_argument("config", type=Path, help="signoff/gralux.toml, rewritten in place")
    args = parser.parse_args(argv)
    try:
        config = args.config.read_text()
        cells = placed_cells(args.netlist)
    except (NetlistError, OSError) as error:
        fail(str(error))
    args.config.write_text(rewrite(config, cells))


if __name__ == "__main__":
    main()
