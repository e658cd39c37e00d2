"""Waveform measurement tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from ducaz import measure

CASES = Path(__file__).parent / "cases"
PERIOD = 4e-6


def write(path, time, *columns):
    with open(path, "w") as stream:
        for index, moment in enumerate(time):
            stream.write(" ".join(f"{moment:.12e} {column[index]:.12e}" for column in columns) + "\n")
    return path


def chopped(offset, stop=130e-6, ripple=2e-3):
    """An offset under switching ripple that averages to zero over each clock period."""
    time = np.linspace(0, stop, 26001)
    phase = 2 * np.pi * time / PERIOD
    return time, offset + ripple * np.sin(phase) + 0.5 * ripple * np.sign(np.sin(2 * phase))


@pytest.mark.parametrize("offset", [37e-6, -37e-6, 120e-6, -5e-6])
def test_offset_recovered_with_sign(tmp_path, offset):
    time, value = chopped(offset)
    path = write(tmp_path / "offset.txt", time, value)
    read_time, (read_value,) = measure.read_waveform(path)
    got, _ = measure.residual(read_time, read_value, [(50e-6, 70e-6)], PERIOD)
    assert got[0] == pytest.approx(offset, abs=0.5e-6)


# The worse window is negative in the first pair of cases and positive in the
# mirrored pair, so a signed minimum or maximum in place of the worst by
# magnitude fails one of them.
@pytest.mark.parametrize("first, second, worse", [
    (20e-6, -45e-6, -45e-6), (-45e-6, 20e-6, -45e-6),
    (-20e-6, 45e-6, 45e-6), (45e-6, -20e-6, 45e-6),
])
def test_worse_window_picked_in_both_orders(first, second, worse):
    time = np.linspace(0, 130e-6, 26001)
    value = np.where(time < 85e-6, first, second) + 1e-3 * np.sin(2 * np.pi * time / PERIOD)
    offsets, worst = measure.residual(time, value, [(50e-6, 70e-6), (100e-6, 120e-6)], PERIOD)
    assert offsets == pytest.approx([first, second], abs=0.5e-6)
    assert worst == pytest.approx(worse, abs=0.5e-6)


def macro_columns(offset, sense, amplifier_input, time):
    """OUT - REF, SENSP - SENSN and V(INP) - V(INN) of a macro with the given input-referred offset."""
    ripple = 2e-3 * np.sin(2 * np.pi * time / PERIOD)
    return 20 * (sense + offset) + ripple, np.full_like(time, sense), amplifier_input + 0.1 * ripple


@pytest.mark.parametrize("offset", [42e-6, -42e-6])
@pytest.mark.parametrize("sense", [0.0, 0.05])
def test_macro_offset_from_out_with_sign(tmp_path, capsys, offset, sense):
    time = np.linspace(0, 130e-6, 26001)
    path = write(tmp_path / "offset.txt", time, *macro_columns(offset, sense, 3e-6, time))
    assert measure.main(["offset", str(path), "--windows", "50e-6:70e-6,100e-6:120e-6"]) == 0
    printed = capsys.readouterr().out
    window = float(printed.split("window1_uv = ")[1].split()[0])
    assert window == pytest.approx(offset * 1e6, abs=0.2)
    assert f"residual_uv = {abs(offset) * 1e6:.4f}" in printed
    assert "amplifier_uv = 3.0000" in printed


def test_network_share_is_the_rest(tmp_path, capsys):
    # 10 uV at the amplifier's input costs 10.5 uV at the macro's input through the noise gain of 21.
    time = np.linspace(0, 130e-6, 26001)
    path = write(tmp_path / "offset.txt", time, *macro_columns(-30e-6, 0.0, 10e-6, time))
    assert measure.main(["offset", str(path), "--windows", "50e-6:70e-6,100e-6:120e-6"]) == 0
    printed = capsys.readouterr().out
    assert float(printed.split("network_uv = ")[1].split()[0]) == pytest.approx(-19.5, abs=0.05)


@pytest.mark.parametrize("first, second", [(10e-6, -30e-6), (-30e-6, 10e-6), (-10e-6, 30e-6), (30e-6, -10e-6)])
def test_command_prints_magnitude_of_worse_window(tmp_path, capsys, first, second):
    time = np.linspace(0, 130e-6, 13001)
    error = np.where(time < 85e-6, first, second)
    amplifier = np.where(time < 85e-6, 1e-6, 2e-6)
    path = write(tmp_path / "offset.txt", time, 20 * error, np.zeros_like(time), amplifier)
    assert measure.main(["offset", str(path), "--windows", "50e-6:70e-6,100e-6:120e-6"]) == 0
    printed = capsys.readouterr().out
    assert f"window1_uv = {first * 1e6:.4f}" in printed
    assert f"window2_uv = {second * 1e6:.4f}" in printed
    assert "residual_uv = 30.0000" in printed

    # The amplifier's share is the one of the worse window.
    worse_amplifier = 1.0 if abs(first) > abs(second) else 2.0
    assert f"amplifier_uv = {worse_amplifier:.4f}" in printed


def test_two_column_offset_file_fails(tmp_path, capsys):
    time, value = chopped(20e-6)
    path = write(tmp_path / "offset.txt", time, value)
    assert measure.main(["offset", str(path), "--windows", "50e-6:70e-6,100e-6:120e-6"]) == 1
    assert "expected 6 finite numbers" in capsys.readouterr().err


def test_partial_period_is_dropped():
    time = np.linspace(0, 20e-6, 20001)
    value = np.where((time % PERIOD) < PERIOD / 2, 1.0, -1.0)
    start, stop = measure.whole_periods(2e-6, 17e-6, PERIOD)
    assert stop - start == pytest.approx(3 * PERIOD)
    assert measure.window_mean(time, value, start, stop) == pytest.approx(0, abs=2e-3)


def test_shift_between_windows(tmp_path, capsys):
    time = np.linspace(0, 130e-6, 13001)
    error = np.where(time < 85e-6, 12e-6, 4e-6)
    path = write(tmp_path / "step.txt", time, 20 * error + 20 * 0.01, np.full_like(time, 0.01), np.zeros_like(time))
    assert measure.main(["shift", str(path), "--windows", "50e-6:70e-6,100e-6:120e-6"]) == 0
    printed = capsys.readouterr().out
    assert "offset_before_uv = 12.0000" in printed
    assert "offset_after_uv = 4.0000" in printed
    assert "offset_shift_uv = 8.0000" in printed


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such waveform"):
        measure.read_waveform(tmp_path / "absent.txt")


def test_garbled_line_fails():
    with pytest.raises(measure.MeasureError, match="not a line of numbers"):
        measure.read_waveform(CASES / "garbled_offset.txt")


def test_short_line_fails():
    with pytest.raises(measure.MeasureError, match="expected 2 finite numbers"):
        measure.read_waveform(CASES / "short_line_offset.txt")


def test_truncated_waveform_fails(tmp_path, capsys):
    time, value = chopped(20e-6, stop=90e-6)
    path = write(tmp_path / "cut.txt", time, 20 * value, np.zeros_like(time), np.zeros_like(time))
    with pytest.raises(measure.MeasureError, match="truncated"):
        measure.residual(time, value, [(50e-6, 70e-6), (100e-6, 120e-6)], PERIOD)
    assert measure.main(["offset", str(path), "--windows", "50e-6:70e-6,100e-6:120e-6"]) == 1
    assert "truncated" in capsys.readouterr().err


def wake_waveform(settle, release=2e-6, stop=100e-6):
    """OUT approaches 0.5 V with a 4 us time constant from the given settling point, under ripple."""
    time = np.linspace(0, stop, 20001)
    tau = 4e-6
    start = release + settle - tau * math.log(0.1 / 2e-3)
    error = np.where(time < start, 0.1, 0.1 * np.exp(-(time - start) / tau))
    ripple = 3e-3 * np.sin(2 * np.pi * time / PERIOD)
    return time, 0.5 - error + ripple


@pytest.mark.parametrize("settle", [20e-6, 45e-6])
def test_settle_time_of_known_exponential(settle):
    time, out = wake_waveform(settle)
    found, final = measure.settle_time(time, out, 2e-6, PERIOD, 2e-3)
    assert final == pytest.approx(0.5, abs=1e-4)
    # The one-period average lags the waveform by about half a period.
    assert found == pytest.approx(settle + PERIOD / 2, abs=1.5e-6)


def test_ready_margin_sign(tmp_path, capsys):
    time, out = wake_waveform(30e-6)
    early = np.where(time > 22e-6, 1.2, 0.0)
    late = np.where(time > 42e-6, 1.2, 0.0)
    for ready, sign in ((early, -1), (late, 1)):
        path = write(tmp_path / "wake.txt", time, out, ready)
        assert measure.main(["wake", str(path), "--release", "2e-6", "--ready-threshold", "0.6"]) == 0
        printed = capsys.readouterr().out
        margin = float(printed.split("ready_margin_us = ")[1].split()[0])
        assert math.copysign(1, margin) == sign


def test_unsettled_output_fails():
    time = np.linspace(0, 100e-6, 10001)
    out = 0.5 + 0.01 * np.sin(2 * np.pi * time / 30e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, out, 2e-6, PERIOD, 2e-3)


@pytest.mark.parametrize("amplitude", [1e-3, 4e-3])
def test_tone_amplitude(amplitude):
    time = np.linspace(0, 300e-6, 60001)
    value = 0.5 + amplitude * np.sin(2 * np.pi * 13e3 * time + 0.7) + 2e-3 * np.sin(2 * np.pi * 250e3 * time)
    found = measure.tone_amplitude(time, value, 13e3, 50e-6, 3)
    assert found == pytest.approx(amplitude, rel=0.02)


def test_rejection_of_known_tone(tmp_path, capsys):
    time = np.linspace(0, 300e-6, 30001)
    value = 0.5 + 5e-3 * np.sin(2 * np.pi * 13e3 * time)
    path = write(tmp_path / "tone.txt", time, value)
    assert measure.main(["tone", str(path), "--frequency", "13e3", "--start", "50e-6", "--amplitude", "0.025"]) == 0
    # 5 mV at OUT is 250 uV at the input, 40 dB under 25 mV.
    assert "rejection_db = 40.000" in capsys.readouterr().out
