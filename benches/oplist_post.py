#!/usr/bin/env python3
"""Vds - Vdsat of each Q mixer device at the LO crossing and peak nearest the largest baseband swing."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from rxfe import measure  # noqa: E402

LO_PERIOD = 1 / 940e6
# the tones peak near 0.14 V differential at tt, and a dead RF path leaves a few mV of offset
LEAST_SWING = 0.02
DROPS = ["drop_ip", "drop_in", "drop_qp", "drop_qn"]
GROUPS = {
    "switch": ["q1", "q2", "q3", "q4"],
    "boost": ["boost_p", "boost_n"],
    "gm": ["gm_p", "gm_n"],
    "tail": ["tail_p", "tail_n"],
}
# the columns of oplist.txt after gate_difference and the drops, in the order the deck writes them
DEVICES = [name for names in GROUPS.values() for name in names]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    time, vectors = measure.read_wrdata(
        os.path.join(folder, "oplist.txt"), ["gate_difference"] + DROPS + DEVICES
    )
    step = float(np.mean(np.diff(time)))
    period = int(round(LO_PERIOD / step))
    if len(time) < 3 * period:
        raise measure.MeasureError(f"the record holds {len(time)} points, under three LO periods")

    # lowest output of the Q pair, over one LO period at a time
    kernel = np.ones(period) / period
    drop_p = np.convolve(vectors["drop_qp"], kernel, mode="valid")
    drop_n = np.convolve(vectors["drop_qn"], kernel, mode="valid")
    lowest = int(np.argmax(np.maximum(drop_p, drop_n)))
    if lowest in (0, len(drop_p) - 1):
        raise measure.MeasureError("the largest swing lies at an end of the record, so the tones are mistimed")
    swing_v = drop_n[lowest] - drop_p[lowest]
    if abs(swing_v) < LEAST_SWING:
        raise measure.MeasureError(f"the Q output peaks at {1e3 * swing_v:.1f} mV, so the tones do not reach it")

    # the LO period centred on that point
    cycle = slice(lowest, lowest + period)
    difference = vectors["gate_difference"][cycle]
    crossing = lowest + int(np.argmin(np.abs(difference)))
    peak = lowest + int(np.argmax(difference))
    if abs(vectors["gate_difference"][peak]) < 0.2:
        raise measure.MeasureError("the LO does not reach the switch gates")

    for name in DEVICES:
        print(f"{name}_crossing_margin_v = {vectors[name][crossing]:.3f}")
        print(f"{name}_peak_margin_v = {vectors[name][peak]:.3f}")
    print(f"lo_gate_swing_v = {vectors['gate_difference'][peak]:.3f}")
    print(f"bb_q_swing_mv = {1e3 * swing_v:.1f}")
    print(f"swing_time_ns = {1e9 * time[crossing]:.2f}")
    for side in ("i", "q"):
        drop = (vectors[f"drop_{side}p"] + vectors[f"drop_{side}n"]) / 2
        print(f"load_drop_{side}_v = {np.mean(drop):.4f}")
    for group, names in GROUPS.items():
        lowest_margin = min(min(vectors[name][crossing], vectors[name][peak]) for name in names)
        print(f"{group}_min_margin_v = {lowest_margin:.3f}")


if __name__ == "__main__":
    measure.run_bench("oplist", main)
