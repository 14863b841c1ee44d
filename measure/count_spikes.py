#!/usr/bin/env python3
"""Spike counter for the channel's benches."""

import argparse
import math
import sys

WINDOW_S = 0.6e-3


class WaveError(Exception):
    pass


def read_wave(path, end=None):
    """Return (times, spike, marker) from an ngspice wrdata file with a single scale and vector names."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}") from None
    if text and not text.endswith("\n"):
        raise WaveError(f"{path} ends in the middle of a line, so it is truncated")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path} holds no waveform")
    header = lines[0]
    if len(header) != 3 or header[0].lower() != "time":
        raise WaveError(f"{path} must start with the names 'time SPIKE MARKER', found {' '.join(header)!r}")

    times, spike, marker = [], [], []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != 3:
            raise WaveError(f"{path} line {number} has {len(words)} fields, not 3")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path} line {number} is not numeric: {' '.join(words)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path} line {number} holds a value that is not finite")
        if times and values[0] < times[-1]:
            raise WaveError(f"{path} line {number} goes back in time")
        times.append(values[0])
        spike.append(values[1])
        marker.append(values[2])

    if end is not None and times[-1] < end * (1 - 1e-6):
        raise WaveError(f"{path} stops at {times[-1]:.6g} s, before the run's end at {end:.6g} s, so it is truncated")
    return times, spike, marker


def crossings(times, values, level, rising):
    """Times at which the values cross the level in one direction, by linear interpolation."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def level_at(times, values, moment):
    """The value at a moment, by linear interpolation."""
    if moment <= times[0]:
        return values[0]
    for index in range(1, len(times)):
        if times[index] >= moment:
            span = times[index] - times[index - 1]
            share = (moment - times[index - 1]) / span if span else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def count(times, spike, marker, vdd, active="high", start=None, stop=None, window=WINDOW_S):
    """Return (spikes, detected, false_pulses) between start and stop."""
    start = times[0] if start is None else start
    stop = times[-1] if stop is None else stop
    if not times[0] <= start < stop <= times[-1]:
        raise WaveError(f"the counting window {start:.6g} to {stop:.6g} s is not inside the record")

    # Normalise so that a pulse is always the output going high
    logic = spike if active == "high" else [vdd - value for value in spike]
    threshold = vdd / 2
    starts = [moment for moment in crossings(times, marker, 0.5, True) if start <= moment <= stop]
    rises = [moment for moment in crossings(times, logic, threshold, True) if start <= moment <= stop]

    # A pulse already present when counting starts belongs to no spike in the window
    false_pulses = int(level_at(times, logic, start) >= threshold)

    detected, used = 0, set()
    for spike_start in starts:
        inside = [index for index, moment in enumerate(rises) if spike_start <= moment <= spike_start + window]
        if inside:
            detected += 1
            used.add(inside[0])
    false_pulses += len(rises) - len(used)
    return len(starts), detected, false_pulses


def seconds(word):
    """A time such as 20m, 1.5e-3 or 600u, in seconds."""
    scales = {"m": 1e-3, "u": 1e-6, "n": 1e-9}
    try:
        if word and word[-1] in scales:
            return float(word[:-1]) * scales[word[-1]]
        return float(word)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a time: {word!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count detected spikes and false pulses in a spike-pin waveform.")
    parser.add_argument("wave", help="wrdata file with columns time, spike pin, spike marker")
    parser.add_argument("--vdd", type=float, required=True, help="supply, in V; the logic threshold is half of it")
    parser.add_argument("--spikes", type=int, required=True, help="spikes that the marker must show in the window")
    parser.add_argument("--end", type=seconds, required=True, help="end of the run; a shorter record is truncated")
    parser.add_argument("--start", type=seconds, default=None, help="start of the counting window")
    parser.add_argument("--stop", type=seconds, default=None, help="end of the counting window")
    parser.add_argument("--active", choices=("high", "low"), default="high", help="level of the spike pin during a pulse")
    parser.add_argument("--name", default="", help="prefix of the printed figures, for a second window of one record")
    args = parser.parse_args(argv)

    try:
        if not args.vdd > 0:
            raise WaveError(f"the supply must be positive, not {args.vdd}")
        print(f"reading {args.wave}", file=sys.stderr)
        times, spike, marker = read_wave(args.wave, args.end)
        spikes, detected, false_pulses = count(times, spike, marker, args.vdd, args.active, args.start, args.stop)
        if spikes != args.spikes:
            raise WaveError(f"the marker shows {spikes} spikes in the window, not {args.spikes}")
    except WaveError as error:
        print(f"count_spikes: error: {error}", file=sys.stderr)
        return 2
    prefix = f"{args.name}_" if args.name else ""
    print(f"{prefix}spikes = {spikes}")
    print(f"{prefix}detected = {detected}")
    print(f"{prefix}false_pulses = {false_pulses}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
