import math

import numpy as np
import pytest

from rxfe import measure

STEP = 10e-12
WINDOW = 100e-9


def record(components, length=170e-9):
    time = np.arange(0.0, length + STEP / 2, STEP)
    signal = np.zeros_like(time)
    for amplitude, frequency, phase in components:
        signal += amplitude * np.cos(2 * math.pi * frequency * time + math.radians(phase))
    return time, signal


# coherent bins

def test_phasor_known_tone_among_others():
    time, signal = record([(0.3, 30e6, 40.0), (2e-5, 10e6, -70.0), (0.5, 940e6, 0.0)])
    value = measure.phasor(time, signal, 50e-9, WINDOW, 30e6)
    assert abs(value) == pytest.approx(0.3, rel=1e-9)
    assert math.degrees(np.angle(value)) == pytest.approx(40.0, abs=1e-6)
    small = measure.phasor(time, signal, 50e-9, WINDOW, 10e6)
    assert abs(small) == pytest.approx(2e-5, rel=1e-6)
    assert math.degrees(np.angle(small)) == pytest.approx(-70.0, abs=1e-3)


def test_phasor_same_in_shifted_window():
    time, signal = record([(1e-3, 10e6, 25.0)])
    first = measure.phasor(time, signal, 40e-9, WINDOW, 10e6)
    second = measure.phasor(time, signal, 60e-9, WINDOW, 10e6)
    assert abs(first - second) < 1e-12


def test_phasor_refuses_incoherent_bin():
    time, signal = record([(1.0, 30e6, 0.0)])
    with pytest.raises(measure.MeasureError):
        measure.phasor(time, signal, 50e-9, WINDOW, 31.5e6)


def test_phasor_refuses_nonuniform_samples():
    time, signal = record([(1.0, 30e6, 0.0)])
    time = time.copy()
    time[100] += STEP / 3
    with pytest.raises(measure.MeasureError):
        measure.phasor(time, signal, 50e-9, WINDOW, 30e6)


def test_phasor_refuses_window_past_record():
    time, signal = record([(1.0, 30e6, 0.0)], length=120e-9)
    with pytest.raises(measure.MeasureError):
        measure.phasor(time, signal, 50e-9, WINDOW, 30e6)


# baseband offset

def test_differential_offset_known_answer_and_sign():
    time, positive = record([(0.1, 30e6, 10.0), (0.05, 40e6, -30.0), (0.02, 940e6, 0.0)])
    _, negative = record([(0.1, 30e6, 190.0), (0.05, 40e6, 150.0)])
    positive = positive + 1.2
    negative = negative + 1.2035
    value = measure.differential_offset(time, positive, negative, 50e-9, WINDOW)
    assert value == pytest.approx(-3.5e-3, abs=1e-9)
    assert measure.differential_offset(time, negative, positive, 50e-9, WINDOW) == pytest.approx(3.5e-3, abs=1e-9)


def test_differential_offset_refuses_garbage():
    time, signal = record([(0.1, 30e6, 0.0)])
    with pytest.raises(measure.MeasureError):
        measure.differential_offset(time, signal, signal[:-5], 50e-9, WINDOW)
    with pytest.raises(measure.MeasureError):
        measure.differential_offset(time, signal, signal, 100e-9, WINDOW)
    broken = signal.copy()
    broken[8000] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.differential_offset(time, broken, signal, 50e-9, WINDOW)


def test_larger_magnitude_in_both_orders():
    assert measure.larger_magnitude(-0.12, 0.08) == pytest.approx(0.12)
    assert measure.larger_magnitude(0.08, -0.12) == pytest.approx(0.12)
    assert measure.larger_magnitude(0.05, -0.03) == pytest.approx(0.05)


def test_larger_magnitude_refuses_garbage():
    with pytest.raises(measure.MeasureError):
        measure.larger_magnitude(float("nan"), 0.1)
    with pytest.raises(measure.MeasureError):
        measure.larger_magnitude(0.1, float("inf"))


# reading simulator output

def write(path, text):
    path.write_text(text)
    return str(path)


def test_read_wrdata_two_vectors(tmp_path):
    name = write(tmp_path / "a.txt", "0 1 0 2\n1e-11 3 1e-11 4\n")
    time, vectors = measure.read_wrdata(name, ["p", "n"])
    assert list(time) == [0.0, 1e-11]
    assert list(vectors["p"]) == [1.0, 3.0]
    assert list(vectors["n"]) == [2.0, 4.0]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "none.txt"), ["p"])


def test_read_wrdata_garbled_line(tmp_path):
    name = write(tmp_path / "a.txt", "0 1 0 2\n1e-11 3 oops 4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(name, ["p", "n"])


def test_read_wrdata_short_row(tmp_path):
    name = write(tmp_path / "a.txt", "0 1 0 2\n1e-11 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(name, ["p", "n"])


def test_read_wrdata_empty(tmp_path):
    name = write(tmp_path / "a.txt", "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(name, ["p"])


def test_read_wrdata_nan(tmp_path):
    name = write(tmp_path / "a.txt", "0 nan\n1e-11 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(name, ["p"])


# levels

def test_available_power_of_minus_40_dbm():
    assert measure.open_circuit_amplitude(-40.0) == pytest.approx(6.3246e-3, rel=1e-4)
    assert measure.power_dbm_available(6.3246e-3) == pytest.approx(-40.0, abs=1e-3)


def test_gain_catches_factor_of_two():
    assert measure.gain_db(0.2, 0.01) == pytest.approx(26.0206, abs=1e-4)
    assert measure.gain_db(0.1, 0.01) == pytest.approx(20.0, abs=1e-9)


def test_phase_sign_and_wrap():
    assert measure.phase_deg(1j, 1.0) == pytest.approx(90.0)
    assert measure.phase_deg(1.0, 1j) == pytest.approx(-90.0)
    assert measure.phase_deg(np.exp(1j * math.radians(170)), np.exp(-1j * math.radians(170))) == pytest.approx(-20.0)


def test_iip2_known_answer():
    assert measure.iip2_dbm(-40.0, 1.0, 1e-4) == pytest.approx(40.0)
    assert measure.iip2_dbm(-40.0, 1.0, 2e-4) == pytest.approx(40.0 - 6.0206, abs=1e-4)


def test_iip3_takes_lower_side_in_both_orders():
    # low side -10 dBm, high side -15 dBm, then exchanged
    low = measure.iip3_dbm(-40.0, 1.0, 10 ** (-60 / 20), 1.0, 10 ** (-50 / 20))
    assert low == pytest.approx(-15.0)
    high = measure.iip3_dbm(-40.0, 1.0, 10 ** (-50 / 20), 1.0, 10 ** (-60 / 20))
    assert high == pytest.approx(-15.0)


def test_iip3_uses_its_own_tone():
    value = measure.iip3_dbm(-40.0, 2.0, 2e-3, 1.0, 1e-4)
    assert value == pytest.approx(-40.0 + 60.0 / 2)


# floor and settling

def test_floor_margin_known_answer():
    assert measure.floor_margin_db(-40.0, 1.0, 1e-6) == pytest.approx(40.0)
    assert measure.floor_margin_db(-40.0, 1.0, 1e-4) == pytest.approx(0.0, abs=1e-9)


def test_floor_limited_bound():
    value, limited = measure.floor_limited_iip2(-40.0, 1.0, 3e-6, 1e-6)
    assert limited
    assert value == pytest.approx(-40.0 + 120.0 - 15.0)
    value, limited = measure.floor_limited_iip2(-40.0, 1.0, 1e-4, 1e-6)
    assert not limited
    assert value == pytest.approx(40.0)


def test_settled_window_check():
    assert measure.settled(1e-4, 1e-4 * 10 ** (0.5 / 20))
    assert not measure.settled(1e-4, 1e-4 * 10 ** (1.5 / 20))
    assert not measure.settled(1e-4 * 10 ** (1.5 / 20), 1e-4)


# trim pick

def test_real_trim_finds_null_and_residual():
    slope = 1e-6 * np.exp(1j * math.radians(30))
    orthogonal = 2e-7 * np.exp(1j * math.radians(120))
    at_zero = -5.2 * slope + orthogonal
    at_step = at_zero + 16 * slope
    code, null, found, residual = measure.real_trim(at_zero, at_step, 16)
    assert code == 5
    assert null == pytest.approx(5.2)
    assert abs(found - slope) < 1e-15
    assert residual == pytest.approx(2e-7)


def test_real_trim_sign_follows_slope():
    slope = 1e-6
    code, _, _, _ = measure.real_trim(7.0 * slope, 7.0 * slope + 16 * slope, 16)
    assert code == -7
    code, _, _, _ = measure.real_trim(7.0 * slope, 7.0 * slope - 16 * slope, 16)
    assert code == 7


def test_real_trim_clamps_to_range():
    code, null, _, _ = measure.real_trim(100.0, 116.0, 16)
    assert null == pytest.approx(-100.0)
    assert code == -64
    code, null, _, _ = measure.real_trim(-100.0, -84.0, 16)
    assert null == pytest.approx(100.0)
    assert code == 63


def test_real_trim_refuses_flat_phasor():
    with pytest.raises(measure.MeasureError):
        measure.real_trim(1e-6, 1e-6, 16)


def test_worstcode_adds_half_a_step_at_right_angles():
    slope = 8e-7 * np.exp(1j * math.radians(-65))
    assert measure.worstcode_product(3e-7, slope) == pytest.approx(5e-7, rel=1e-12)
    assert measure.worstcode_product(0.0, -slope) == pytest.approx(4e-7, rel=1e-12)
    assert measure.iip2_dbm(-40.0, 1.0, measure.worstcode_product(3e-7, slope)) == pytest.approx(86.0206, abs=1e-4)


def test_worstcode_from_the_real_trim_of_a_known_phasor():
    slope = 1e-6 * np.exp(1j * math.radians(30))
    orthogonal = 3e-7 * np.exp(1j * math.radians(120))
    at_zero = 6.4 * slope + orthogonal
    _, _, found, residual = measure.real_trim(at_zero, at_zero + 16 * slope, 16)
    assert measure.worstcode_product(residual, found) == pytest.approx(math.hypot(3e-7, 5e-7), rel=1e-9)


def test_worstcode_refuses_garbage():
    for residual, slope in ((float("nan"), 1e-6), (-1e-7, 1e-6), (1e-7, complex(float("inf"), 0.0)), (1e-7, 0j)):
        with pytest.raises(measure.MeasureError):
            measure.worstcode_product(residual, slope)


def test_null_margin_known_answer_at_each_end():
    assert measure.null_margin_codes(-52.0) == pytest.approx(12.0)
    assert measure.null_margin_codes(52.0) == pytest.approx(11.0)
    assert measure.null_margin_codes(-60.5) == pytest.approx(3.5)
    assert measure.null_margin_codes(59.5) == pytest.approx(3.5)
    assert measure.null_margin_codes(0.0) == pytest.approx(63.0)


def test_null_margin_negative_outside_the_range():
    assert measure.null_margin_codes(-66.0) == pytest.approx(-2.0)
    assert measure.null_margin_codes(65.0) == pytest.approx(-2.0)


def test_null_margin_refuses_garbage():
    for null in (float("nan"), float("inf")):
        with pytest.raises(measure.MeasureError):
            measure.null_margin_codes(null)


def test_trim_bits_twos_complement():
    assert measure.trim_bits(0) == [0, 0, 0, 0, 0, 0, 0]
    assert measure.trim_bits(16) == [0, 0, 1, 0, 0, 0, 0]
    assert measure.trim_bits(-1) == [1, 1, 1, 1, 1, 1, 1]
    assert measure.trim_bits(-64) == [1, 0, 0, 0, 0, 0, 0]
    assert measure.trim_bits(63) == [0, 1, 1, 1, 1, 1, 1]
    assert measure.trim_bits(-3) == [1, 1, 1, 1, 1, 0, 1]


def test_trim_bits_refuses_out_of_range():
    for code in (64, -65, 1.5):
        with pytest.raises(measure.MeasureError):
            measure.trim_bits(code)


# worst picks

def test_worst_in_both_orders():
    assert measure.worst([-12.0, -9.5], "max") == -9.5
    assert measure.worst([-9.5, -12.0], "max") == -9.5
    assert measure.worst([27.0, 26.1], "min") == 26.1
    assert measure.worst([26.1, 27.0], "min") == 26.1


def test_worst_refuses_empty_and_nan():
    with pytest.raises(measure.MeasureError):
        measure.worst([], "max")
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")], "max")


# small-signal

def test_s11_of_sixty_ohms():
    port = 1.0 * 60.0 / 110.0
    assert measure.s11_db(port, 1.0) == pytest.approx(20 * math.log10(10 / 110), abs=1e-9)


def test_noise_figure_of_equal_noise_is_3db():
    density = math.sqrt(4 * measure.BOLTZMANN * 290.0 * 50.0)
    assert measure.noise_figure_db(density) == pytest.approx(3.0103, abs=1e-4)
    assert measure.noise_figure_db(2 * density) == pytest.approx(6.9897, abs=1e-4)


def test_noise_figure_refuses_garbage():
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db(0.0)
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db(float("nan"))


# reference start-up

def startup_waveform(tau=2e-6, release=True, level=50e-6):
    time = np.linspace(0.0, 60e-6, 6001)
    reference = level * (1.0 - np.exp(-time / tau))
    startup = level * np.exp(-time / 1e-6) if release else np.full_like(time, 0.3 * level)
    return time, reference, startup


def test_reference_settle_known_answer():
    time, reference, startup = startup_waveform()
    value = measure.reference_settle_us(time, reference, startup, 50e-6, 60e-6)
    # within 1% of the final value after tau*ln(100), against the slightly short final value
    assert value == pytest.approx(2.0 * math.log(100.0), abs=0.05)


def test_reference_settle_stuck_startup_reads_run_length():
    time, reference, startup = startup_waveform(release=False)
    assert measure.reference_settle_us(time, reference, startup, 50e-6, 60e-6) == pytest.approx(60.0)


def test_reference_settle_dead_reference_reads_run_length():
    time, reference, startup = startup_waveform(level=1e-6)
    assert measure.reference_settle_us(time, reference, startup, 50e-6, 60e-6) == pytest.approx(60.0)
    time, reference, startup = startup_waveform(level=200e-6)
    assert measure.reference_settle_us(time, reference, startup, 50e-6, 60e-6) == pytest.approx(60.0)


def test_run_bench_exits_with_one_on_a_failed_measurement(capsys):
    def broken():
        raise measure.MeasureError("no tone at 30 MHz")

    with pytest.raises(SystemExit) as stop:
        measure.run_bench("function", broken)
    assert stop.value.code == 1
    assert "function bench failed: no tone at 30 MHz" in capsys.readouterr().out


def test_run_bench_exits_with_one_on_a_missing_input():
    def missing():
        open("/nonexistent/run.txt")

    with pytest.raises(SystemExit) as stop:
        measure.run_bench("dac", missing)
    assert stop.value.code == 1


def test_run_bench_lets_a_good_run_finish(capsys):
    measure.run_bench("iref", lambda: print("settle_us = 9.5"))
    assert capsys.readouterr().out == "settle_us = 9.5\n"
