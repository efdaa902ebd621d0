#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mos_liberty.py   kit Liberty with each cell's area set to its MOS count
# ------------------------------------------------------------------------------
"""Usage: mos_liberty.py KIT.lib KIT.spice OUT.lib

Writes a copy of the kit's Liberty in which every cell's area is the number of MOS in its SPICE netlist, so that
ABC maps the logic for the fewest transistors, which is what a transistor-level run pays for. Cells without a
SPICE netlist keep their area."""

import re
import sys
from pathlib import Path


class LibertyError(Exception):
    pass


def mos_counts(spice):
    """MOS instances of every subcircuit, by cell name."""
    counts = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", spice):
        counts[match[1]] = len(re.findall(r"(?im)^x\S*\s.*\bsg13_(?:lv|hv)_[np]mos\b", match[2]))
    return counts


def rewrite(liberty, counts):
    """The Liberty text with the area of each counted cell replaced; fails if no cell was found."""
    done = []

    def area(match):
        name = match[1]
        if name not in counts or counts[name] == 0:
            return match[0]
        done.append(name)
        return re.sub(r"area\s*:\s*[-\d.eE+]+", f"area : {counts[name]}", match[0], count=1)

    text = re.sub(r'(?m)^\s*cell\s*\(\s*"?(\w+)"?\s*\)\s*\{\s*\n\s*area\s*:\s*[-\d.eE+]+', area, liberty)
    if not done:
        raise LibertyError("no cell of the Liberty has a SPICE netlist with MOS in it")
    return text


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        liberty, spice = Path(argv[1]).read_text(), Path(argv[2]).read_text()
        Path(argv[3]).write_text(rewrite(liberty, mos_counts(spice)))
    except (OSError, LibertyError) as error:
        print(f"mos_liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
