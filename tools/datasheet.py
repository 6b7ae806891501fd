#!/usr/bin/env python3
import argparse
import csv
import datetime
import io
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
from PIL import Image

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import adc_metrics  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

CONFIG = "signoff/strapipe8.toml"
TYPICAL = "tt"
NOT_MEASURED = "not measured"

# signoff labels every row of a configuration of kind models "schematic", so the netlist that each
# bench really simulates is kept here. The drawn cells (stage_core in stages 1 and 2, ota_main and
# every comparator_quarter) enter from their merged extraction through the cell entries of
# signoff/strapipe8.toml, and whatever else a bench holds is schematic.
SOURCES = {
    "adc_sine": "extracted core",
    "adc_ripple": "extracted core",
    "adc_overrange": "extracted core",
    "residue_settle": "extracted core",
    "comparator_levels": "extracted core",
    "comparator_imbalance": "extracted core",
    "ota_main_loop": "extracted core",
    "startup": "extracted core",
    "stage_levels": "extracted core",
    "sampling_tau": "extracted core",
    "ota_small_loop": "schematic",
    "clockgen_timing": "schematic",
    "model": "model",
    "correction_bench": "RTL",
    "correction_flow": "routed logic",
}

# words for each statistic, and the part of them that a row's own words may already hold
STATISTICS = {
    "3sigma": ("mean and 3 sigma of {count} samples", "3 sigma"),
    "mean": ("mean of {count} samples", "mean"),
    "sigma": ("sigma of {count} samples", "sigma"),
    "sigma/mean": ("sigma over mean of {count} samples", "sigma over mean"),
}

# plot size and the budget of each file
FIGURE_SIZE = (6, 3.5)
DPI = 100
PLOT_BYTES = 60_000
PALETTE = 128


class DatasheetError(Exception):
    pass


def warn(message):
    print(f"datasheet: {message}", file=sys.stderr)


# configuration

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


class Row:
    def __init__(self, entry, group, corners):
        if "name" not in entry or "figure" not in entry:
            raise DatasheetError(f"a row lacks its name or figure: {entry}")
        self.name = entry["name"]
        self.figure = entry["figure"]
        self.bench, _, self.quantity = self.figure.partition(".")
        if not self.quantity:
            raise DatasheetError(f"row {self.name}: figure {self.figure!r} is not BENCH.NAME")
        if self.bench not in SOURCES:
            raise DatasheetError(f"row {self.name}: no source is known for bench {self.bench!r}")
        self.source = SOURCES[self.bench]
        self.about = entry.get("about", self.name)
        self.unit = entry.get("unit", "")
        self.minimum = entry.get("min")
        self.maximum = entry.get("max")
        self.stretch = entry.get("stretch", False)
        self.samples = entry.get("samples")
        self.statistic = entry.get("statistic")
        self.corners = list(entry.get("corners", corners))
        self.group = group
        if self.statistic is not None and self.statistic not in STATISTICS:
            raise DatasheetError(f"row {self.name}: statistic {self.statistic!r} is not one of "
                                 f"{', '.join(STATISTICS)}")
        if self.statistic is not None and not self.samples:
            raise DatasheetError(f"row {self.name}: a statistic needs samples")
        unknown = [corner for corner in self.corners if corner not in corners]
        if unknown:
            raise DatasheetError(f"row {self.name}: corner {unknown[0]} is not defined")

    def statistic_words(self):
        if not self.samples:
            return ""
        if self.statistic is None:
            return f"worst of {self.samples} samples"
        words, named = STATISTICS[self.statistic]
        if named in self.about:
            return f"{self.samples} samples"
        return words.format(count=self.samples)

    def margin(self, value):
        """Distance to the nearer limit, negative when the limit is missed; None for a row without one."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins) if margins else None


def read_config(path):
    """Corners, their parameters and rows, the included (specification) rows ahead of the project's."""
    path = Path(path)
    project = read_toml(path)
    if "include" not in project:
        raise DatasheetError(f"{path} includes no limits file")
    limits = read_toml(ROOT / project["include"])

    corners = {}
    for corner in limits.get("corner", []) + project.get("corner", []):
        corners[corner["name"]] = corner
    if TYPICAL not in corners:
        raise DatasheetError(f"{path}: no corner {TYPICAL}")

    rows = [Row(entry, "specification", list(corners)) for entry in limits.get("spec", [])]
    rows += [Row(entry, "project", list(corners)) for entry in project.get("spec", [])]
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return corners, rows


# figures of a run

WHERE_CORNER = re.compile(r"(\w+)$")
WHERE_SAMPLE = re.compile(r"(\w+) sample (\d+)$")
WHERE_STATISTIC = re.compile(r"(\w+), (\S+) of (\d+) samples$")


def read_values(path):
    """values.csv as {row: {corner: {"plain": [...], "samples": {n: value}, "statistic": (name, count, [...])}}}."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None

    values = {}
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: the header must hold row, where and value")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}, line {number}: {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}, line {number}: the value is {value}")

            where = record["where"] or ""
            sample = WHERE_SAMPLE.match(where)
            statistic = WHERE_STATISTIC.match(where)
            plain = WHERE_CORNER.match(where)
            if sample:
                corner = sample.group(1)
            elif statistic:
                corner = statistic.group(1)
            elif plain:
                corner = plain.group(1)
            else:
                raise DatasheetError(f"{path}, line {number}: cannot read the place {where!r}")

            entry = values.setdefault(record["row"], {}).setdefault(
                corner, {"plain": [], "samples": {}, "statistic": None})
            if sample:
                entry["samples"][int(sample.group(2))] = value
            elif statistic:
                name, count = statistic.group(2), int(statistic.group(3))
                if entry["statistic"] is None:
                    entry["statistic"] = (name, count, [])
                elif entry["statistic"][:2] != (name, count):
                    raise DatasheetError(f"{path}, line {number}: {where!r} disagrees with an earlier line")
                entry["statistic"][2].append(value)
            else:
                entry["plain"].append(value)
    return values


def printed_figure(folder, name):
    """The figure printed as 'name = value' in a run's run.log or post.log, which must print it once."""
    found = []
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.M)
    logs = [folder / "run.log", folder / "post.log"]
    if not logs[0].is_file():
        return None
    for log in logs:
        if log.is_file():
            try:
                found += pattern.findall(log.read_text(errors="replace"))
            except OSError as error:
                raise DatasheetError(f"cannot read {log}: {error.strerror}") from None
    if not found:
        return None
    if len(found) > 1:
        raise DatasheetError(f"{folder} prints {name} {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise DatasheetError(f"{folder}: {name} = {found[0]!r} is not a number") from None


def sample_figures(spec_dir, row, corner):
    """Every sample of a row at one corner from the runs' logs; None when one is missing."""
    figures = []
    for sample in range(1, row.samples + 1):
        value = printed_figure(spec_dir / row.bench / f"{corner}_sample_{sample}", row.quantity)
        if value is None:
            return None
        figures.append(value)
    return figures


def corner_figure(row, entry, samples):
    """(low, typical, high) of a row at one corner, or None when it was not measured.

    entry is the corner's part of values.csv (or None) and samples a callable that returns the
    figures of every mismatch sample (or None).
    """
    entry = entry or {"plain": [], "samples": {}, "statistic": None}

    if not row.samples:
        if not entry["plain"]:
            return None
        if len(entry["plain"]) > 1:
            raise DatasheetError(f"row {row.name} has {len(entry['plain'])} figures at one corner")
        value = entry["plain"][0]
        return value, value, value

    if row.statistic is not None and entry["statistic"] is not None:
        name, count, figures = entry["statistic"]
        expected = 2 if row.statistic == "3sigma" else 1
        if name != row.statistic or count != row.samples or len(figures) != expected:
            raise DatasheetError(f"row {row.name}: values.csv gives {len(figures)} figures of {name} over "
                                 f"{count} samples, the row asks for {row.statistic} over {row.samples}")
        if row.statistic == "3sigma":
            low, high = min(figures), max(figures)
            return low, (low + high) / 2, high
        return figures[0], figures[0], figures[0]

    if set(entry["samples"]) == set(range(1, row.samples + 1)):
        figures = [entry["samples"][number] for number in range(1, row.samples + 1)]
    else:
        figures = samples()
    if figures is None or len(figures) != row.samples:
        return None
    figures = np.array(figures)

    if row.statistic is None:
        margins = [row.margin(value) for value in figures]
        if margins[0] is None:
            raise DatasheetError(f"row {row.name}: the worst sample needs a limit")
        worst = float(figures[int(np.argmin(margins))])
        return worst, worst, worst
    mean, sigma = float(figures.mean()), float(figures.std(ddof=1))
    if row.statistic == "3sigma":
        return mean - 3 * sigma, mean, mean + 3 * sigma
    value = {"mean": mean, "sigma": sigma, "sigma/mean": sigma / mean if mean else math.inf}[row.statistic]
    return value, value, value


def summarize(row, values, spec_dir=None):
    """Min, Typ, Max, the worst corners and the corners not measured of one row."""
    figures = {}
    for corner in row.corners:
        entry = values.get(row.name, {}).get(corner)
        figure = corner_figure(row, entry, lambda: sample_figures(spec_dir, row, corner) if spec_dir else None)
        if figure is not None:
            figures[corner] = figure
    missing = [corner for corner in row.corners if corner not in figures]

    summary = {"figures": figures, "missing": missing, "typ": None, "min": None, "max": None, "worst": []}
    if TYPICAL in figures:
        summary["typ"] = figures[TYPICAL][1]
    if missing:
        return summary
    if len(row.corners) > 1:
        summary["min"] = min(figure[0] for figure in figures.values())
        summary["max"] = max(figure[2] for figure in figures.values())

    margins = {corner: min(row.margin(figure[0]), row.margin(figure[2]))
               for corner, figure in figures.items() if row.margin(figure[0]) is not None}
    if margins:
        least = min(margins.values())
        summary["worst"] = [corner for corner in row.corners if margins[corner] == least]
    return summary


# table

def format_number(value):
    text = f"{value:.4g}"
    return "0" if text in ("-0", "0") else text


def format_limit(row):
    if row.minimum is not None and row.maximum is not None:
        if row.minimum == -row.maximum:
            text = f"±{format_number(row.maximum)}"
        else:
            text = f"{format_number(row.minimum)} to {format_number(row.maximum)}"
    elif row.minimum is not None:
        text = f"≥ {format_number(row.minimum)}"
    elif row.maximum is not None:
        text = f"≤ {format_number(row.maximum)}"
    else:
        text = "none"
    return f"{text}, stretch" if row.stretch else text


def format_worst(row, summary):
    if summary["missing"] or not summary["worst"]:
        return ""
    if len(row.corners) > 1 and len(summary["worst"]) == len(row.corners):
        return "every corner"
    return ", ".join(summary["worst"])


def table_cells(row, summary):
    about = row.about
    if row.statistic_words():
        about = f"{about} ({row.statistic_words()})"

    def cell(value):
        return NOT_MEASURED if value is None else format_number(value)

    if TYPICAL in row.corners:
        typical = cell(summary["typ"])
    else:
        typical = ""
    if len(row.corners) > 1:
        low, high = cell(summary["min"]), cell(summary["max"])
    else:
        low = high = ""
    return [about, format_limit(row), low, typical, high, row.unit, format_worst(row, summary), row.source]


HEADER = ["Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Worst corner", "Source"]
WIDTHS = "40 10 8 8 8 6 10 10"
GROUP_TITLES = {"specification": "Rows of the specification", "project": "Rows of the project"}


def render_table(rows, summaries, origin):
    lines = [f".. generated by tools/datasheet.py from {origin}", ""]
    for group, title in GROUP_TITLES.items():
        members = [(row, summary) for row, summary in zip(rows, summaries) if row.group == group]
        if not members:
            continue
        lines += [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {WIDTHS}", ""]
        for cells in [HEADER] + [table_cells(row, summary) for row, summary in members]:
            lines.append(f"   * - {cells[0]}")
            lines += [f"     - {text}" if text else "     -" for text in cells[1:]]
        lines.append("")
    return "\n".join(lines[:-1]) + "\n"


def report_missing(rows, summaries):
    for row, summary in zip(rows, summaries):
        if summary["missing"]:
            warn(f"{row.name} ({row.figure}) not measured at {', '.join(summary['missing'])}")


# run folders

def spec_folder(folder):
    """The spec folder of a signoff run (FOLDER/strapipe8/spec) or of signoff sim --out (FOLDER/spec)."""
    folder = Path(folder)
    for candidate in (folder / "strapipe8" / "spec", folder / "spec", folder):
        if (candidate / "values.csv").is_file():
            return candidate
    raise DatasheetError(f"no values.csv under {folder} (looked in strapipe8/spec and spec)")


def printed_tables(path):
    """Vectors that ngspice printed as 'Index name ...' tables in a log.

    Rows are kept by their index, so a table continued under a repeated header joins up, and the
    indices of each vector must run from 0 without a gap.
    """
    rows = {}
    names = None
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words and words[0] == "Index" and len(words) > 1:
            names = words[1:]
        elif names and words and words[0].isdigit() and len(words) == len(names) + 1:
            for name, word in zip(names, words[1:]):
                try:
                    rows.setdefault(name, {})[int(words[0])] = float(word)
                except ValueError:
                    raise DatasheetError(f"{path}, line {number}: {word!r} is not a number") from None
        elif names and words and not set(line.strip()) <= {"-"}:
            names = None

    vectors = {}
    for name, indexed in rows.items():
        if sorted(indexed) != list(range(len(indexed))):
            raise DatasheetError(f"{path}: the printed rows of {name} have gaps")
        vectors[name] = np.array([indexed[index] for index in range(len(indexed))])
    return vectors


def read_wrdata(path, vectors):
    try:
        return adc_metrics.read_wrdata(path, vectors)
    except adc_metrics.MetricsError as error:
        raise DatasheetError(str(error)) from None


# plots

def new_figure(rows=1, sharex=False):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=sharex)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # a palette of 128 colours keeps the layout picture within the budget and the line plots sharp
    Image.open(buffer).convert("RGB").quantize(PALETTE, method=Image.Quantize.MEDIANCUT).save(path, optimize=True)
    size = path.stat().st_size
    if size > PLOT_BYTES:
        warn(f"{path} is {size // 1000} kB, above {PLOT_BYTES // 1000} kB")


def figure_of(rows, values, figure, corner):
    """The plain figure of a bench at one corner as values.csv holds it, or None."""
    for row in rows:
        entry = values.get(row.name, {}).get(corner)
        if row.figure == figure and entry and len(entry["plain"]) == 1:
            return entry["plain"][0]
    return None


def plot_spectrum(runs, rows, values, corners, path):
    timing_path = runs.file("adc_sine", TYPICAL, "adc_timing.txt")
    record_path = timing_path.parent / "adc_record.txt"
    vddd = corners[TYPICAL].get("params", {}).get("vddd", corners[TYPICAL]["vdd"])
    try:
        timing = adc_metrics.read_timing(timing_path)
        time, record = adc_metrics.read_wrdata(record_path, adc_metrics.DOUT_BITS + adc_metrics.RAW_DIGITS)
        count, signal_bin = int(timing["count"]), int(timing["signal_bin"])
        instants = timing["first"] + timing["period"] * np.arange(count)
        codes = adc_metrics.sample_codes(time, record[:, :adc_metrics.DOUT_BITS], vddd, instants)
        power = adc_metrics.power_spectrum(codes)
        sndr = adc_metrics.sndr_db(codes, signal_bin)
    except adc_metrics.MetricsError as error:
        raise DatasheetError(str(error)) from None

    # the decode must give the sign-off's own figure, or the plot shows another record
    judged = figure_of(rows, values, "adc_sine.sndr_db", TYPICAL)
    if judged is not None and abs(judged - sndr) > 0.002:
        raise DatasheetError(f"{record_path}: SNDR {sndr:.3f} dB from the record, {judged:.3f} dB in values.csv")

    full_scale = adc_metrics.FULL_SCALE_AMPLITUDE ** 2 / 2
    level = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
    frequency = np.arange(power.size) / (count * timing["period"]) / 1e6
    floor = -100

    figure, axes = new_figure()
    bins = np.arange(1, power.size)
    axes.vlines(frequency[bins], floor, np.maximum(level[bins], floor), color="tab:blue", linewidth=1.5)
    axes.vlines(frequency[signal_bin], floor, level[signal_bin], color="tab:red", linewidth=2)
    axes.set_xlim(0, frequency[-1] * 1.02)
    axes.set_ylim(floor, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_title(f"Output spectrum, adc_sine at {TYPICAL}, {SOURCES['adc_sine']}, {count} samples")
    axes.text(0.98, 0.95, f"SNDR {sndr:.2f} dB\nsignal {level[signal_bin]:.2f} dBFS at "
              f"{frequency[signal_bin]:.3f} MHz", transform=axes.transAxes, ha="right", va="top", fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "0.7"})
    axes.grid(alpha=0.3)
    save(figure, path)


def falling_crossing(x, y, level):
    """x where y first falls through level, interpolated linearly, or None."""
    index = np.flatnonzero((y[:-1] >= level) & (y[1:] < level))
    if not index.size:
        return None
    i = index[0]
    return x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])


def plot_loop_gain(runs, rows, values, path):
    gain_path = runs.file("ota_main_loop", TYPICAL, "ota_loop_gain.txt")
    frequency, record = read_wrdata(gain_path, 2)
    magnitude, phase = record[:, 0], record[:, 1]

    # the crossing is found as the deck's meas finds it, linear in magnitude and frequency
    unity = falling_crossing(frequency, 10 ** (magnitude / 20), 1.0)
    if unity is None:
        raise DatasheetError(f"{gain_path}: the loop gain never falls through 0 dB")
    margin = 180 + float(np.interp(unity, frequency, phase))
    judged = figure_of(rows, values, "ota_main_loop.pm_deg", TYPICAL)
    if judged is not None and abs(judged - margin) > 0.5:
        raise DatasheetError(f"{gain_path}: phase margin {margin:.2f} deg from the record, "
                             f"{judged:.2f} deg in values.csv")

    figure, (top, bottom) = new_figure(2, sharex=True)
    top.semilogx(frequency, magnitude, color="tab:blue")
    top.axhline(0, color="0.5", linewidth=0.8)
    top.axvline(unity, color="0.5", linewidth=0.8, linestyle=":")
    top.set_ylabel("gain (dB)")
    top.set_title(f"Stage-1 OTA loop gain, ota_main_loop at {TYPICAL}, {SOURCES['ota_main_loop']}")
    top.text(0.02, 0.08, f"unity gain at {unity / 1e6:.1f} MHz", transform=top.transAxes, fontsize=8)
    bottom.semilogx(frequency, phase, color="tab:green")
    bottom.axhline(-180, color="0.5", linewidth=0.8)
    bottom.axvline(unity, color="0.5", linewidth=0.8, linestyle=":")
    bottom.set_yticks(np.arange(-360, 1, 90))
    bottom.set_ylim(max(-450, phase.min() - 10), 20)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.text(0.02, 0.1, f"phase margin {margin:.1f} deg", transform=bottom.transAxes, fontsize=8)
    for axes in (top, bottom):
        axes.grid(alpha=0.3, which="both")
    save(figure, path)


# residue_settle measures cycles 6 to 17 of 100 ns, 40 ns after p2 rises through 0.9 V, and
# moves the reference by the digit difference times 0.5 V
RESIDUE_FIRST_CYCLE = 6
RESIDUE_PERIOD = 100e-9
RESIDUE_THRESHOLD = 0.9
RESIDUE_SETTLE = 40e-9
RESIDUE_REFERENCE = 0.5


def rising_crossing(time, wave, level, after):
    index = np.flatnonzero((time[:-1] >= after) & (wave[:-1] < level) & (wave[1:] >= level))
    if not index.size:
        return None
    i = index[0]
    return time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])


def plot_residue(runs, row, summary, path):
    if not summary["worst"]:
        raise DatasheetError(f"{row.name} has no worst corner, so the residue plot has no run")
    corner = summary["worst"][0]
    wave_path = runs.file("residue_settle", corner, "residue_waveform.txt")
    time, record = read_wrdata(wave_path, 2)
    residue, p2 = record[:, 0], record[:, 1]

    tables = printed_tables(wave_path.parent / "run.log")
    names = ("fast", "slow", "digit", "fast_digit")
    for name in names:
        if name not in tables or tables[name].size == 0:
            raise DatasheetError(f"{wave_path.parent / 'run.log'} prints no {name} vector")
    if len({tables[name].size for name in names}) > 1:
        raise DatasheetError(f"{wave_path.parent / 'run.log'} prints {', '.join(names)} of unequal lengths")
    reference = tables["slow"] + (tables["digit"] - tables["fast_digit"]) * RESIDUE_REFERENCE

    rises = []
    for cycle in range(reference.size):
        edge = (RESIDUE_FIRST_CYCLE + cycle + 0.5) * RESIDUE_PERIOD
        rise = rising_crossing(time, p2, RESIDUE_THRESHOLD, edge)
        if rise is None or rise + RESIDUE_SETTLE > time[-1]:
            raise DatasheetError(f"{wave_path}: p2 does not rise after {edge * 1e9:.0f} ns")
        rises.append(rise)
    rises = np.array(rises)
    errors = (np.interp(rises + RESIDUE_SETTLE, time, residue) - reference) * 1e3
    worst = int(np.argmax(np.abs(errors)))
    judged = summary["figures"][corner][2]
    if abs(abs(errors[worst]) - judged) > 0.01:
        raise DatasheetError(f"{wave_path}: residue error {abs(errors[worst]):.3f} mV from the record, "
                             f"{judged:.3f} mV in values.csv")

    figure, (top, bottom) = new_figure(2)
    start = RESIDUE_FIRST_CYCLE * RESIDUE_PERIOD
    shown = time >= start
    top.plot(time[shown] * 1e6, residue[shown], color="tab:blue", linewidth=0.9)
    top.set_xlim(start * 1e6, time[-1] * 1e6)
    top.set_xlabel("time (us)")
    top.set_ylabel("residue (V)")
    phase = top.twinx()
    phase.plot(time[shown] * 1e6, p2[shown], color="0.6", linewidth=0.6)
    phase.set_ylabel("p2 (V)", color="0.4")
    phase.set_ylim(-0.2, 8)
    phase.set_yticks([0, round(float(p2.max()), 1)])
    top.set_title(f"Stage-1 residue, residue_settle at {corner}, {SOURCES['residue_settle']}")

    window = 46e-9
    for cycle, rise in enumerate(rises):
        inside = (time >= rise) & (time <= rise + window)
        style = {"color": "tab:red", "linewidth": 1.2, "zorder": 3} if cycle == worst else \
            {"color": "tab:blue", "linewidth": 0.6, "alpha": 0.6}
        bottom.plot((time[inside] - rise) * 1e9, (residue[inside] - reference[cycle]) * 1e3, **style)
    for level in (-row.maximum, row.maximum):
        bottom.axhline(level, color="0.3", linestyle="--", linewidth=0.8)
    bottom.axvline(RESIDUE_SETTLE * 1e9, color="0.3", linestyle=":", linewidth=0.8)
    bottom.set_xlim(0, window * 1e9)
    bottom.set_ylim(-3 * row.maximum, 3 * row.maximum)
    bottom.set_xlabel("time after p2 rises (ns)")
    bottom.set_ylabel("error (mV)")
    bottom.text(0.98, 0.92, f"{reference.size} amplify phases, worst {errors[worst]:+.2f} mV at 40 ns",
                transform=bottom.transAxes, ha="right", va="top", fontsize=8,
                bbox={"facecolor": "white", "edgecolor": "0.7"})
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    save(figure, path)


def plot_comparator_levels(runs, rows, summaries, corners, path):
    figure, axes = new_figure()
    styles = (("upper", -0.17, "tab:blue"), ("lower", 0.17, "tab:orange"))
    limit = None
    for (label, offset, color), row, summary in zip(styles, rows, summaries):
        for index, corner in enumerate(corners):
            figures = sample_figures(runs.folders[0], row, corner)
            if figures is None:
                raise DatasheetError(f"{row.bench}: not every one of {row.samples} samples printed "
                                     f"{row.quantity} at {corner}")
            figures = np.array(figures)
            mean, sigma = figures.mean(), figures.std(ddof=1)
            judged = summary["figures"].get(corner)
            if judged and (abs(judged[0] - (mean - 3 * sigma)) > 0.01 or abs(judged[2] - (mean + 3 * sigma)) > 0.01):
                raise DatasheetError(f"{row.name} at {corner}: the samples give {mean - 3 * sigma:.2f} to "
                                     f"{mean + 3 * sigma:.2f} mV, values.csv {judged[0]:.2f} to {judged[2]:.2f} mV")
            axes.plot(np.full(figures.size, index + offset), figures, "_", color=color, markersize=9,
                      label=f"{label} level less {'+' if label == 'upper' else '-'}Vref/4" if index == 0 else None)
            axes.errorbar(index + offset + 0.1, mean, yerr=3 * sigma, color=color, capsize=3, fmt="o",
                          markersize=3, linewidth=1)
        limit = row.maximum if limit is None else min(limit, row.maximum)
    if limit is not None:
        for level in (-limit, limit):
            axes.axhline(level, color="0.3", linestyle="--", linewidth=0.8)
        axes.set_ylim(-1.2 * limit, 1.2 * limit)
    axes.set_xticks(range(len(corners)))
    axes.set_xticklabels(corners)
    axes.set_xlim(-0.6, len(corners) - 0.4)
    axes.set_xlabel(f"corner ({rows[0].samples} mismatch samples each, bars at the mean and 3 sigma)")
    axes.set_ylabel("level error (mV)")
    axes.set_title(f"Comparator level errors, comparator_levels, {SOURCES['comparator_levels']}")
    axes.legend(fontsize=8, loc="upper right", ncol=2)
    axes.grid(alpha=0.3, axis="y")
    save(figure, path)


def read_linearity(path):
    codes, dnl, inl = [], [], []
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or (number == 1 and words == ["code", "dnl_lsb", "inl_lsb"]):
            continue
        try:
            code, step, integral = (float(word) for word in words)
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: not 'code dnl_lsb inl_lsb': {line.strip()[:80]!r}") from None
        codes.append(code)
        dnl.append(step)
        inl.append(integral)
    if len(codes) < 2:
        raise DatasheetError(f"{path} holds {len(codes)} codes")
    return np.array(codes), np.array(dnl), np.array(inl)


def plot_linearity(runs, path):
    # the model bench that writes this file may not exist in a run yet, so the plot is left out
    # without failing
    try:
        source = runs.file("model", TYPICAL, "model_linearity.txt")
    except DatasheetError as error:
        warn(f"{error}; the INL and DNL plot is left out")
        return False
    codes, dnl, inl = read_linearity(source)

    figure, (top, bottom) = new_figure(2, sharex=True)
    top.plot(codes, dnl, color="tab:blue", linewidth=0.8, drawstyle="steps-mid")
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"INL and DNL from the code histogram, model bench at {TYPICAL}")
    bottom.plot(codes, inl, color="tab:green", linewidth=0.8)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xlim(0, adc_metrics.CODE_MAX)
    for axes in (top, bottom):
        axes.axhline(0, color="0.5", linewidth=0.6)
        axes.grid(alpha=0.3)
    save(figure, path)
    return True


KLAYOUT_RENDER = """\
import pya
view = pya.LayoutView()
index = view.load_layout(gds, False)
if lyp:
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.cellview(index).cell.dbbox()
view.save_image_with_options(png, int(width), int(round(int(width) * box.height() / box.width())), 0, 0, 0, box,
                             False)
print("box", box.left, box.bottom, box.right, box.top)
"""


def run_tool(command, cwd, log):
    try:
        result = subprocess.run(command, cwd=cwd, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"cannot run {command[0]}: {error.strerror}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DatasheetError(f"{command[0]} exited {result.returncode}, see {log}")
    return result.stdout


def plot_layout(layout_dir, work_dir, path, cell="stage_core"):
    magic_file = layout_dir / f"{cell}.mag"
    if not magic_file.is_file():
        raise DatasheetError(f"no {magic_file}, run make layout first")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
    magicrc = kit / "magic" / "sky130A.magicrc"
    if not magicrc.is_file():
        raise DatasheetError(f"no {magicrc}")
    layer_file = kit / "klayout" / "tech" / "sky130A.lyp"
    if not layer_file.is_file():
        warn(f"no {layer_file}, so KLayout draws in its own colours")
        layer_file = ""

    # magic exits 0 when its script fails, so the GDS must be new
    work_dir.mkdir(parents=True, exist_ok=True)
    gds = work_dir / f"{cell}.gds"
    gds.unlink(missing_ok=True)
    script = work_dir / f"{cell}_gds.tcl"
    script.write_text(f"load {cell}\ngds write {gds}\nquit -noprompt\n")
    run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)], layout_dir,
             work_dir / f"{cell}_gds.log")
    if not gds.is_file() or gds.stat().st_size == 0:
        raise DatasheetError(f"magic wrote no {gds}, see {work_dir / f'{cell}_gds.log'}")

    render = work_dir / "render_layout.py"
    render.write_text(KLAYOUT_RENDER)
    image_path = work_dir / f"{cell}_raw.png"
    image_path.unlink(missing_ok=True)
    output = run_tool(["klayout", "-zz", "-r", str(render), "-rd", f"gds={gds}", "-rd", f"lyp={layer_file}",
                       "-rd", f"png={image_path}", "-rd", "width=1100"], work_dir, work_dir / "render_layout.log")
    box = re.search(r"^box (\S+) (\S+) (\S+) (\S+)$", output, re.M)
    if not box or not image_path.is_file():
        raise DatasheetError(f"klayout drew no {image_path}, see {work_dir / 'render_layout.log'}")
    left, bottom, right, top = (float(word) for word in box.groups())

    figure, axes = new_figure()
    axes.imshow(plt.imread(image_path), extent=(left, right, bottom, top), interpolation="antialiased")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell} as drawn, {right - left:.1f} x {top - bottom:.1f} um, GDS from Magic")
    save(figure, path)


# main

class RunFolders:
    def __init__(self, folders):
        self.folders = folders
        self.borrowed = set()

    def file(self, bench, corner, name):
        """The first of the folders that holds BENCH/CORNER/NAME."""
        for folder in self.folders:
            path = folder / bench / corner / name
            if path.is_file():
                if folder != self.folders[0]:
                    self.borrowed.add(folder)
                    warn(f"{bench}/{corner}/{name} taken from {folder}")
                return path
        raise DatasheetError(f"no {bench}/{corner}/{name} in {', '.join(str(folder) for folder in self.folders)}")


def shown_path(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def find_row(rows, figure):
    for index, row in enumerate(rows):
        if row.figure == figure:
            return index
    raise DatasheetError(f"no row holds {figure}")


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Performance table and plots of the datasheet from a sign-off run")
    parser.add_argument("signoff", help="output folder of signoff run (build/signoff)")
    parser.add_argument("--also", action="append", default=[],
                        help="output folder of signoff sim --out, searched for bench runs that the sign-off lacks")
    parser.add_argument("--config", default=str(ROOT / CONFIG))
    parser.add_argument("--table", default=str(ROOT / "doc" / "datasheet_table.rst"))
    parser.add_argument("--plots", default=str(ROOT / "doc" / "plots"))
    parser.add_argument("--layout", default=str(ROOT / "build" / "layout"), help="folder of stage_core.mag")
    parser.add_argument("--work", default=str(ROOT / "build" / "plots"), help="scratch folder for the GDS")
    parser.add_argument("--table-only", action="store_true")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        corners, rows = read_config(arguments.config)
        runs = RunFolders([spec_folder(arguments.signoff)] + [spec_folder(folder) for folder in arguments.also])
        spec_dir = runs.folders[0]
        values = read_values(spec_dir / "values.csv")
        summaries = [summarize(row, values, spec_dir) for row in rows]
        report_missing(rows, summaries)

        if not arguments.table_only:
            plots = Path(arguments.plots)
            plots.mkdir(parents=True, exist_ok=True)
            plot_spectrum(runs, rows, values, corners, plots / "spectrum.png")
            plot_loop_gain(runs, rows, values, plots / "ota_loop_gain.png")
            index = find_row(rows, "residue_settle.error_mv")
            plot_residue(runs, rows[index], summaries[index], plots / "residue_settling.png")
            levels = [find_row(rows, "comparator_levels.upper_error_mv"),
                      find_row(rows, "comparator_levels.lower_error_mv")]
            plot_comparator_levels(runs, [rows[i] for i in levels], [summaries[i] for i in levels],
                                   rows[levels[0]].corners, plots / "comparator_levels.png")
            plot_linearity(runs, plots / "model_linearity.png")
            plot_layout(Path(arguments.layout), Path(arguments.work), plots / "stage_core.png")

        stamp = datetime.datetime.fromtimestamp((spec_dir / "values.csv").stat().st_mtime, datetime.timezone.utc)
        origin = f"{shown_path(spec_dir)} (values.csv of {stamp:%Y-%m-%d %H:%M} UTC)"
        if runs.borrowed:
            origin += f", with bench runs from {', '.join(shown_path(folder) for folder in sorted(runs.borrowed))}"
        table = Path(arguments.table)
        table.parent.mkdir(parents=True, exist_ok=True)
        table.write_text(render_table(rows, summaries, origin))
    except DatasheetError as error:
        warn(str(error))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
