#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

CODE_MAX = 255
FULL_SCALE_AMPLITUDE = 128.0
DOUT_BITS = 8
RAW_DIGITS = 15
FLASH_DIGITS = (12, 13, 14)


class MetricsError(Exception):
    pass


def check_codes(codes):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size == 0:
        raise MetricsError("the code record must be a non-empty list")
    bad = np.flatnonzero(~np.isfinite(codes) | (codes < 0) | (codes > CODE_MAX))
    if bad.size:
        raise MetricsError(f"code {codes[bad[0]]:g} at sample {bad[0]} is outside 0..{CODE_MAX}")
    return codes


def _check_bin(bin_number, samples, nyquist=False):
    highest = samples // 2 if nyquist else (samples - 1) // 2
    if int(bin_number) != bin_number or not 0 < bin_number <= highest:
        raise MetricsError(f"bin {bin_number} is not between 1 and {highest} for {samples} samples")
    return int(bin_number)


def power_spectrum(codes):
    """Mean-square power in each one-sided bin, so a sine of amplitude A gives A**2 / 2."""
    codes = check_codes(codes)
    samples = codes.size
    power = np.abs(np.fft.rfft(codes)) ** 2 / samples**2
    power[1:] *= 2
    if samples % 2 == 0:
        power[-1] /= 2
    return power


def sndr_db(codes, signal_bin):
    power = power_spectrum(codes)
    signal_bin = _check_bin(signal_bin, len(codes))
    signal = power[signal_bin]
    noise = power[1:].sum() - signal

    # a stuck converter has neither signal nor noise, and must not read as a clean one
    if signal <= 0:
        raise MetricsError(f"no signal in bin {signal_bin}")
    if noise <= 0:
        return math.inf
    return 10 * math.log10(signal / noise)


def level_dbfs(codes, bins):
    """Level of the largest of the given bins against a sine spanning codes 0 to 255."""
    power = power_spectrum(codes)
    if len(bins) == 0:
        raise MetricsError("no spur bin given")
    # a spur may sit at the Nyquist bin, where an error repeats every two samples
    largest = max(power[_check_bin(b, len(codes), nyquist=True)] for b in bins)

    # an empty bin reads as -300 dBFS so that the printed figure stays a number
    return max(-300.0, 10 * math.log10(max(largest, 1e-300) / (FULL_SCALE_AMPLITUDE**2 / 2)))


# ideal quantizer and start phase

def ideal_codes(phase, samples=64, cycles=23, level=-1.0):
    """Codes of an ideal 8-bit quantizer for a coherent sine with the given phase (rad) at the first sample."""
    amplitude = FULL_SCALE_AMPLITUDE * 10 ** (level / 20)
    index = np.arange(samples)
    phase = np.asarray(phase, dtype=float)[..., None]
    wave = amplitude * np.sin(2 * np.pi * cycles * index / samples + phase)
    return np.clip(np.floor(wave) + FULL_SCALE_AMPLITUDE, 0, CODE_MAX)


def ideal_sndr_curve(phases, samples=64, cycles=23, level=-1.0):
    power = np.abs(np.fft.rfft(ideal_codes(phases, samples, cycles, level), axis=-1)) ** 2
    power[..., 1:] *= 2
    if samples % 2 == 0:
        power[..., -1] /= 2
    signal = power[..., cycles]
    return 10 * np.log10(signal / (power[..., 1:].sum(axis=-1) - signal))


def flat_phase(samples=64, cycles=23, level=-1.0, window=0.0023, points=64000):
    """Start phase (rad) where the ideal SNDR stays no better than its median and moves least within +-window.

    Returns (phase, sndr_db at that phase, spread in dB over the window, median). The default window
    is about 0.1 ns of the 3.59 MHz sine.
    """
    phases = np.arange(points) * 2 * np.pi / points
    curve = ideal_sndr_curve(phases, samples, cycles, level)
    median = float(np.median(curve))

    # windowed extremes over one full cycle, wrapping at 2 pi
    half = max(1, int(round(window / (2 * np.pi) * points)))
    wrapped = np.concatenate([curve[-half:], curve, curve[:half]])
    stacked = np.lib.stride_tricks.sliding_window_view(wrapped, 2 * half + 1)
    highest, lowest = stacked.max(axis=1), stacked.min(axis=1)
    spread = highest - lowest

    candidates = np.flatnonzero(highest <= median)
    if candidates.size == 0:
        candidates = np.flatnonzero(curve <= median)
    best = candidates[np.argmin(spread[candidates])]
    return float(phases[best]), float(curve[best]), float(spread[best]), median


# ngspice wrdata records

def read_wrdata(path, vectors):
    """Read a wrdata file of the given number of vectors.

    ngspice writes a scale column before every vector (time v1 time v2 ...), or one time column
    when wr_singlescale is set. Returns time and a (rows, vectors) array of values.
    """
    try:
        handle = open(path)
    except OSError as error:
        raise MetricsError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    with handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MetricsError(f"{path}, line {number}: not a row of numbers: {line.strip()[:80]!r}") from None
            if rows and len(values) != len(rows[0]):
                raise MetricsError(f"{path}, line {number}: {len(values)} columns, expected {len(rows[0])}")
            if len(values) not in (2 * vectors, vectors + 1):
                raise MetricsError(f"{path}, line {number}: {len(values)} columns, expected {2 * vectors} "
                                   f"(time and value for each of {vectors} vectors) or {vectors + 1}")
            rows.append(values)
    if len(rows) < 2:
        raise MetricsError(f"{path} holds {len(rows)} data rows, too few samples")

    table = np.array(rows)
    if table.shape[1] == 2 * vectors:
        time, values = table[:, 0], table[:, 1::2]
        if not np.array_equal(table[:, 0::2], np.repeat(time[:, None], vectors, axis=1)):
            raise MetricsError(f"{path}: the time columns disagree, so the vectors come from different plots")
    else:
        time, values = table[:, 0], table[:, 1:]
    if not np.all(np.diff(time) >= 0):
        raise MetricsError(f"{path}: time is not increasing")
    return time, values


def sample_codes(time, bits, vdd, instants):
    """Codes from DOUT bit voltages (bit 0 first) at the given instants."""
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MetricsError(f"too few samples: the record spans {time[0]:.6g} to {time[-1]:.6g} s, "
                           f"the samples {instants[0]:.6g} to {instants[-1]:.6g} s")
    codes = np.zeros(len(instants), dtype=int)
    for bit in range(bits.shape[1]):
        volts = np.interp(instants, time, bits[:, bit])

        # a bit caught switching means the sample instants are wrong
        switching = np.flatnonzero((volts > 0.1 * vdd) & (volts < 0.9 * vdd))
        if switching.size:
            index = switching[0]
            raise MetricsError(f"DOUT bit {bit} is {volts[index]:.3g} V, between logic levels, "
                               f"at sample {index} ({instants[index]:.6g} s)")
        codes += (volts > vdd / 2).astype(int) << bit
    return codes


def toggling_digits(time, digits, vdd, start, stop):
    """Indices of the raw digits that take both logic values between start and stop."""
    inside = (time >= start) & (time <= stop)
    high = digits[inside] > vdd / 2
    return [index for index in range(digits.shape[1]) if high[:, index].any() and not high[:, index].all()]


TIMING_KEYS = {"first", "period", "count", "signal_bin", "repeat", "sample_phase", "level_dbfs"}
TIMING_REQUIRED = ("first", "period", "count", "signal_bin")


def read_timing(path):
    """Record timing written by the converter deck, one 'name value' pair a line."""
    try:
        handle = open(path)
    except OSError as error:
        raise MetricsError(f"cannot read {path}: {error.strerror}") from None

    timing = {}
    with handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 or words[0] not in TIMING_KEYS:
                raise MetricsError(f"{path}, line {number}: not a timing entry: {line.strip()[:80]!r}")
            try:
                timing[words[0]] = float(words[1])
            except ValueError:
                raise MetricsError(f"{path}, line {number}: {words[1]!r} is not a number") from None
    missing = [key for key in TIMING_REQUIRED if key not in timing]
    if missing:
        raise MetricsError(f"{path} lacks {', '.join(missing)}")
    if timing["period"] <= 0:
        raise MetricsError(f"{path}: the period must be positive")
    for key in ("count", "signal_bin", "repeat"):
        if key in timing and (timing[key] != int(timing[key]) or timing[key] < 0):
            raise MetricsError(f"{path}: {key} must be a whole number")
    if ("sample_phase" in timing) != ("level_dbfs" in timing):
        raise MetricsError(f"{path}: the ideal figure needs both sample_phase and level_dbfs")
    return timing


def repeat_misses(codes, count, repeat):
    """How many of the first codes differ from the codes one record later."""
    return int(np.count_nonzero(codes[:repeat] != codes[count:count + repeat]))


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        description="SNDR, spur level and digit activity from an ngspice wrdata record of DOUT[7:0] and D[14:0]")
    parser.add_argument("record", help="wrdata file: DOUT bits 0 to 7, then D digits 0 to 14")
    parser.add_argument("--timing", required=True,
                        help="record timing from the deck: first read instant, period, count, signal bin, "
                             "repeated samples, and the input phase at the sampling instant")
    parser.add_argument("--vdd", type=float, required=True, help="logic supply (V); a bit is 1 above half of it")
    parser.add_argument("--spur-bins", type=int, nargs="+", help="bins whose largest is printed as spur_dbfs")
    parser.add_argument("--codes", action="store_true", help="also list every code of the record")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        if arguments.vdd <= 0:
            raise MetricsError("--vdd must be positive")
        timing = read_timing(arguments.timing)
        count, signal_bin = int(timing["count"]), int(timing["signal_bin"])
        repeat = int(timing.get("repeat", 0))
        if count < 2 * signal_bin + 1:
            raise MetricsError(f"too few samples: {count} samples cannot hold bin {signal_bin}")
        if repeat > count:
            raise MetricsError(f"{repeat} repeated samples is more than the record of {count}")

        time, values = read_wrdata(arguments.record, DOUT_BITS + RAW_DIGITS)
        bits, digits = values[:, :DOUT_BITS], values[:, DOUT_BITS:]
        instants = timing["first"] + timing["period"] * np.arange(count + repeat)
        every_code = check_codes(sample_codes(time, bits, arguments.vdd, instants)).astype(int)
        codes = every_code[:count]

        sndr = sndr_db(codes, signal_bin)
        signal = level_dbfs(codes, [signal_bin])
        spur = level_dbfs(codes, arguments.spur_bins) if arguments.spur_bins else None
        ideal = None
        if "sample_phase" in timing:
            ideal = float(ideal_sndr_curve(timing["sample_phase"], count, signal_bin, timing["level_dbfs"]))

        # the codes leave the logic about 5 clock periods after their digits
        toggling = toggling_digits(time, digits, arguments.vdd, instants[0] - 5 * timing["period"],
                                   instants[count - 1])
    except MetricsError as error:
        print(f"adc_metrics: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {sndr:.3f}")
    print(f"signal_dbfs = {signal:.3f}")
    if ideal is not None:
        print(f"ideal_sndr_db = {ideal:.3f}")
        print(f"sndr_loss_db = {ideal - sndr:.3f}")
    if spur is not None:
        print(f"spur_dbfs = {spur:.3f}")
    if repeat:
        print(f"record_repeat_codes = {repeat_misses(every_code, count, repeat)}")
    if arguments.codes:
        print("codes: " + " ".join(str(code) for code in codes))
    print(f"code_min = {codes.min()}")
    print(f"code_max = {codes.max()}")
    print(f"digits_toggling = {len(toggling)}")
    print(f"flash_digits_toggling = {sum(index in FLASH_DIGITS for index in toggling)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
