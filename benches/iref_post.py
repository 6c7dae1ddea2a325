#!/usr/bin/env python3
"""Reference settling after the supply ramp, with its validity rule."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from rxfe import measure  # noqa: E402

DESIGN_CURRENT = 50e-6
RUN_LENGTH = 60e-6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    time, vectors = measure.read_wrdata(os.path.join(folder, "iref.txt"), ["reference", "startup"])
    if time[-1] < RUN_LENGTH * (1 - 1e-6):
        raise measure.MeasureError(f"the run stopped at {time[-1]:g} s")
    reference = abs(vectors["reference"])
    startup = abs(vectors["startup"])
    settle = measure.reference_settle_us(time, reference, startup, DESIGN_CURRENT, RUN_LENGTH)
    print(f"settle_us = {settle:.3f}")
    print(f"iref_ua = {reference[-1] * 1e6:.3f}")
    print(f"startup_ua = {startup[-1] * 1e6:.4f}")


if __name__ == "__main__":
    measure.run_bench("iref", main)
