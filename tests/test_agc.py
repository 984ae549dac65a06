# ============================================================================
# test_agc.py : tests of the AGC burst measure
# ============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import agc

ROOT = Path(__file__).resolve().parents[1]
RATE = 1.244e9
BIT = 1 / RATE
WINDOW = 4 * BIT                     # two periods of the 1010 preamble
ns = 1e-9

# burst 1: the wake-up's ACQ, no REACQ; burst 2: REACQ at 900 ns
ACQ = [(100 * ns, 612 * ns), (924 * ns, 1436 * ns)]
REACQ = [(900 * ns, 930 * ns)]
END = 1700 * ns


def square(time):
    """1010 preamble, +-1, 80 ps edges."""
    phase = (time / (2 * BIT)) % 1
    return np.clip(10 * (1 - 4 * np.abs(phase - 0.5)), -1, 1)


def pulses(time, spans, level=1.2):
    wave = np.zeros_like(time)
    for rise, fall in spans:
        wave += level * (np.clip((time - rise) / (50e-12) + 0.5, 0, 1) - np.clip((time - fall) / (50e-12) + 0.5, 0, 1))
    return wave


def envelope(time, release_step_db=0.0, first_end=0.41):
    """Peak-to-peak at the load: burst 1 climbs to first_end, burst 2 falls from 4 V to 0.38 V."""
    first = first_end * (1 - 0.9 * np.exp(-np.maximum(time - 100 * ns, 0) / (50 * ns)))
    second = 0.38 + 3.62 * np.exp(-np.maximum(time - 924 * ns, 0) / (40 * ns))
    second = second * np.where(time > 1446 * ns, 10 ** (release_step_db / 20), 1.0)
    return np.where(time < 900 * ns, np.where(time < 100 * ns, 0.041, first), second)


def offset(time):
    first = 0.002 + 0.05 * np.exp(-np.maximum(time - 100 * ns, 0) / (60 * ns))
    second = 0.002 + 0.03 * np.exp(-np.maximum(time - 924 * ns, 0) / (30 * ns))
    return np.where(time < 900 * ns, first, second)


def traces(amplitude=envelope, pins_offset=offset, acq=ACQ, reacq=REACQ, end=END, seed=1):
    rng = np.random.default_rng(seed)
    period = 2 * BIT
    starts = period * np.arange(int(end / period) + 1)
    corners = (starts[:, None] + period * np.array([0.225, 0.275, 0.725, 0.775])).ravel()
    time = np.concatenate([[0.0, end], corners, rng.uniform(0, end, int(end / 25e-12))])
    time = np.unique(time[time <= end])
    load = amplitude(time) / 2 * square(time)
    return time, load, load / 2 + pins_offset(time), pulses(time, acq), pulses(time, reacq)


def write(path, columns):
    time = columns[0]
    rows = np.column_stack([value for column in columns[1:] for value in (time, column)])
    np.savetxt(path, rows, fmt="%.12e")
    return path


# known answers, from the envelopes above
SETTLE_1 = 50 * np.log(0.9 / (1 - 10 ** (-1 / 20)))              # 105.5 ns after ACQ's rise
SETTLE_2 = 24 + 40 * np.log(3.62 / (0.38 * (10 ** (1 / 20) - 1)))   # 198.3 ns after REACQ


def test_settling_from_reacq_and_from_acq():
    figures = agc.bursts(*traces())
    assert SETTLE_1 < SETTLE_2
    assert SETTLE_1 <= figures[0]["settle_ns"] <= SETTLE_1 + WINDOW / ns + 0.5
    assert SETTLE_2 <= figures[1]["settle_ns"] <= SETTLE_2 + WINDOW / ns + 0.5
    assert figures[0]["amp_mv"] == pytest.approx(410, rel=2e-3)
    assert figures[1]["amp_mv"] == pytest.approx(380, rel=2e-3)
    assert figures[1]["offset_mv"] == pytest.approx(2, abs=0.2)


def test_level_target_and_release():
    results = agc.bursts(*traces(amplitude=lambda t: envelope(t, release_step_db=0.3)))
    assert results[0]["target_db"] == pytest.approx(20 * np.log10(0.41 / 0.4), abs=0.02)
    assert results[1]["target_db"] == pytest.approx(20 * np.log10(0.38 / 0.4), abs=0.02)
    assert results[0]["release_db"] == pytest.approx(0, abs=0.02)
    assert results[1]["release_db"] == pytest.approx(0.3, abs=0.02)


def test_falling_step_at_release_reads_positive():
    results = agc.bursts(*traces(amplitude=lambda t: envelope(t, release_step_db=-0.7)))
    assert results[1]["release_db"] == pytest.approx(0.7, abs=0.02)


def test_worst_over_two_files_either_order(tmp_path):
    slow = write(tmp_path / "slow.dat", traces(amplitude=lambda t: envelope(t, release_step_db=0.3)))
    fast = write(tmp_path / "fast.dat", traces(amplitude=lambda t: envelope(t, first_end=0.45), seed=2))
    forward, backward = agc.measure([slow, fast]), agc.measure([fast, slow])
    for figures in (forward, backward):
        assert SETTLE_2 <= figures["agc_settle_ns"] <= SETTLE_2 + WINDOW / ns + 0.5
        assert figures["agc_release_db"] == pytest.approx(0.3, abs=0.02)
        # the spread runs from 380 to 450 mV, the largest target error is +1.02 dB (450 mV)
        assert figures["agc_level_db"] == pytest.approx(20 * np.log10(0.45 / 0.38), abs=0.03)
        assert figures["agc_target_db"] == pytest.approx(20 * np.log10(0.45 / 0.4), abs=0.02)
    assert forward["burst_1_2_release_db"] == backward["burst_2_2_release_db"]


def test_negative_target_error_keeps_its_sign():
    figures = agc.bursts(*traces(amplitude=lambda t: envelope(t, first_end=0.3)))
    worst = max((result["target_db"] for result in figures), key=abs)
    assert worst == pytest.approx(20 * np.log10(0.3 / 0.4), abs=0.02)


def test_unsteady_end_of_acq_fails():
    drifting = lambda t: envelope(t) * np.where(t > 1300 * ns, 1 + (t - 1300 * ns) / (400 * ns), 1.0)
    with pytest.raises(ValueError, match="not steady"):
        agc.bursts(*traces(amplitude=drifting))


def test_offset_drifting_at_end_of_acq_fails():
    drifting = lambda t: offset(t) + np.where(t > 1350 * ns, (t - 1350 * ns) / (20 * ns) * 1e-3, 0)
    with pytest.raises(ValueError, match="not steady"):
        agc.bursts(*traces(pins_offset=drifting))


def test_no_acquisition_fails():
    with pytest.raises(ValueError, match="ACQ never rises"):
        agc.bursts(*traces(acq=[]))


def test_run_cut_before_release_fails():
    with pytest.raises(ValueError, match="100 ns after ACQ falls"):
        agc.bursts(*traces(end=1480 * ns))


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "run.dat", traces())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "agc.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "agc_settle_ns" not in result.stdout


def test_missing_column_fails(tmp_path):
    time, load, pins, acq, reacq = traces()
    path = write(tmp_path / "run.dat", (time, load, pins, acq))
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "agc.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_command_prints_the_figures(tmp_path):
    path = write(tmp_path / "run.dat", traces())
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "agc.py"), str(path)],
                            capture_output=True, text=True, check=True)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    for name in ("agc_settle_ns", "agc_level_db", "agc_target_db", "agc_release_db", "burst_1_2_settle_ns"):
        assert name in names
