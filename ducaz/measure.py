"""Ducaz waveform measurements"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np


GAIN = 20.0


class MeasureError(Exception):
    pass


def read_waveform(path, columns=1):
    """Time and value columns of an ngspice wrdata file (time, value pairs)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a line of numbers: {line[:60]!r}") from None
        if len(values) != 2 * columns or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: expected {2 * columns} finite numbers, found {len(values)}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [data[:, 2 * column + 1] for column in range(columns)]


def _cover(time, start, stop):
    if not start < stop:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform ({time[0]:g} to {time[-1]:g} s); it is truncated")


def _integral(time, value):
    """Running trapezoid integral, zero at the first sample."""
    steps = np.diff(time) * (value[1:] + value[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def window_mean(time, value, start, stop):
    """Time average of a piecewise-linear waveform from start to stop."""
    _cover(time, start, stop)
    area = _integral(time, value)
    ends = np.interp([start, stop], time, area)
    return (ends[1] - ends[0]) / (stop - start)


def whole_periods(start, stop, period):
    """The window from start that holds whole clock periods only."""
    count = math.floor((stop - start) / period + 1e-9)
    if count < 1:
        raise MeasureError(f"window {start:g} to {stop:g} s holds no whole period of {period:g} s")
    return start, start + count * period


def residual(time, value, windows, period):
    """Offsets averaged over whole periods in each window, and the worse of them by magnitude."""
    offsets = [window_mean(time, value, *whole_periods(start, stop, period)) for start, stop in windows]
    return offsets, max(offsets, key=abs)


def input_error(output_error, sense, gain=GAIN):
    """Error of OUT - REF against gain times SENSP - SENSN, referred to the macro's input."""
    return (output_error - gain * sense) / gain


def amplifier_share(amplifier_input, gain=GAIN):
    """Input-referred output error that an average V(INP) - V(INN) causes through the noise gain."""
    return -(gain + 1) / gain * amplifier_input


def moving_mean(time, value, period, times):
    """Average over the period that ends at each of the given times."""
    area = _integral(time, value)
    return (np.interp(times, time, area) - np.interp(times - period, time, area)) / period


def settle_time(time, value, release, period, band, final_periods=2, hold_periods=4):
    """Time after release at which the one-period average enters and stays within band of its final value.

    The final value is the average of the last final_periods whole periods. An output that is not
    settled for hold_periods before the end of the waveform counts as never settling.
    """
    end = time[-1]
    first = release + period
    _cover(time, release, end)
    if end - first < (final_periods + 1) * period:
        raise MeasureError("the waveform is too short after release to tell a final value")
    final = window_mean(time, value, end - final_periods * period, end)
    times = time[time >= first]
    error = np.abs(moving_mean(time, value, period, times) - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return first - release, final
    last = outside[-1]
    if times[last] > end - hold_periods * period:
        raise MeasureError(f"the output is not settled within the band for {hold_periods} periods before the end")

    # Interpolate the crossing back into the band.
    t0, t1, e0, e1 = times[last], times[last + 1], error[last], error[last + 1]
    crossing = t0 + (t1 - t0) * (e0 - band) / (e0 - e1) if e0 != e1 else t1
    return crossing - release, final


def rise_time(time, value, threshold, after=0.0):
    """First time after 'after' at which the waveform rises through threshold."""
    above = (value >= threshold) & (time >= after)
    index = np.nonzero(above)[0]
    if len(index) == 0:
        raise MeasureError(f"the waveform never rises through {threshold:g}")
    first = index[0]
    if first == 0 or time[first - 1] < after:
        return time[first]
    t0, t1, v0, v1 = time[first - 1], time[first], value[first - 1], value[first]
    return t0 + (t1 - t0) * (threshold - v0) / (v1 - v0)


def tone_amplitude(time, value, frequency, start, periods):
    """Amplitude of the tone over whole periods, by least squares against sine, cosine, offset and drift."""
    stop = start + periods / frequency
    _cover(time, start, stop)
    grid = np.linspace(start, stop, max(2000, 50 * periods), endpoint=False)
    sampled = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(grid), grid - start])
    weights, *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return math.hypot(weights[0], weights[1])


# Command line

def _windows(text):
    try:
        return [tuple(float(word) for word in part.split(":")) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"windows are START:STOP,START:STOP in seconds, not {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ducaz.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    offset = commands.add_parser("offset", help="input-referred offset of the macro from OUT")
    offset.add_argument("file", help="OUT - REF, SENSP - SENSN and V(INP) - V(INN), three wrdata columns")
    offset.add_argument("--windows", type=_windows, required=True)
    offset.add_argument("--period", type=float, default=4e-6)
    shift = commands.add_parser("shift", help="change of the macro's offset between two windows")
    shift.add_argument("file", help="OUT - REF, SENSP - SENSN and V(INP) - V(INN), three wrdata columns")
    shift.add_argument("--windows", type=_windows, required=True)
    shift.add_argument("--period", type=float, default=4e-6)
    wake = commands.add_parser("wake", help="settling of OUT and READY after release")
    wake.add_argument("file", help="OUT and READY, two wrdata columns")
    wake.add_argument("--release", type=float, required=True)
    wake.add_argument("--period", type=float, default=4e-6)
    wake.add_argument("--band", type=float, default=2e-3)
    wake.add_argument("--ready-threshold", type=float, required=True)
    tone = commands.add_parser("tone", help="supply rejection from the output tone")
    tone.add_argument("file")
    tone.add_argument("--frequency", type=float, required=True)
    tone.add_argument("--start", type=float, required=True)
    tone.add_argument("--periods", type=int, default=3)
    tone.add_argument("--amplitude", type=float, required=True, help="supply tone amplitude in volts")
    tone.add_argument("--gain", type=float, default=20.0)
    args = parser.parse_args(argv)

    try:
        if args.command in ("offset", "shift"):
            time, (output_error, sense, amplifier_input) = read_waveform(args.file, columns=3)
            error = input_error(output_error, sense)
            offsets, worst = residual(time, error, args.windows, args.period)
            amplifier, _ = residual(time, amplifier_input, args.windows, args.period)
        if args.command == "offset":
            for number, (one, inputs) in enumerate(zip(offsets, amplifier), 1):
                print(f"window{number}_uv = {one * 1e6:.4f}")
                print(f"window{number}_amplifier_uv = {inputs * 1e6:.4f}")
                print(f"window{number}_network_uv = {(one - amplifier_share(inputs)) * 1e6:.4f}")
            worse = offsets.index(worst)
            print(f"amplifier_uv = {amplifier[worse] * 1e6:.4f}")
            print(f"network_uv = {(worst - amplifier_share(amplifier[worse])) * 1e6:.4f}")
            print(f"residual_uv = {abs(worst) * 1e6:.4f}")
        elif args.command == "shift":
            if len(args.windows) != 2:
                raise MeasureError("a shift takes exactly two windows, before and after")
            before, after = offsets
            print(f"offset_before_uv = {before * 1e6:.4f}")
            print(f"offset_after_uv = {after * 1e6:.4f}")
            print(f"amplifier_shift_uv = {(amplifier[1] - amplifier[0]) * 1e6:.4f}")
            print(f"offset_shift_uv = {abs(after - before) * 1e6:.4f}")
        elif args.command == "wake":
            time, (out, ready) = read_waveform(args.file, columns=2)
            settle, final = settle_time(time, out, args.release, args.period, args.band)
            ready_at = rise_time(time, ready, args.ready_threshold, after=args.release) - args.release
            print(f"final_out_v = {final:.6f}")
            print(f"settle_us = {settle * 1e6:.4f}")
            print(f"ready_us = {ready_at * 1e6:.4f}")
            print(f"ready_margin_us = {(ready_at - settle) * 1e6:.4f}")
        elif args.command == "tone":
            time, (value,) = read_waveform(args.file)
            amplitude = tone_amplitude(time, value, args.frequency, args.start, args.periods)
            referred = amplitude / args.gain
            print(f"out_tone_uv = {amplitude * 1e6:.4f}")
            print(f"rejection_db = {20 * math.log10(args.amplitude / referred) if referred > 0 else math.inf:.3f}")
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
