# ============================================================================
# test_gainfit.py : tests of the dB-linear window fit
# ============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import gainfit

ROOT = Path(__file__).resolve().parents[1]
STEPS = np.arange(401)
VC = 1.8 + 0.002 * STEPS          # the control window in 2 mV steps


def write(path, vc, gain):
    path.write_text("".join(f" {x:.8e} {y:.8e}\n" for x, y in zip(vc, gain)))
    return path


def fails(tmp_path, capsys, text):
    """main() on a file holding `text`: exit status and stderr."""
    path = tmp_path / "gain.dat"
    path.write_text(text)
    status = gainfit.main([str(path)])
    return status, capsys.readouterr()


def test_exponential_is_one_line():
    vc = 1.8 + 0.002 * np.arange(351)                      # 0.7 V
    figures = gainfit.fit(vc, -20 + 60 * (vc - 1.8))        # -20 to +22 dB
    assert figures["gain_error_db"] == pytest.approx(0, abs=0.01)
    assert figures["slope_db_per_v"] == pytest.approx(60, rel=1e-3)
    assert figures["range_db"] == pytest.approx(42, abs=1e-9)
    assert figures["max_gain_db"] == pytest.approx(22, abs=1e-9)
    assert (figures["vc_low_v"], figures["vc_high_v"]) == pytest.approx((1.8, 2.5))


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_compressive_top(order):
    # 60 dB/V from -20 dB, clipped flat at 16 dB from step 300 (VC 2.4 V) on: the window
    # ending at the knee is exact and holds the highest top, so it wins every tie on top.
    gain = np.minimum(-20 + 0.12 * STEPS, 16.0)
    figures = gainfit.fit(VC[::order], gain[::order])
    assert figures["max_gain_db"] == pytest.approx(16, abs=1e-9)
    assert figures["gain_error_db"] == pytest.approx(0, abs=1e-6)
    assert figures["slope_db_per_v"] == pytest.approx(60, rel=1e-6)
    assert figures["vc_low_v"] == pytest.approx(1.8)
    assert figures["vc_high_v"] == pytest.approx(2.4)
    assert figures["range_db"] == pytest.approx(36, abs=1e-9)


def parabola(c0):
    """c0 + 0.14 k - 6e-5 k^2 dB at step k: rising, compressive.

    Any window of n >= 5 points has error 6e-5 (n - 1)(n - 2)/6 wherever it
    lies (the residual of a parabola against its least-squares line does not
    move with the window), and its line's slope is the curve's slope at its
    middle.  So the least-error window spanning 36 dB is the shortest one, and
    the highest valid top is that of the highest window of n = 317 points
    (0.9954 dB; 318 points: 1.0017 dB) still spanning 36 dB, ending at k = 375.
    """
    return c0 + 0.14 * STEPS - 6e-5 * STEPS ** 2


def parabola_error(points):
    return 6e-5 * (points - 1) * (points - 2) / 6


def parabola_slope(first, last):
    return (0.14 - 2 * 6e-5 * (first + last) / 2) / 0.002


# c0, then the known answers: points, first and last step of the window that
# gives gain_error_db, and max_gain_db = the curve at k = 375 (c0 + 44.0625).
# Widest valid span: k = 0 to 316, 38.24864 dB, at every c0.
PARABOLAS = {
    # tops 16 first at k = 355; the fewest points spanning 36 dB from there, 312,
    # also fit k = 46 to 357 (ties go to the higher top): error 0.9641, top 16.27;
    # the highest valid window, k = 59 to 375, tops 18.0 at error 0.9954
    "meets": (-26.0625, 312, 46, 357, 18.0),
    # tops 15.5 at k = 400: no window reaches 16, so the least error of all, at
    # the bottom (296 points, k = 0 to 295 ... 2 to 297, ties to the top): 0.8673
    "under 16": (-30.9, 296, 2, 297, 13.1625),
    # tops 16 from k = 385 on, but only with 320 points (k = 66 to 385): 1.01442;
    # the highest valid top is 15.0625: no window meets the row, both rows fail
    "high but bent": (-29.0, 320, 66, 385, 15.0625),
}


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
@pytest.mark.parametrize("case", PARABOLAS)
def test_parabola_known_answers(case, order):
    c0, points, first, last, top = PARABOLAS[case]
    gain = parabola(c0)
    figures = gainfit.fit(VC[::order], gain[::order])
    assert set(figures) == {"gain_error_db", "max_gain_db", "slope_db_per_v", "vc_low_v", "vc_high_v", "range_db"}
    assert figures["gain_error_db"] == pytest.approx(parabola_error(points), abs=1e-9)
    assert figures["max_gain_db"] == pytest.approx(top, abs=1e-9)
    assert figures["max_gain_db"] == pytest.approx(c0 + 44.0625, abs=1e-9)
    assert (figures["vc_low_v"], figures["vc_high_v"]) == pytest.approx((VC[first], VC[last]), abs=1e-12)
    assert figures["slope_db_per_v"] == pytest.approx(parabola_slope(first, last), rel=1e-9)
    assert figures["range_db"] == pytest.approx(38.24864, abs=1e-9)


def test_parabola_answers_are_what_they_claim():
    # the figures above, from the closed form and the samples alone
    assert parabola_error(317) <= 1.0 < parabola_error(318)
    for c0, points, first, last, top in PARABOLAS.values():
        gain = parabola(c0)
        assert (np.diff(gain) > 0).all()                     # top at a window's end
        span = gain[None, :] - gain[:, None]                  # [first, last]
        size = STEPS[None, :] - STEPS[:, None] + 1
        wide = span >= 36
        high = wide & (gain[None, :] >= 16)
        among = high if high.any() else wide
        assert size[among].min() == points
        assert last - first + 1 == points
        assert gain[last] - gain[first] >= 36 > gain[last + 1] - gain[first + 1]
        assert gain[375] - gain[375 - 316] >= 36 > gain[376] - gain[376 - 316]
        assert gain[375] == pytest.approx(top, abs=1e-9)


def test_highest_valid_and_least_error_windows_differ():
    # "meets": the least error topping >= 16 and the highest valid top are
    # different windows; the least error of all tops under 16
    gain = parabola(-26.0625)
    figures = gainfit.fit(VC, gain)
    every = gainfit.windows(VC, gain)
    wide = every["span"] >= 36
    highest = np.flatnonzero(wide & (every["error"] <= 1))[np.argmax(every["top"][wide & (every["error"] <= 1)])]
    assert every["error"][highest] == pytest.approx(parabola_error(317), abs=1e-9)
    assert figures["gain_error_db"] < every["error"][highest] - 0.03
    assert gain[357] == pytest.approx(16.27056, abs=1e-9) and figures["max_gain_db"] == pytest.approx(18.0)
    lowest = every["error"][wide].min()
    assert lowest == pytest.approx(parabola_error(296), abs=1e-9)
    assert figures["gain_error_db"] > lowest + 0.09


def r6_curve():
    """Within +-1 dB from about -20 to +16 dB, most linear from about -22 to +14 dB."""
    return -22 + 60 * (VC - 1.9) + 100 * (VC - 2.2) ** 3


def reference(vc, gain):
    """The definitions, written plainly: every window fitted on its own."""
    rows = []
    for first in range(len(vc)):
        for last in range(first + 2, len(vc)):
            x, y = vc[first:last + 1], gain[first:last + 1]
            slope = ((x - x.mean()) * (y - y.mean())).sum() / ((x - x.mean()) ** 2).sum()
            error = np.abs(y - y.mean() - slope * (x - x.mean())).max()
            rows.append((y.max() - y.min(), y.max(), error))
    span, top, error = np.array(rows).T
    wide = span >= 36
    if not wide.any():
        return None, None
    high = wide & (top >= 16)
    gain_error = error[high].min() if high.any() else error[wide].min()
    straight = wide & (error <= 1)
    if straight.any():
        max_gain = top[straight].max()
    else:
        least = error[wide].min()
        max_gain = top[wide & (error <= least + 1e-6)].max()
    return gain_error, max_gain


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_r6_curve_against_reference(order):
    # R6's curve on 4 mV steps: the least error of all tops near 14 dB and
    # fails the top; the figures come from windows topping >= 16 dB
    vc, gain = VC[::2], r6_curve()[::2]
    gain_error, max_gain = reference(vc, gain)
    figures = gainfit.fit(vc[::order], gain[::order])
    assert figures["gain_error_db"] == pytest.approx(gain_error, abs=1e-9)
    assert figures["max_gain_db"] == pytest.approx(max_gain, abs=1e-9)
    assert figures["gain_error_db"] <= 1.0 and figures["max_gain_db"] >= 16
    every = gainfit.windows(vc, gain)
    wide = every["span"] >= 36
    linear = np.flatnonzero(wide)[np.argmin(every["error"][wide])]
    assert every["top"][linear] < 16
    assert figures["gain_error_db"] > every["error"][linear]
    inside = (vc >= figures["vc_low_v"] - 1e-9) & (vc <= figures["vc_high_v"] + 1e-9)
    assert gain[inside].max() >= 16 and np.ptp(gain[inside]) >= 36


def random_curves(count, seed):
    """Noisy bent lines of 30 points, about -23 to +19 dB, errors about 0.5 to 1.5 dB."""
    rng = np.random.default_rng(seed)
    steps = np.arange(30)
    vc = 1.3 + 0.01 * steps
    for _ in range(count):
        yield vc, (rng.uniform(-26, -20) + rng.uniform(1.3, 1.6) * steps
                   + rng.uniform(-0.004, 0.004) * (steps - 15) ** 2 + rng.normal(0, 0.35, steps.size))


def test_rows_pass_together_exactly_when_one_window_meets_both():
    seen = set()
    for vc, gain in random_curves(300, seed=7):
        figures = gainfit.fit(vc, gain)
        every = gainfit.windows(vc, gain)
        meets = ((every["span"] >= 36) & (every["error"] <= 1) & (every["top"] >= 16)).any()
        rows = (figures["gain_error_db"] <= 1, figures["max_gain_db"] >= 16)
        assert (rows == (True, True)) == meets
        seen.add(rows)
    assert seen == {(True, True), (True, False), (False, True), (False, False)}


def test_random_curves_against_reference():
    for vc, gain in random_curves(40, seed=11):
        gain_error, max_gain = reference(vc, gain)
        figures = gainfit.fit(vc[::-1], gain[::-1])
        assert figures["gain_error_db"] == pytest.approx(gain_error, abs=1e-9)
        assert figures["max_gain_db"] == pytest.approx(max_gain, abs=1e-9)


@pytest.mark.parametrize("curve", [lambda: np.minimum(-20 + 0.12 * STEPS, 16.0), r6_curve,
                                   lambda: parabola(-26.0625)],
                         ids=["clipped", "r6", "parabola"])
def test_same_figures_either_order(curve):
    gain = curve()
    assert gainfit.fit(VC, gain) == gainfit.fit(VC[::-1], gain[::-1])


def test_topping_under_16_prints_both(tmp_path, capsys):
    gain = parabola(-30.9)
    assert gain.max() == pytest.approx(15.5)
    assert gainfit.main([str(write(tmp_path / "gain.dat", VC[::-1], gain[::-1]))]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["gain_error_db"]) == pytest.approx(0.8673, abs=1e-6)
    assert float(figures["max_gain_db"]) == pytest.approx(13.1625, abs=1e-6)


def test_short_range_prints_range_only(tmp_path, capsys):
    gain = np.minimum(-20 + 0.12 * STEPS, 10.0)            # 30 dB, then flat
    figures = gainfit.fit(VC, gain)
    assert set(figures) == {"range_db"}
    assert figures["range_db"] == pytest.approx(30, abs=1e-9)
    assert gainfit.main([str(write(tmp_path / "gain.dat", VC, gain))]) == 0
    out = capsys.readouterr().out
    assert "gain_error_db" not in out and "max_gain_db" not in out
    assert "range_db = 30" in out


def test_no_valid_window_uses_least_error():
    gain = -20 + 0.12 * STEPS + 3 * np.sin(STEPS / 3.0)   # wide but never within 1 dB
    figures = gainfit.fit(VC, gain)
    every = gainfit.windows(VC, gain)
    wide = every["span"] >= 36
    assert figures["gain_error_db"] > 1.0
    assert figures["gain_error_db"] == pytest.approx(every["error"][wide].min())


GARBLED = {
    "text": " 1.800e+00 -2.0e+01\n 1.802e+00 abc\n",
    "nan": "".join(f" {1.8 + 0.002 * k:.4e} {k:.1f}\n" for k in range(9)) + " 1.818e+00 nan\n",
    "inf": "".join(f" {1.8 + 0.002 * k:.4e} {k:.1f}\n" for k in range(9)) + " 1.818e+00 inf\n",
    "duplicate": " 1.800e+00 1\n 1.802e+00 2\n 1.802e+00 3\n 1.804e+00 4\n 1.806e+00 5\n 1.808e+00 6\n",
    "zigzag": " 1.800e+00 1\n 1.804e+00 2\n 1.802e+00 3\n 1.806e+00 4\n 1.808e+00 5\n 1.810e+00 6\n",
    "missing column": " 1.800e+00 1\n 1.802e+00 2\n 1.804e+00\n 1.806e+00 4\n 1.808e+00 5\n",
    "complex": " 1.800e+00 1 0\n 1.802e+00 2 0\n",
    "too few": " 1.800e+00 1\n 1.802e+00 2\n 1.804e+00 3\n 1.806e+00 4\n",
    "empty": "",
    "blank": "\n \n",
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_input_fails(tmp_path, capsys, name):
    status, captured = fails(tmp_path, capsys, GARBLED[name])
    assert status != 0
    assert captured.out == ""
    assert "gain.dat" in captured.err


def test_missing_file_fails(tmp_path, capsys):
    assert gainfit.main([str(tmp_path / "nothing.dat")]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "nothing.dat" in captured.err


def test_message_names_the_line(tmp_path):
    path = tmp_path / "gain.dat"
    path.write_text(GARBLED["text"])
    with pytest.raises(ValueError, match=r"gain\.dat:2: not a number: 'abc'"):
        gainfit.measure(path)


def program(case):
    done = subprocess.run([sys.executable, "measure/gainfit.py", f"tests/cases/{case}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def case_curve(case):
    table = np.loadtxt(ROOT / "tests" / "cases" / case, comments="#")
    return table[:, 0], table[:, 1]


def parabola_case_text():
    """tests/cases/gain_parabola.dat: parabola(-26.0625), falling VC."""
    rule = "# " + "=" * 76 + "\n"
    head = rule + "# gain_parabola.dat : gain sweep, falling VC, parabola(-26.0625)\n" + rule
    head += "# written by parabola_case_text() in tests/test_gainfit.py, which checks it\n"
    return head + "".join(f" {x:.8e} {y:.8e}\n" for x, y in zip(VC[::-1], parabola(-26.0625)[::-1]))


def test_parabola_case_is_its_curve():
    assert (ROOT / "tests" / "cases" / "gain_parabola.dat").read_text() == parabola_case_text()


def test_program_on_parabola_case():
    figures = program("gain_parabola.dat")
    assert list(figures) == ["gain_error_db", "max_gain_db", "slope_db_per_v", "vc_low_v", "vc_high_v", "range_db"]
    assert figures["gain_error_db"] == pytest.approx(0.9641, abs=1e-6)
    assert figures["max_gain_db"] == pytest.approx(18.0, abs=1e-6)
    assert figures["slope_db_per_v"] == pytest.approx(57.91, abs=1e-4)
    assert (figures["vc_low_v"], figures["vc_high_v"]) == pytest.approx((1.892, 2.514), abs=1e-6)
    assert figures["range_db"] == pytest.approx(38.24864, abs=5e-5)        # 6 digits printed


def test_program_on_r6_case():
    vc, gain = case_curve("gain_r6.dat")
    assert vc[0] > vc[-1]
    assert gain == pytest.approx(-22 + 60 * (vc - 1.9) + 100 * (vc - 2.2) ** 3, abs=1e-6)
    figures = program("gain_r6.dat")
    expected = gainfit.fit(vc, gain)
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5)
    assert figures["max_gain_db"] == pytest.approx(16, abs=0.3)
    assert figures["gain_error_db"] <= 1.0


@pytest.mark.parametrize("order", [1, -1], ids=["rising-sweep", "falling-sweep"])
def test_falling_curve_fails(order):
    # gain falls 60 dB/V as VC rises: no gain control, whichever way the sweep ran
    gain = 22 - 0.12 * STEPS
    with pytest.raises(ValueError, match="falls as VC rises"):
        gainfit.fit(VC[::order], gain[::order])


def test_falling_part_does_not_count():
    # rises 60 dB/V over 40 dB, then falls back 40 dB: only the rising part is a window
    gain = np.where(STEPS <= 200, -20 + 0.2 * STEPS, 20 - 0.2 * (STEPS - 200))
    figures = gainfit.fit(VC, gain)
    assert figures["slope_db_per_v"] > 0
    assert figures["range_db"] == pytest.approx(40, abs=1e-9)
    assert figures["vc_high_v"] <= VC[200] + 1e-12
