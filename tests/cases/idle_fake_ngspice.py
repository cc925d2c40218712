#!/usr/bin/env python3
# stand-in for ngspice in the idle bench tests

import pathlib
import re
import shutil
import sys

CASES = pathlib.Path(__file__).resolve().parent

mode, deck = sys.argv[1], pathlib.Path(sys.argv[-1])
print(f"fake ngspice: {deck.name}, {mode}")

# fail as asked
if mode == "fail" or (mode == "fail-encoder" and deck.stem == "idle_encoder"):
    sys.exit(1)
if mode == "error":
    print("Error: unknown subckt: x1 keeprail_encoder")
    sys.exit(0)
if mode == "no-raw":
    sys.exit(0)

# copy the case raw under the name that the deck writes
raw = re.search(r"^write\s+(\S+)", deck.read_text(), re.M).group(1)
shutil.copy(CASES / f"{pathlib.Path(raw).stem}_raw.txt", raw)
