#!/usr/bin/env python3
"""Gains, I/Q phase and supply power of the function bench run."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from rxfe import measure  # noqa: E402

WINDOW_START = 50e-9
WINDOW = 100e-9
TONE = 970e6
IF = 30e6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, vectors = measure.read_wrdata(
        os.path.join(folder, "function.txt"), ["rfin", "bbip", "bbin", "bbqp", "bbqn", "isupply"]
    )

    pin = measure.phasor(time, vectors["rfin"], WINDOW_START, WINDOW, TONE)
    out_i = measure.phasor(time, vectors["bbip"] - vectors["bbin"], WINDOW_START, WINDOW, IF)
    out_q = measure.phasor(time, vectors["bbqp"] - vectors["bbqn"], WINDOW_START, WINDOW, IF)
    gain_i = measure.gain_db(out_i, pin)
    gain_q = measure.gain_db(out_q, pin)

    inside = (time >= WINDOW_START) & (time < WINDOW_START + WINDOW)
    power = -float(np.mean(vectors["isupply"][inside])) * vdd * 1e3

    print(f"gain_i_db = {gain_i:.3f}")
    print(f"gain_q_db = {gain_q:.3f}")
    print(f"gain_db = {measure.worst([gain_i, gain_q], 'min'):.3f}")
    print(f"iq_phase_deg = {measure.phase_deg(out_i, out_q):.2f}")
    print(f"power_mw = {power:.3f}")


if __name__ == "__main__":
    measure.run_bench("function", main)
