#!/usr/bin/env python3
"""Vds - Vdsat of each I mixer device at the LO crossing and at the LO peak."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from rxfe import measure  # noqa: E402

GROUPS = {
    "switch": ["q1", "q2", "q3", "q4"],
    "boost": ["boost_p", "boost_n"],
    "gm": ["gm_p", "gm_n"],
    "tail": ["tail_p", "tail_n"],
}
# the columns of oplist.txt after gate_difference, in the order the deck writes them
DEVICES = [name for names in GROUPS.values() for name in names]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    time, vectors = measure.read_wrdata(os.path.join(folder, "oplist.txt"), ["gate_difference"] + DEVICES)
    difference = vectors["gate_difference"]
    crossing = int(np.argmin(np.abs(difference)))
    peak = int(np.argmax(difference))
    if abs(difference[peak]) < 0.2:
        raise measure.MeasureError("the LO does not reach the switch gates")
    for name in DEVICES:
        print(f"{name}_crossing_margin_v = {vectors[name][crossing]:.3f}")
        print(f"{name}_peak_margin_v = {vectors[name][peak]:.3f}")
    print(f"lo_gate_swing_v = {difference[peak]:.3f}")
    for group, names in GROUPS.items():
        lowest = min(min(vectors[name][crossing], vectors[name][peak]) for name in names)
        print(f"{group}_min_margin_v = {lowest:.3f}")


if __name__ == "__main__":
    measure.run_bench("oplist", main)
