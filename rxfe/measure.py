"""Coherent-bin measurements of the receive front-end benches."""

import cmath
import math
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0
TRIM_BITS = 7
CODE_LOWEST = -(1 << (TRIM_BITS - 1))
CODE_HIGHEST = (1 << (TRIM_BITS - 1)) - 1


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors on one scale."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not rows:
        raise MeasureError(f"{path} holds no data")
    columns = 2 * len(names)
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[1] != columns:
        raise MeasureError(f"{path}: expected {columns} columns, found {data.shape}")
    time = data[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(data[:, 2 * index], time):
            raise MeasureError(f"{path}: vector {names[index]} is on another scale")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def window_samples(time, signal, start, window):
    """Times and samples of a uniform record over [start, start + window)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(signal) != len(time):
        raise MeasureError(f"{len(signal)} samples against {len(time)} times")
    step = np.diff(time)
    if len(time) < 3 or np.ptp(step) > 1e-6 * np.mean(step):
        raise MeasureError("samples are not uniform; linearize before writing")
    dt = float(np.mean(step))
    count = int(round(window / dt))
    first = int(round((start - time[0]) / dt))
    if first < 0 or first + count > len(time):
        raise MeasureError(
            f"window {start:g}+{window:g} s lies outside the record {time[0]:g}..{time[-1]:g} s"
        )
    samples = signal[first:first + count]
    if not np.all(np.isfinite(samples)):
        raise MeasureError("non-finite samples in the window")
    return time[first:first + count], samples


def phasor(time, signal, start, window, frequency):
    """Complex amplitude of one coherent bin over [start, start + window)."""
    cycles = frequency * window
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"{frequency:g} Hz is not coherent in a {window:g} s window")
    sample_times, samples = window_samples(time, signal, start, window)
    kernel = np.exp(-2j * math.pi * frequency * sample_times)
    return complex(2.0 * np.sum(samples * kernel) / len(samples))


def differential_offset(time, positive, negative, start, window):
    """Mean of positive - negative over [start, start + window)."""
    _, high = window_samples(time, positive, start, window)
    _, low = window_samples(time, negative, start, window)
    return float(np.mean(high - low))


def larger_magnitude(first, second):
    """The larger of |first| and |second|."""
    if not (math.isfinite(first) and math.isfinite(second)):
        raise MeasureError("non-finite value among the end points")
    return max(abs(first), abs(second))


def db20(value):
    magnitude = abs(value)
    if magnitude <= 0.0:
        raise MeasureError("zero amplitude has no level")
    return 20.0 * math.log10(magnitude)


def power_dbm_available(amplitude_open_circuit, resistance=50.0):
    """Available power of a source of the given open-circuit amplitude."""
    return 10.0 * math.log10(amplitude_open_circuit ** 2 / (8.0 * resistance) / 1e-3)


def open_circuit_amplitude(power_dbm, resistance=50.0):
    return math.sqrt(8.0 * resistance * 1e-3 * 10.0 ** (power_dbm / 10.0))


def gain_db(output, reference):
    return db20(output) - db20(reference)


def phase_deg(first, second):
    """Phase of first against second, wrapped to (-180, 180]."""
    angle = math.degrees(cmath.phase(first) - cmath.phase(second))
    angle = (angle + 180.0) % 360.0 - 180.0
    return 180.0 if angle == -180.0 else angle


def iip2_dbm(pin_dbm, tone, product):
    """Pin + P(tone) - P(IM2), levels from output amplitudes."""
    return pin_dbm + db20(tone) - db20(product)


def iip3_dbm(pin_dbm, low_tone, low_product, high_tone, high_product):
    """Lower of the two sides: (30 MHz, 20 MHz) and (40 MHz, 50 MHz)."""
    low = pin_dbm + (db20(low_tone) - db20(low_product)) / 2.0
    high = pin_dbm + (db20(high_tone) - db20(high_product)) / 2.0
    return min(low, high)


def floor_margin_db(pin_dbm, tone, floor, target_dbm=40.0):
    """IM2 level that an IIP2 of target_dbm would give, less the floor."""
    target_level = db20(tone) - (target_dbm - pin_dbm)
    return target_level - db20(floor)


def floor_limited_iip2(pin_dbm, tone, product, floor, margin_db=15.0):
    """IIP2, or the floor-limited bound where the product is within margin_db of the floor.

    Returns (value, limited)."""
    if db20(product) - db20(floor) >= margin_db:
        return iip2_dbm(pin_dbm, tone, product), False
    bound = abs(floor) * 10.0 ** (margin_db / 20.0)
    return iip2_dbm(pin_dbm, tone, bound), True


def settled(first, second, tolerance_db=1.0):
    """The IM2 bin read in two windows agrees within tolerance_db."""
    return abs(db20(first) - db20(second)) <= tolerance_db


def real_trim(at_zero, at_step, step, lowest=CODE_LOWEST, highest=CODE_HIGHEST):
    """Null of the linear phasor P(c) = P0 + c*S for a real code c.

    Returns the code nearest the null, the unrounded null, the slope S per
    code and the residual |P0| sin(angle) that a perfect real trim leaves."""
    if step == 0:
        raise MeasureError("the trim step must be non-zero")
    slope = (at_step - at_zero) / step
    if abs(slope) == 0.0:
        raise MeasureError("the IM2 phasor does not move with code")
    null = -(at_zero * slope.conjugate()).real / abs(slope) ** 2
    code = int(min(max(round(null), lowest), highest))
    residual = abs((at_zero * slope.conjugate()).imag) / abs(slope)
    return code, null, slope, residual


def worstcode_product(residual, slope):
    """IM2 left by a perfect real trim with the code half a step off the null.

    The residual lies at right angles to the slope, so the two add as a sum of squares."""
    if not math.isfinite(residual) or residual < 0.0:
        raise MeasureError(f"residual {residual!r} is not a magnitude")
    step = abs(slope)
    if not math.isfinite(step):
        raise MeasureError("non-finite slope")
    if step == 0.0:
        raise MeasureError("the IM2 phasor does not move with code")
    return math.hypot(residual, step / 2.0)


def null_margin_codes(null, lowest=CODE_LOWEST, highest=CODE_HIGHEST):
    """Codes from the unrounded null to the nearer end of the range, negative outside it."""
    if not math.isfinite(null):
        raise MeasureError(f"null {null!r} is not a number")
    return min(null - lowest, highest - null)


def trim_bits(code):
    """Pin levels TRIM6..TRIM0 of a two's complement trim code."""
    if not isinstance(code, int) or not CODE_LOWEST <= code <= CODE_HIGHEST:
        raise MeasureError(f"trim code {code!r} is out of range")
    word = code & ((1 << TRIM_BITS) - 1)
    return [(word >> bit) & 1 for bit in range(TRIM_BITS - 1, -1, -1)]


def worst(values, pick):
    """Worst of a set of figures: pick is 'max' or 'min'."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick from")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("non-finite value among the figures")
    if pick == "max":
        return max(values)
    if pick == "min":
        return min(values)
    raise MeasureError(f"unknown pick {pick!r}")


def s11_db(v_port, v_source):
    """S11 from the port voltage of a source v_source behind its own reference resistance."""
    return db20(2.0 * v_port / v_source - 1.0)


def noise_figure_db(input_noise_density, resistance=50.0):
    """NF from the input-referred noise of a circuit whose source resistor is noiseless."""
    if input_noise_density <= 0.0 or not math.isfinite(input_noise_density):
        raise MeasureError("input noise density must be positive")
    source = 4.0 * BOLTZMANN * T_REFERENCE * resistance
    return 10.0 * math.log10(1.0 + input_noise_density ** 2 / source)


def settle_time(time, signal, final, tolerance=0.01):
    """First time after which signal stays within tolerance of final."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) != len(signal) or len(time) < 2:
        raise MeasureError("settling needs a waveform")
    outside = np.nonzero(np.abs(signal - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        return math.inf
    return float(time[last + 1])


def reference_settle_us(time, reference, startup, design, run_length):
    """settle_us with its validity rule: the run length unless the start-up
    branch has released and the reference lies within 0.4 to 2.5 of design."""
    final = float(reference[-1])
    released = abs(float(startup[-1])) < 0.01 * abs(final)
    plausible = 0.4 * design <= final <= 2.5 * design
    if not (released and plausible):
        return run_length * 1e6
    settle = settle_time(time, reference, final)
    if not math.isfinite(settle):
        return run_length * 1e6
    return settle * 1e6


def run_bench(name, main):
    """Run a bench script's main; a failed measurement or a missing input exits with 1."""
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"{name} bench failed: {error}")
        sys.exit(1)
