#!/usr/bin/env python3
"""Counts the MOSFETs under a subcircuit, kit standard cells included."""
import os
import re
import sys
from pathlib import Path


def read(paths):
    circuits, name = {}, None
    for path in paths:
        text = Path(path).read_text(errors="replace").replace("\n+", " ")
        for line in text.split("\n"):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                name = words[1].lower()
                circuits[name] = []
            elif head == ".ends":
                name = None
            elif name and head[0] in "xm":
                model = [word for word in words[1:] if "=" not in word][-1].lower()
                circuits[name].append(model)
    return circuits


def count(circuits, name):
    total = 0
    for model in circuits.get(name, []):
        if re.match(r"sky130_fd_pr__[np]fet", model):
            total += 1
        elif model in circuits:
            total += count(circuits, model)
    return total


if __name__ == "__main__":
    top, files = sys.argv[1].lower(), sys.argv[2:]
    kit = os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    circuits = read([kit] + files)
    for name in [top] + sorted({model for model in circuits.get(top, []) if model in circuits}):
        print(f"{name} {count(circuits, name)}")
