#!/usr/bin/env python3
"""Total and difference of each trim DAC over every code, from the load currents, and the offset at full code."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from rxfe import measure  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    code, vectors = measure.read_wrdata(
        os.path.join(folder, "dac.txt"), ["to_p_i", "to_n_i", "to_p_q", "to_n_q", "across_i", "across_q", "out_i", "out_q"]
    )
    lowest, highest = measure.CODE_LOWEST, measure.CODE_HIGHEST
    if len(code) != highest - lowest + 1 or code[0] != lowest or code[-1] != highest:
        raise measure.MeasureError(f"expected codes {lowest} to {highest}, found {len(code)} points")
    units = 1 << measure.TRIM_BITS
    for side in ("i", "q"):
        to_p = vectors[f"to_p_{side}"]
        to_n = vectors[f"to_n_{side}"]

        # mixer loads feed each output from VDD, the baseband load takes its current across
        total = to_p + to_n
        difference = 2 * vectors[f"across_{side}"] - (to_p - to_n)
        span = difference[-1] - difference[0]
        step = span / (code[-1] - code[0])

        # the end points differ by 2 (units - 1) units, and the DAC carries units in all
        dac_total = abs(span) * units / (2 * (units - 1))
        line = difference[0] + step * (code - code[0])
        print(f"dac_{side}_step_ua = {step * 1e6:.4f}")
        print(f"dac_{side}_total_ua = {dac_total * 1e6:.3f}")
        print(f"dac_{side}_total_spread_ua = {np.ptp(total) * 1e6:.4f}")
        print(f"dac_{side}_total_spread_pct = {100 * np.ptp(total) / dac_total:.4f}")
        print(f"dac_{side}_inl_steps = {np.max(np.abs(difference - line)) / abs(step):.4f}")
        print(f"dac_{side}_dnl_steps = {np.max(np.abs(np.diff(difference) / step - 1.0)):.4f}")
        print(f"dac_{side}_load_difference_code0_ua = {difference[-lowest] * 1e6:.4f}")
        output = vectors[f"out_{side}"]
        print(f"dac_{side}_offset_full_mv = {measure.larger_magnitude(output[0], output[-1]) * 1e3:.2f}")


if __name__ == "__main__":
    measure.run_bench("dac", main)
