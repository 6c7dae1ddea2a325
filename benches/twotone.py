#!/usr/bin/env python3
"""Two-tone bench: untrimmed IIP2, trim pick and its reach, trimmed IIP2 and IIP3, floor, offset."""

import os
import subprocess
import sys
import time as clock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from rxfe import measure  # noqa: E402

PIN_DBM = -40.0
LO = 940e6
TONE_LOW = 970e6
TONE_HIGH = 980e6
WINDOW = 100e-9
WINDOW_START = 300e-9
SETTLE_SHIFT = 20e-9
STOP = WINDOW_START + SETTLE_SHIFT + WINDOW
RECORD_START = 290e-9
STEP = 10e-12
TRIM_STEP = 16
# a product this far above the floor reads within 0.9 dB of its own level
SETTLE_CLEARANCE = 20.0
OUTPUTS = ["rfin", "bbip", "bbin", "bbqp", "bbqn"]

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
"""


def deck(name, code_i, code_q, tones):
    amplitude = measure.open_circuit_amplitude(PIN_DBM)
    bits_i = " ".join(f"bit{6 - index}={value}" for index, value in enumerate(measure.trim_bits(code_i)))
    bits_q = " ".join(f"bit{6 - index}={value}" for index, value in enumerate(measure.trim_bits(code_q)))
    sources = []
    node = "rf_open"
    for index, tone in enumerate(tones):
        following = "0" if index == len(tones) - 1 else f"rf_series{index}"
        sources.append(f"vrf{index} {node} {following} dc 0 sin(0 {amplitude:.6g} {tone:.6g})")
        node = following
    vectors = " ".join(f"v({name_})" for name_ in OUTPUTS)
    return f"""twotone {name}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/circuits/rxfe.spice
.include {ROOT}/circuits/mixer_i.spice
.include {ROOT}/circuits/mixer_q.spice
.include {ROOT}/benches/stimulus.spice
.param lo_period={{1/{LO:.6g}}}

vdd vdd 0 {{vdd}}
{chr(10).join(sources)}
rrf rf_open rfin 50
cpad rfin 0 150f

xlo_i loip loin 0 lo_drive
xlo_q loqp loqn 0 lo_drive delay={{lo_period/4}}
xtrim_i ti6 ti5 ti4 ti3 ti2 ti1 ti0 0 trim_drive high={{vdd}} {bits_i}
xtrim_q tq6 tq5 tq4 tq3 tq2 tq1 tq0 0 trim_drive high={{vdd}} {bits_q}
xload_i bbip bbin baseband_load
xload_q bbqp bbqn baseband_load

xdut vdd 0 rfin loip loin loqp loqn bbip bbin bbqp bbqn
+ ti6 ti5 ti4 ti3 ti2 ti1 ti0 tq6 tq5 tq4 tq3 tq2 tq1 tq0 rxfe

.control
set num_threads=1
* KLU gives the same waveforms as the default solver here, with a quarter less CPU
option klu
save {vectors}
tran {STEP:.6g} {STOP:.6g} {RECORD_START:.6g} {STEP:.6g}
linearize {vectors}
wrdata {name}.txt {vectors}
.endc
.end
"""


def run_pair(folder, jobs):
    """Run up to two ngspice decks side by side; return their CPU seconds."""
    processes = {}
    for name, text in jobs:
        with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
            handle.write(text)
        log = open(os.path.join(folder, f"{name}.log"), "w")
        processes[name] = (
            subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT),
            log,
        )
    cpu = {}
    for name, (process, log) in processes.items():
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        cpu[name] = usage.ru_utime + usage.ru_stime
        text = open(os.path.join(folder, f"{name}.log")).read()
        if process.returncode != 0 or "rror" in text or not os.path.exists(os.path.join(folder, f"{name}.txt")):
            raise measure.MeasureError(f"simulation {name} failed, see {name}.log")
    return cpu


def load(folder, name):
    time, vectors = measure.read_wrdata(os.path.join(folder, f"{name}.txt"), OUTPUTS)
    vectors["i"] = vectors["bbip"] - vectors["bbin"]
    vectors["q"] = vectors["bbqp"] - vectors["bbqn"]
    return time, vectors


def bins(record, side, start=WINDOW_START):
    time, vectors = record
    return {
        mhz: measure.phasor(time, vectors[side], start, WINDOW, mhz * 1e6)
        for mhz in (10, 20, 30, 40, 50)
    }


def main():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    started = clock.time()
    tones = [TONE_LOW, TONE_HIGH]

    cpu = run_pair(folder, [("code0", deck("code0", 0, 0, tones)),
                            ("code16", deck("code16", TRIM_STEP, TRIM_STEP, tones))])
    code0 = load(folder, "code0")
    code16 = load(folder, "code16")

    picks = {}
    for side in ("i", "q"):
        zero = bins(code0, side)
        step = bins(code16, side)
        code, null, slope, residual = measure.real_trim(zero[10], step[10], TRIM_STEP)
        picks[side] = code
        worstcode = measure.worstcode_product(residual, slope)
        print(f"iip2_{side}_untrimmed_dbm = {measure.iip2_dbm(PIN_DBM, zero[30], zero[10]):.2f}")
        print(f"iip2_{side}_realtrim_dbm = {measure.iip2_dbm(PIN_DBM, zero[30], residual):.2f}")
        print(f"iip2_{side}_worstcode_dbm = {measure.iip2_dbm(PIN_DBM, zero[30], worstcode):.2f}")
        print(f"im2_{side}_slope_dbv = {measure.db20(slope):.2f}")
        print(f"im2_{side}_code0_dbv = {measure.db20(zero[10]):.2f}")
        print(f"null_{side} = {null:.2f}")
        print(f"null_margin_{side}_codes = {measure.null_margin_codes(null):.2f}")
    print("pick: code nearest the null of the linear IM2 phasor through codes 0 and +16, "
          "because the model and the trim search are not built yet")

    cpu.update(run_pair(folder, [
        ("picked", deck("picked", picks["i"], picks["q"], tones)),
        ("floor", deck("floor", picks["i"], picks["q"], [TONE_HIGH])),
    ]))
    picked = load(folder, "picked")
    floor = load(folder, "floor")

    gains, iip3s, margins = [], [], []
    for side in ("i", "q"):
        trimmed = bins(picked, side)
        floor_level = bins(floor, side)[10]
        pin = measure.phasor(picked[0], picked[1]["rfin"], WINDOW_START, WINDOW, TONE_LOW)
        gains.append(measure.gain_db(trimmed[30], pin))
        iip3s.append(measure.iip3_dbm(PIN_DBM, trimmed[30], trimmed[20], trimmed[40], trimmed[50]))
        margins.append(measure.floor_margin_db(PIN_DBM, trimmed[30], floor_level))
        value, limited = measure.floor_limited_iip2(PIN_DBM, trimmed[30], trimmed[10], floor_level)
        if limited:
            print(f"iip2_{side} is floor-limited: the bound with the product at the floor plus 15 dB is printed")
        print(f"iip2_{side}_dbm = {value:.2f}")
        print(f"code_{side} = {picks[side]}")
        offset = measure.differential_offset(
            picked[0], picked[1][f"bb{side}p"], picked[1][f"bb{side}n"], WINDOW_START, WINDOW
        )
        print(f"bb_offset_{side}_mv = {1e3 * offset:.3f}")

        checked = 0
        for name, record in (("code0", code0), ("code16", code16)):
            first = bins(record, side)[10]
            second = bins(record, side, WINDOW_START + SETTLE_SHIFT)[10]
            if min(measure.db20(first), measure.db20(second)) - measure.db20(floor_level) < SETTLE_CLEARANCE:
                continue
            difference = measure.db20(second) - measure.db20(first)
            print(f"settle_{side}_{name}_db = {difference:.3f}")
            if not measure.settled(first, second):
                raise measure.MeasureError(f"IM2 of {side} at {name} moved {difference:.2f} dB in 20 ns")
            checked += 1
        if not checked:
            raise measure.MeasureError(f"no IM2 product of {side} stands clear of the floor to check settling")

    print(f"gain_db = {measure.worst(gains, 'min'):.3f}")
    print(f"iip3_dbm = {measure.worst(iip3s, 'min'):.2f}")
    print(f"floor_margin_db = {measure.worst(margins, 'min'):.2f}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"wall_s = {clock.time() - started:.1f}")


if __name__ == "__main__":
    measure.run_bench("twotone", main)
