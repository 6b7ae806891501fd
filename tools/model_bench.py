#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adc_metrics  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "strapipe8.toml"
BOLTZMANN = 1.380649e-23
VREF = 0.5
LSB = 2 * VREF / 256

# sampling capacitance of one side, Cs + Cf
SAMPLING_CAPACITANCE = {"main": 400e-15, "small": 200e-15}
STAGE_KIND = {1: "main", 2: "main", 3: "small", 4: "small", 5: "small", 6: "small"}

# records: the adc_sine record for the agreement, a ramp for the histogram, the long coherent sine
RECORD_SAMPLES = 64
RECORD_FIRST = 8
HISTOGRAM_SAMPLES = 131072
HISTOGRAM_REACH = 0.51
LONG_SAMPLES = 4096
LONG_CYCLES = 1759
LONG_LEVEL_DBFS = -1.0
NOISE_SEED = 20261
START_PHASES = 32
INSTANT_SHIFT_NS = 0.02
LEVEL_SHIFT_LSB = 0.1
SWING = 0.75

# the falling CLK edge that counts as edge 0, as in benches/converter.spice
FIRST_FALL = 50.25e-9

# the codes of a trtol 1, reltol 1e-4 reference moved the ss_cold SNDR from 47.20 to 48.07 dB at
# the converter decks' xtrtol 10 (design notes, convergence study of the converter runs)
TRANSISTOR_SPREAD_DB = 0.87

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def leaf_cells():
    with open(CONFIG, "rb") as handle:
        return set(tomllib.load(handle)["library"]["cells"])


# decks

def expand(path, leaves, seen=()):
    """Deck lines with project includes inlined, kit libraries and leaf cells left to the netlist."""
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            continue
        if keyword == ".include" and len(words) == 2:
            target = Path(words[1].strip('"').replace("$ROOT", str(ROOT)))
            if not target.is_absolute():
                target = (path.parent / target).resolve()
            if target.parent == ROOT / "cells" and target.stem in leaves:
                continue
            if ROOT in target.parents:
                lines += expand(target, leaves, seen + (path,))
                continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def run_deck(deck, folder, settings, leaves):
    """Run one deck through the corner's header and netlist; returns its printed figures."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = expand(ROOT / deck, leaves)
    title, body = lines[0], lines[1:]
    text = [title, f".include {settings['SIGNOFF_HEADER']}", f".include {settings['SIGNOFF_NETLIST']}"] + body
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       "set ngbehavior=hsa\n")
    environment_here = dict(os.environ, HOME=str(folder))
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment_here).returncode
    log_text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in log_text.splitlines() if re.match(r"\s*error\s*:|.*\bfailed!", line, re.IGNORECASE)]
    if status != 0 or errors:
        first = errors[0].strip() if errors else f"exit status {status}"
        raise BenchError(f"{deck} failed at {folder}: {first}")
    figures = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, name, deck):
    if name not in figures or not math.isfinite(figures[name]):
        raise BenchError(f"{deck} printed no {name}")
    return figures[name]


# stage transfer

def read_transfer(path):
    rows = {}
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["stage", "input", "digit", "residue"]:
        raise BenchError(f"{path}: no header line")
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            stage, value, digit, residue = int(words[0]), float(words[1]), int(float(words[2])), float(words[3])
        except (ValueError, IndexError):
            raise BenchError(f"{path}, line {number}: not a transfer point: {line.strip()[:80]!r}") from None
        if digit not in (0, 1, 2):
            raise BenchError(f"{path}, line {number}: digit {digit}")
        rows.setdefault(stage, []).append((value, digit, residue))
    for stage in range(1, 7):
        if len(rows.get(stage, [])) != 13:
            raise BenchError(f"{path}: stage {stage} has {len(rows.get(stage, []))} points, not 13")
    return rows


def fit_transfer(points, cubic=None):
    """Least squares of u = offset + gain v + cubic w**3 - dac(d), w = 2 v - (d - 1) vref, with the
    cubic term held where it is given; returns the fit and its rms residual."""
    value = np.array([p[0] for p in points])
    digit = np.array([p[1] for p in points])
    residue = np.array([p[2] for p in points])
    ideal = 2 * value - (digit - 1) * VREF
    target = residue.copy()
    columns, names = [np.ones_like(value), value], ["offset", "gain"]
    if cubic is None:
        columns.append(ideal**3)
        names.append("cubic")
    else:
        target -= cubic * ideal**3
    for level, name in ((2, "dac_high"), (0, "dac_low")):
        if np.count_nonzero(digit == level) < 2:
            raise BenchError(f"fewer than two transfer points with digit {level}")
        columns.append(-(digit == level).astype(float))
        names.append(name)
    matrix = np.stack(columns, axis=1)
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < len(names):
        raise BenchError("transfer points do not determine the fit")
    fit = dict(zip(names, solution))
    if cubic is not None:
        fit["cubic"] = cubic
    error = target - matrix @ solution
    return fit, float(np.sqrt(np.mean(error**2)))


def read_instants(path):
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["taken", "digit", "residue"]:
        raise BenchError(f"{path}: no header line")
    samples = []
    for number, line in enumerate(lines[1:], 2):
        try:
            taken, digit, residue = (float(word) for word in line.split())
        except ValueError:
            raise BenchError(f"{path}, line {number}: not a sample line: {line.strip()[:80]!r}") from None
        samples.append((taken, int(digit), residue))
    if len(samples) != 12:
        raise BenchError(f"{path}: {len(samples)} samples of the sine, not 12")
    return samples


def sampled_input(fit, digit, residue):
    """The stage input that the fitted transfer maps to this residue, by Newton steps."""
    dac = {2: fit["dac_high"], 1: 0.0, 0: fit["dac_low"]}[digit]
    value = (residue + dac - fit["offset"]) / fit["gain"]
    for _ in range(20):
        ideal = 2 * value - (digit - 1) * VREF
        error = fit["offset"] + fit["gain"] * value + fit["cubic"] * ideal**3 - dac - residue
        value -= error / (fit["gain"] + 6 * fit["cubic"] * ideal**2)
    return value


def moving_input(fit, samples, start, amplitude, frequency):
    """Stage-1 sampling of the sine: the sampled input is the sine at the fall of the early phase
    less lag0 + lag1 v + lag2 v**2, plus a compression cubic v**3. Returns (lag0, lag1, lag2, cubic)
    and the rms residual in volts."""
    values, sines, slopes = [], [], []
    for taken, digit, residue in samples:
        angle = 2 * math.pi * frequency * (taken - start)
        values.append(sampled_input(fit, digit, residue))
        sines.append(amplitude * math.sin(angle))
        slopes.append(amplitude * 2 * math.pi * frequency * math.cos(angle))
    values, sines, slopes = np.array(values), np.array(sines), np.array(slopes)
    matrix = np.stack([-slopes, -slopes * sines, -slopes * sines**2, sines**3], axis=1)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, values - sines, rcond=None)
    if rank < 4:
        raise BenchError("the samples of the sine do not determine the stage-1 sampling")
    error = values - sines - matrix @ coefficients
    return tuple(float(c) for c in coefficients), float(np.sqrt(np.mean(error**2)))


def scaled_fit(points, fit):
    """An offset and a scale of the whole transfer of another fit, for a stage whose points are too
    few to place its own DAC levels."""
    base = [fit["gain"] * v + fit["cubic"] * (2 * v - (d - 1) * VREF) ** 3
            - {2: fit["dac_high"], 1: 0.0, 0: fit["dac_low"]}[d] for v, d, _ in points]
    matrix = np.stack([np.ones(len(points)), np.array(base)], axis=1)
    residue = np.array([p[2] for p in points])
    (offset, scale), _, _, _ = np.linalg.lstsq(matrix, residue, rcond=None)
    scaled = {name: scale * fit[name] for name in ("gain", "cubic", "dac_high", "dac_low")}
    scaled["offset"] = offset
    error = residue - matrix @ np.array([offset, scale])
    return scaled, float(np.sqrt(np.mean(error**2)))


def stage_fits(rows):
    """Stage 1 alone; stage 2 with stage 1's amplifier curve; stages 3 to 5 pooled, as one cell with
    one load; stage 6, which drives the flash and no capacitors, as the pooled transfer scaled."""
    fits, residuals = {}, {}
    fits[1], residuals[1] = fit_transfer(rows[1])
    fits[2], residuals[2] = fit_transfer(rows[2], cubic=fits[1]["cubic"])
    pooled, residuals[3] = fit_transfer(rows[3] + rows[4] + rows[5])
    fits[3] = fits[4] = fits[5] = pooled
    residuals[4] = residuals[5] = residuals[3]
    fits[6], residuals[6] = scaled_fit(rows[6], pooled)
    return fits, residuals


# noise, referred to each stage's sampled input

def stage_noise(temperature, main_output_uv, small_output_uv):
    kelvin = temperature + 273.15
    output = {1: main_output_uv * 1e-6, 2: main_output_uv * 1e-6}
    output.update({stage: small_output_uv * 1e-6 for stage in (3, 4, 5, 6)})
    noise = {}
    for stage in range(1, 7):
        sampled = 2 * BOLTZMANN * kelvin / SAMPLING_CAPACITANCE[STAGE_KIND[stage]]
        preceding = output[stage - 1] ** 2 if stage > 1 else 0.0
        noise[stage] = math.sqrt(sampled + preceding)
    return noise, output[6]


# the model

def write_parameters(path, values):
    lines = [f"{name} {value:.9g}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


class Model:
    def __init__(self, folder):
        self.folder = folder
        self.binary = folder / "model_run.vvp"
        folder.mkdir(parents=True, exist_ok=True)
        result = subprocess.run(["make", "-s", "-C", str(ROOT), "model-run", f"MODEL_RUN_DIR={folder}"],
                                capture_output=True, text=True)
        if result.returncode != 0 or not self.binary.exists():
            raise BenchError(f"model build failed: {(result.stderr or result.stdout).strip()[:300]}")
        self.runs = 0

    def run(self, parameters, record, samples, noise=False, **options):
        self.runs += 1
        name = f"run{self.runs}"
        parameter_path = self.folder / f"{name}.params"
        out_path = self.folder / f"{name}.out"
        write_parameters(parameter_path, parameters)
        arguments = ["vvp", "-n", str(self.binary), f"+params={parameter_path}", f"+record={record}",
                     f"+samples={samples}", f"+noise={int(noise)}", f"+seed={NOISE_SEED}", f"+out={out_path}"]
        arguments += [f"+{key}={value!r}" if isinstance(value, float) else f"+{key}={value}"
                      for key, value in options.items()]
        result = subprocess.run(arguments, capture_output=True, text=True)
        output = result.stdout + result.stderr
        if result.returncode != 0 or re.search(r"FAILED|FATAL|error", output, re.IGNORECASE):
            raise BenchError(f"model run {name} failed: {output.strip()[:300]}")
        table = np.loadtxt(out_path, ndmin=2)
        if table.shape != (samples, 3) or not np.array_equal(table[:, 0], np.arange(samples)):
            raise BenchError(f"model run {name} wrote {table.shape[0]} samples, not {samples}")
        return table[:, 1], table[:, 2].astype(int)


def histogram_linearity(codes):
    """DNL and INL of codes 1 to 254 from a ramp histogram; the end codes hold the over-range."""
    counts = np.bincount(codes, minlength=256).astype(float)
    inner = counts[1:255]
    if np.any(inner == 0):
        raise BenchError(f"the ramp missed code {1 + int(np.flatnonzero(inner == 0)[0])}")
    dnl = inner / inner.mean() - 1
    inl = np.cumsum(dnl) - dnl / 2
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return np.arange(1, 255), dnl, inl


def main():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    leaves = leaf_cells()
    temperature = float(settings["SIGNOFF_TEMP"])

    # block simulations at the corner
    transfer = folder / "chain_transfer"
    chain = run_deck("benches/model/chain_transfer.sp", transfer, settings, leaves)
    fits, residuals = stage_fits(read_transfer(transfer / "transfer.txt"))
    (lag, lag_linear, lag_square, compression), sine_fit = moving_input(
        fits[1], read_instants(transfer / "instants.txt"), need(chain, "sine_start_ns", "chain_transfer") * 1e-9,
        need(chain, "sine_amplitude_v", "chain_transfer"), need(chain, "sine_frequency_hz", "chain_transfer"))
    flash = run_deck("benches/model/flash_levels.sp", folder / "flash_levels", settings, leaves)
    comparators = run_deck("benches/comparator_levels.sp", folder / "comparator_levels", settings, leaves)
    main_loop = run_deck("benches/ota_main_loop.sp", folder / "ota_main_loop", settings, leaves)
    small_loop = run_deck("benches/ota_small_loop.sp", folder / "ota_small_loop", settings, leaves)

    # the transistor converter on the adc_sine record
    converter = folder / "adc_sine"
    printed = run_deck("benches/adc_sine.sp", converter, settings, leaves)
    instant_ns = need(printed, "instant_ns", "adc_sine")
    phase_deg = need(printed, "input_phase_deg", "adc_sine")
    timing = adc_metrics.read_timing(converter / "adc_timing.txt")
    time, values = adc_metrics.read_wrdata(converter / "adc_record.txt", adc_metrics.DOUT_BITS + adc_metrics.RAW_DIGITS)
    instants = timing["first"] + timing["period"] * np.arange(int(timing["count"]))
    transistor_codes = adc_metrics.sample_codes(time, values[:, :adc_metrics.DOUT_BITS],
                                                float(settings["SIGNOFF_VDDD"]), instants).astype(int)
    signal_bin = int(timing["signal_bin"])
    transistor_sndr = adc_metrics.sndr_db(transistor_codes, signal_bin)
    frequency = signal_bin / (timing["count"] * timing["period"])
    amplitude = VREF * 10 ** (timing["level_dbfs"] / 20)

    # parameters
    noise, flash_noise = stage_noise(temperature, need(main_loop, "output_noise_uv", "ota_main_loop"),
                                     need(small_loop, "output_noise_uv", "ota_small_loop"))
    upper = 0.125 + need(comparators, "upper_error_mv", "comparator_levels") * 1e-3
    lower = -0.125 + need(comparators, "lower_error_mv", "comparator_levels") * 1e-3
    parameters = {
        "vref": VREF,
        "sample_delay_ns": instant_ns - lag * 1e9,
        "sample_lag_linear_ns": lag_linear * 1e9,
        "sample_lag_square_ns": lag_square * 1e9,
        "sample_cubic": compression,
        "decide_ns": instant_ns + need(comparators, "decide_ns", "comparator_levels"),
        "reset_ns": 1.3,
    }
    for stage in range(1, 7):
        fit = fits[stage]
        parameters.update({
            f"stage{stage}_upper": upper, f"stage{stage}_lower": lower,
            f"stage{stage}_offset": fit["offset"], f"stage{stage}_gain": fit["gain"],
            f"stage{stage}_cubic": fit["cubic"], f"stage{stage}_dac_high": fit["dac_high"],
            f"stage{stage}_dac_low": fit["dac_low"], f"stage{stage}_swing": SWING,
            f"stage{stage}_noise": noise[stage],
        })
    parameters.update({
        "flash_high": need(flash, "flash_high_v", "flash_levels"),
        "flash_mid": need(flash, "flash_mid_v", "flash_levels"),
        "flash_low": need(flash, "flash_low_v", "flash_levels"),
        "flash_noise": flash_noise,
    })
    write_parameters(folder / "model_parameters.txt", parameters)

    # the model on the same record, without noise
    model = Model(folder / "model")
    sine = dict(first=RECORD_FIRST, amplitude=amplitude, frequency=frequency, phase=phase_deg)
    _, model_codes = model.run(parameters, "sine", RECORD_SAMPLES, **sine)
    model_sndr = adc_metrics.sndr_db(model_codes, signal_bin)
    effective = (RECORD_FIRST * timing["period"] + FIRST_FALL + parameters["sample_delay_ns"] * 1e-9)
    ideal_sndr = float(adc_metrics.ideal_sndr_curve(2 * math.pi * frequency * effective + math.radians(phase_deg),
                                                    RECORD_SAMPLES, signal_bin, timing["level_dbfs"]))

    # sensitivity to the sampling instant and to a level shift of the whole chain
    later = dict(parameters, sample_delay_ns=parameters["sample_delay_ns"] + INSTANT_SHIFT_NS)
    shifted = dict(parameters, stage1_offset=parameters["stage1_offset"] + fits[1]["gain"] * LEVEL_SHIFT_LSB * LSB)
    instant_sndr = adc_metrics.sndr_db(model.run(later, "sine", RECORD_SAMPLES, **sine)[1], signal_bin)
    level_sndr = adc_metrics.sndr_db(model.run(shifted, "sine", RECORD_SAMPLES, **sine)[1], signal_bin)

    # worst start phase of the record. a coherent record samples the sine at phases 1/64 of a cycle
    # apart, so every distinct start lies within 1/64 of a cycle
    phase_sndr = []
    for step in range(START_PHASES):
        moved = dict(sine, phase=phase_deg + 360.0 * step / (START_PHASES * RECORD_SAMPLES))
        phase_sndr.append(adc_metrics.sndr_db(model.run(parameters, "sine", RECORD_SAMPLES, **moved)[1], signal_bin))

    # linearity from a ramp histogram, and the long coherent sine, both with noise
    _, ramp_codes = model.run(parameters, "ramp", HISTOGRAM_SAMPLES, noise=True, first=RECORD_FIRST,
                              **{"from": -HISTOGRAM_REACH, "to": HISTOGRAM_REACH})
    codes, dnl, inl = histogram_linearity(ramp_codes)
    with open(folder / "model_linearity.txt", "w") as handle:
        handle.write("code dnl_lsb inl_lsb\n")
        for code, step, integral in zip(codes, dnl, inl):
            handle.write(f"{code} {step:.5f} {integral:.5f}\n")
    long_sine = dict(first=RECORD_FIRST, amplitude=VREF * 10 ** (LONG_LEVEL_DBFS / 20),
                     frequency=LONG_CYCLES / (LONG_SAMPLES * timing["period"]), phase=0.0)
    _, long_codes = model.run(parameters, "sine", LONG_SAMPLES, noise=True, **long_sine)
    long_sndr = adc_metrics.sndr_db(long_codes, LONG_CYCLES)

    for stage in range(1, 7):
        fit = fits[stage]
        print(f"model: stage {stage} gain {fit['gain']:.5f}, offset {fit['offset'] * 1e3:.3f} mV, "
              f"dac {fit['dac_high']:.5f}/{fit['dac_low']:.5f} V, cubic {fit['cubic']:.4f} /V2, "
              f"fit rms {residuals[stage] * 1e3:.3f} mV, noise {noise[stage] * 1e6:.0f} uV rms")
    print(f"model: transistor SNDR spread of up to {TRANSISTOR_SPREAD_DB} dB by the convergence study, "
          f"beside the gap")
    print(f"transistor_sndr_db = {transistor_sndr:.3f}")
    print(f"model_sndr_db = {model_sndr:.3f}")
    print(f"sndr_gap_db = {abs(model_sndr - transistor_sndr):.3f}")
    print(f"ideal_sndr_db = {ideal_sndr:.3f}")
    print(f"model_codes_differing = {int(np.count_nonzero(model_codes != transistor_codes))}")
    print(f"input_lag_ns = {lag * 1e9:.4f}")
    print(f"input_lag_per_v_ns = {lag_linear * 1e9:.4f}")
    print(f"input_lag_per_v2_ns = {lag_square * 1e9:.4f}")
    print(f"input_compression_per_v2 = {compression:.5f}")
    print(f"input_fit_mv = {sine_fit * 1e3:.4f}")
    print(f"sample_delay_ns = {parameters['sample_delay_ns']:.4f}")
    print(f"sndr_shift_20ps_db = {instant_sndr - model_sndr:.3f}")
    print(f"sndr_shift_tenth_lsb_db = {level_sndr - model_sndr:.3f}")
    print(f"sndr_worst_phase_db = {min(phase_sndr):.3f}")
    print(f"inl_lsb = {np.max(np.abs(inl)):.3f}")
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.3f}")
    print(f"sndr_4096_db = {long_sndr:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, adc_metrics.MetricsError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
