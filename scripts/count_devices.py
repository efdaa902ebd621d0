#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# count_devices.py   MOS count of a flattened subcircuit
# ------------------------------------------------------------------------------
"""Usage: count_devices.py TOP FILE.spice [FILE.spice ...]

Prints the MOS instances under TOP, flattened, and the same weighted by m."""

import re
import sys
from collections import Counter


def subcircuits(texts):
    found = {}
    for text in texts:
        # xschem comments out the subcircuit lines of its top cell
        text = re.sub(r"(?m)^\*\*(\.subckt|\.ends)", r"\1", text)
        text = re.sub(r"(?m)^\*\+", "+", text)
        text = re.sub(r"\n\+", " ", text)
        for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends\b", text):
            found[match[1].lower()] = [line.split() for line in match[2].split("\n") if line.strip() and line[0] not in "*."]
    return found


def count(name, parts, seen=()):
    if name in seen:
        raise SystemExit(f"count_devices: {name} holds itself")
    if name not in parts:
        raise SystemExit(f"count_devices: no .subckt {name}")
    total, weighted = Counter(), Counter()
    for words in parts[name]:
        if words[0][0] not in "xXmM":
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        model = next(word for word in reversed(words) if "=" not in word).lower()
        if re.fullmatch(r"sg13_(lv|hv)_[np]mos", model):
            total[name] += 1
            weighted[name] += int(float(values.get("m", "1")))
        elif model in parts:
            below, below_weighted = count(model, parts, (*seen, name))
            total[name] += below[model]
            weighted[name] += below_weighted[model]
    return total, weighted


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    parts = subcircuits(open(path).read() for path in argv[2:])
    total, weighted = count(argv[1].lower(), parts)
    print(f"mos_instances = {total[argv[1].lower()]}")
    print(f"mos_weighted = {weighted[argv[1].lower()]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
