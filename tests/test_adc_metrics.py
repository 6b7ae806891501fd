import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import adc_metrics  # noqa: E402
from adc_metrics import MetricsError  # noqa: E402

SAMPLES = 64
CYCLES = 23
INDEX = np.arange(SAMPLES)


def tone(amplitude, bin_number, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_number * INDEX / SAMPLES + phase)


# sndr

def test_sndr_of_sine_with_added_tone():
    codes = 128 + tone(100, CYCLES) + tone(1, 5, 1.1)
    assert adc_metrics.sndr_db(codes, CYCLES) == pytest.approx(40.0, abs=1e-9)


def test_sndr_with_noise_at_nyquist():
    # alternating +-1 has a mean square of 1, where the sine of amplitude 100 has 5000
    codes = 128 + tone(100, CYCLES) + (-1.0) ** INDEX
    assert adc_metrics.sndr_db(codes, CYCLES) == pytest.approx(10 * math.log10(5000), abs=1e-9)


def test_sndr_ignores_dc():
    codes = tone(100, CYCLES) + tone(1, 5, 1.1)
    assert adc_metrics.sndr_db(codes + 128, CYCLES) == pytest.approx(adc_metrics.sndr_db(codes + 150, CYCLES))


def test_sndr_of_ideal_quantized_sine_matches_time_domain_fit():
    codes = adc_metrics.ideal_codes(0.7)
    assert np.all(codes == np.round(codes))

    # least-squares fit of the coherent sine, residue is noise and distortion
    centred = codes - codes.mean()
    basis = np.stack([np.sin(2 * np.pi * CYCLES * INDEX / SAMPLES), np.cos(2 * np.pi * CYCLES * INDEX / SAMPLES)], 1)
    fit, *_ = np.linalg.lstsq(basis, centred, rcond=None)
    residue = centred - basis @ fit
    expected = 10 * math.log10((fit @ fit / 2) / np.mean(residue**2))

    sndr = adc_metrics.sndr_db(codes, CYCLES)
    assert sndr == pytest.approx(expected, abs=1e-9)
    assert 47.5 < sndr < 51.5


def test_sndr_rejects_a_bin_outside_the_record():
    with pytest.raises(MetricsError, match="bin"):
        adc_metrics.sndr_db(128 + tone(100, CYCLES), 32)
    with pytest.raises(MetricsError, match="bin"):
        adc_metrics.sndr_db(128 + tone(100, CYCLES), 0)


def test_stuck_codes_fail():
    with pytest.raises(MetricsError, match="no signal"):
        adc_metrics.sndr_db(np.full(SAMPLES, 128), CYCLES)


def test_codes_outside_range_fail():
    with pytest.raises(MetricsError, match="outside 0..255"):
        adc_metrics.sndr_db(np.append(128 + tone(100, CYCLES)[:-1], 256), CYCLES)
    with pytest.raises(MetricsError, match="outside 0..255"):
        adc_metrics.sndr_db(np.append(128 + tone(100, CYCLES)[:-1], -1), CYCLES)


# levels

def test_minus_one_dbfs_sine():
    codes = 128 + tone(0.891 * 128, CYCLES)
    assert adc_metrics.level_dbfs(codes, [CYCLES]) == pytest.approx(20 * math.log10(0.891), abs=1e-9)


def test_spur_at_the_nyquist_bin():
    # an error of +-2 codes alternating every sample has a mean square of 4 codes
    codes = 128 + 2.0 * (-1.0) ** np.arange(SAMPLES)
    expected = 10 * math.log10(4 / (128**2 / 2))
    assert adc_metrics.level_dbfs(codes, [7, SAMPLES // 2]) == pytest.approx(expected, abs=1e-9)
    assert adc_metrics.level_dbfs(codes, [SAMPLES // 2, 7]) == pytest.approx(expected, abs=1e-9)
    with pytest.raises(adc_metrics.MetricsError):
        adc_metrics.level_dbfs(codes, [SAMPLES // 2 + 1])
    with pytest.raises(adc_metrics.MetricsError):
        adc_metrics.sndr_db(codes + tone(10, CYCLES), SAMPLES // 2)


def test_spur_is_the_largest_bin_in_either_order():
    codes = 128 + tone(100, CYCLES) + tone(0.5, 5) + tone(2, 9)
    expected = 20 * math.log10(2 / 128)
    assert adc_metrics.level_dbfs(codes, [5, 9]) == pytest.approx(expected, abs=1e-9)
    assert adc_metrics.level_dbfs(codes, [9, 5]) == pytest.approx(expected, abs=1e-9)
    codes = 128 + tone(100, CYCLES) + tone(2, 5) + tone(0.5, 9)
    assert adc_metrics.level_dbfs(codes, [5, 9]) == pytest.approx(expected, abs=1e-9)
    assert adc_metrics.level_dbfs(codes, [9, 5]) == pytest.approx(expected, abs=1e-9)


def test_empty_bin_reads_as_a_number():
    assert adc_metrics.level_dbfs(128 + tone(100, CYCLES), [16]) < -250


# start phase

def test_ideal_sndr_curve_over_one_cycle():
    phases = np.arange(64000) * 2 * np.pi / 64000
    curve = adc_metrics.ideal_sndr_curve(phases)
    assert 47.8 < curve.min() < 48.0
    assert 51.2 < curve.max() < 51.4
    assert np.median(curve) == pytest.approx(6.02 * 8 + 1.76 - 1, abs=0.2)

    # 23 and 64 share no factor, so the curve repeats every 2 pi / 64 (rounding at a threshold aside)
    assert np.mean(np.isclose(curve, np.roll(curve, 1000))) > 0.99


def test_flat_phase_is_flat_and_no_better_than_median():
    phase, sndr, spread, median = adc_metrics.flat_phase()
    print(f"\nchosen start phase {phase:.5f} rad ({math.degrees(phase):.4f} deg), "
          f"ideal SNDR {sndr:.3f} dB, spread {spread:.3f} dB, median {median:.3f} dB")
    assert 0 <= phase < 2 * np.pi
    assert sndr <= median
    assert spread < 0.5

    # an independent look at the window
    around = adc_metrics.ideal_sndr_curve(phase + np.linspace(-0.0023, 0.0023, 201))
    assert around.max() <= median
    assert around.max() - around.min() < 0.5
    assert adc_metrics.ideal_sndr_curve(phase) == pytest.approx(sndr)


# command line

def write_record(path, codes, digits, vdd=1.8, period=100e-9, start=0.0, single_scale=False):
    """wrdata layout: DOUT bits 0 to 7, then D digits 0 to 14, each code held for one period."""
    steps = 20
    time = start + np.arange(len(codes) * steps) * period / steps
    held = np.repeat(np.asarray(codes, dtype=int), steps)
    columns = [((held >> bit) & 1) * vdd for bit in range(8)]
    columns += [np.repeat(digits[:, index], steps) * vdd for index in range(15)]
    with open(path, "w") as handle:
        for row, moment in enumerate(time):
            if single_scale:
                words = [moment] + [column[row] for column in columns]
            else:
                words = [value for column in columns for value in (moment, column[row])]
            handle.write(" ".join(f"{word: .8e}" for word in words) + " \n")


def write_timing(path, first, count=64, repeat=0, **extra):
    entries = {"first": first, "period": 100e-9, "count": count, "signal_bin": 23, "repeat": repeat, **extra}
    path.write_text("".join(f"{name} {value!r}\n" for name, value in entries.items()))
    return str(path)


def digit_pattern(rows, toggling):
    digits = np.zeros((rows, 15), dtype=int)
    for index in toggling:
        digits[::2, index] = 1
    digits[:, 0] = 1
    return digits


@pytest.mark.parametrize("single_scale", [False, True])
def test_command_line_on_a_record(tmp_path, capsys, single_scale):
    codes = adc_metrics.ideal_codes(0.4).astype(int)
    record = tmp_path / "adc_sine.txt"
    write_record(record, np.concatenate([np.zeros(6, dtype=int), codes]),
                 digit_pattern(6 + SAMPLES, [1, 4, 12, 14]), single_scale=single_scale)

    timing = write_timing(tmp_path / "timing.txt", 650e-9)
    status = adc_metrics.main([str(record), "--vdd", "1.8", "--timing", timing, "--spur-bins", "5", "16", "--codes"])
    output = capsys.readouterr().out.splitlines()
    lines = dict(line.split(" = ") for line in output if " = " in line)
    assert status == 0
    assert float(lines["sndr_db"]) == pytest.approx(adc_metrics.sndr_db(codes, 23), abs=1e-3)
    assert "codes: " + " ".join(str(code) for code in codes) in output
    assert float(lines["signal_dbfs"]) == pytest.approx(-1.0, abs=0.05)
    assert int(lines["digits_toggling"]) == 4
    assert int(lines["flash_digits_toggling"]) == 2


def run_failing(capsys, arguments):
    status = adc_metrics.main(arguments)
    message = capsys.readouterr().err
    assert status != 0
    return message


def test_missing_file_fails(tmp_path, capsys):
    timing = write_timing(tmp_path / "timing.txt", 0.0)
    message = run_failing(capsys, [str(tmp_path / "absent.txt"), "--vdd", "1.8", "--timing", timing])
    assert "cannot read" in message and "absent.txt" in message


def test_garbled_line_fails(tmp_path, capsys):
    record = tmp_path / "adc_sine.txt"
    write_record(record, np.full(70, 100), digit_pattern(70, []))
    lines = record.read_text().splitlines()
    lines[30] = lines[30].replace("e-", "x-", 1)
    record.write_text("\n".join(lines) + "\n")
    message = run_failing(capsys, [str(record), "--vdd", "1.8", "--timing",
                                   write_timing(tmp_path / "timing.txt", 50e-9)])
    assert "line 31" in message


def test_short_line_fails(tmp_path, capsys):
    record = tmp_path / "adc_sine.txt"
    write_record(record, np.full(70, 100), digit_pattern(70, []))
    lines = record.read_text().splitlines()
    lines[10] = " ".join(lines[10].split()[:-2])
    record.write_text("\n".join(lines) + "\n")
    message = run_failing(capsys, [str(record), "--vdd", "1.8", "--timing",
                                   write_timing(tmp_path / "timing.txt", 50e-9)])
    assert "line 11" in message and "columns" in message


def test_too_few_samples_fails(tmp_path, capsys):
    record = tmp_path / "adc_sine.txt"
    write_record(record, np.full(40, 100), digit_pattern(40, []))
    message = run_failing(capsys, [str(record), "--vdd", "1.8", "--timing",
                                   write_timing(tmp_path / "timing.txt", 50e-9)])
    assert "too few samples" in message

    message = run_failing(capsys, [str(record), "--vdd", "1.8", "--timing",
                                   write_timing(tmp_path / "timing.txt", 50e-9, count=32)])
    assert "too few samples" in message


def test_sample_on_a_switching_bit_fails(tmp_path, capsys):
    record = tmp_path / "adc_sine.txt"
    write_record(record, np.arange(70), digit_pattern(70, []))
    message = run_failing(capsys, [str(record), "--vdd", "1.8", "--timing",
                                   write_timing(tmp_path / "timing.txt", 97.5e-9)])
    assert "between logic levels" in message


# ideal figure and record repeat

def test_ideal_figure_and_loss_at_the_sampling_phase(tmp_path, capsys):
    # the record is the ideal quantizer sampled at another phase, so the loss is the difference of the two phases
    codes = adc_metrics.ideal_codes(0.9).astype(int)
    record = tmp_path / "adc_sine.txt"
    write_record(record, np.concatenate([np.zeros(6, dtype=int), codes]), digit_pattern(6 + SAMPLES, []))
    timing = write_timing(tmp_path / "timing.txt", 650e-9, sample_phase=0.4, level_dbfs=-1.0)

    assert adc_metrics.main([str(record), "--vdd", "1.8", "--timing", timing]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    ideal = float(adc_metrics.ideal_sndr_curve(0.4))
    measured = adc_metrics.sndr_db(codes, CYCLES)
    assert ideal != pytest.approx(measured, abs=0.05)
    assert float(lines["ideal_sndr_db"]) == pytest.approx(ideal, abs=1e-3)
    assert float(lines["sndr_loss_db"]) == pytest.approx(ideal - measured, abs=2e-3)


@pytest.mark.parametrize("changed", [[], [1], [0, 3]])
def test_record_repeat_counts_the_codes_that_differ(tmp_path, capsys, changed):
    codes = adc_metrics.ideal_codes(0.4).astype(int)
    tail = codes[:4].copy()
    tail[changed] += 1
    record = tmp_path / "adc_sine.txt"
    write_record(record, np.concatenate([np.zeros(6, dtype=int), codes, tail]), digit_pattern(10 + SAMPLES, []))
    timing = write_timing(tmp_path / "timing.txt", 650e-9, repeat=4)

    assert adc_metrics.main([str(record), "--vdd", "1.8", "--timing", timing]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert int(lines["record_repeat_codes"]) == len(changed)
    assert float(lines["sndr_db"]) == pytest.approx(adc_metrics.sndr_db(codes, CYCLES), abs=1e-3)


def test_garbled_timing_fails(tmp_path, capsys):
    record = tmp_path / "adc_sine.txt"
    write_record(record, np.full(70, 100), digit_pattern(70, []))
    timing = tmp_path / "timing.txt"
    timing.write_text("first 50e-9\nperiod 1e-7\ncount sixty-four\nsignal_bin 23\n")
    message = run_failing(capsys, [str(record), "--vdd", "1.8", "--timing", str(timing)])
    assert "line 3" in message

    timing.write_text("first 50e-9\nperiod 1e-7\nsignal_bin 23\n")
    message = run_failing(capsys, [str(record), "--vdd", "1.8", "--timing", str(timing)])
    assert "lacks count" in message

    timing.write_text("first 50e-9\nperiod 1e-7\ncount 64\nsignal_bin 23\nsample_phase 0.4\n")
    message = run_failing(capsys, [str(record), "--vdd", "1.8", "--timing", str(timing)])
    assert "level_dbfs" in message
