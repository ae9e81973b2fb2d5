import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sielo.rf import band_worst, check_cover, db20, delta_magnitude, from_db20, mu_factor, rollett_k, value_at
from sielo.touchstone import DataError

FREQUENCY = np.array([3.0e9, 3.2e9, 3.6e9, 4.0e9, 4.4e9, 4.7e9, 5.0e9])


def test_db_helpers():
    assert db20(0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert from_db20(-6.0206) == pytest.approx(0.5, rel=1e-5)


def test_band_worst_minimum_first_and_last():
    first = np.array([20.0, 9.0, 10.0, 11.0, 12.0, 13.0, 20.0])
    assert band_worst(FREQUENCY, first, 3.2e9, 4.7e9, worst="min") == (9.0, 3.2e9)

    last = np.array([20.0, 13.0, 12.0, 11.0, 10.0, 9.0, 20.0])
    assert band_worst(FREQUENCY, last, 3.2e9, 4.7e9, worst="min") == (9.0, 4.7e9)


def test_band_worst_maximum_first_and_last():
    first = np.array([-20.0, -7.0, -9.0, -10.0, -11.0, -12.0, -20.0])
    assert band_worst(FREQUENCY, first, 3.2e9, 4.7e9, worst="max") == (-7.0, 3.2e9)

    last = np.array([-20.0, -12.0, -11.0, -10.0, -9.0, -7.0, -20.0])
    assert band_worst(FREQUENCY, last, 3.2e9, 4.7e9, worst="max") == (-7.0, 4.7e9)


def test_band_worst_ignores_points_outside():
    values = np.array([1.0, 10.0, 8.0, 9.0, 10.0, 11.0, 2.0])
    assert band_worst(FREQUENCY, values, 3.2e9, 4.7e9, worst="min") == (8.0, 3.6e9)
    assert band_worst(FREQUENCY, -values, 3.2e9, 4.7e9, worst="max") == (-8.0, 3.6e9)


def test_band_worst_fails_without_a_point_inside():
    with pytest.raises(DataError, match="no point inside"):
        band_worst(FREQUENCY, np.zeros(7), 3.7e9, 3.9e9)
    with pytest.raises(ValueError):
        band_worst(FREQUENCY, np.zeros(7), 3.2e9, 4.7e9, worst="mean")


def test_cover_and_interpolation():
    check_cover(FREQUENCY, 3.2e9, 4.7e9)
    with pytest.raises(DataError, match="does not cover"):
        check_cover(FREQUENCY, 1e9, 4.7e9)
    with pytest.raises(DataError, match="does not cover"):
        band_worst(FREQUENCY, np.zeros(7), 3.2e9, 20e9, cover=True)

    assert value_at(FREQUENCY, np.arange(7.0), 3.8e9) == pytest.approx(2.5)
    with pytest.raises(DataError, match="outside the sweep"):
        value_at(FREQUENCY, np.arange(7.0), 6e9)


def test_matched_attenuator_is_stable():
    a = 10 ** (-6 / 20)
    s = np.array([[[0, a], [a, 0]]], dtype=complex)

    # Matched, reciprocal pad: delta = -a^2 and K = (1 + a^4) / (2 a^2).
    assert delta_magnitude(s)[0] == pytest.approx(a**2)
    assert rollett_k(s)[0] == pytest.approx((1 + a**4) / (2 * a**2))
    assert rollett_k(s)[0] == pytest.approx(2.11613, abs=1e-5)
    assert delta_magnitude(s)[0] < 1 < rollett_k(s)[0]
    assert mu_factor(s)[0] > 1


def test_nearly_unilateral_amplifier_with_negative_input_resistance():
    s11, s21, s12, s22 = 1.2, 3.0, 0.01, 0.5
    s = np.array([[s11, s12], [s21, s22]], dtype=complex)

    # delta = 0.6 - 0.03 and K = (1 - 1.44 - 0.25 + 0.57^2) / (2 * 0.03).
    assert delta_magnitude(s) == pytest.approx(0.57)
    assert rollett_k(s) == pytest.approx(-6.085, abs=1e-9)
    assert mu_factor(s) < 1


def test_unilateral_amplifier_gives_infinite_k_and_mu_below_one():
    s = np.array([[1.2, 0.0], [3.0, 0.5]], dtype=complex)
    assert np.isinf(rollett_k(s))
    assert mu_factor(s) == pytest.approx((1 - 1.44) / (0.5 * 0.44))


def report(*arguments):
    root = Path(__file__).resolve().parent.parent
    result = subprocess.run(
        [sys.executable, "-m", "sielo.report", *map(str, arguments)], cwd=root, capture_output=True, text=True
    )
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in figures.items()}, result.stderr


def test_report_on_the_pad(run_deck):
    folder = run_deck("pad6db_sp.cir")
    code, figures, _ = report("sparam", folder)

    assert code == 0
    assert set(figures) == {"s21_min_db", "s11_max_db", "k_min", "delta_max", "s21_4g_db", "s11_4g_db"}
    assert figures["s21_min_db"] == pytest.approx(-6.0, abs=0.1)
    assert figures["s21_4g_db"] == pytest.approx(-6.0, abs=0.1)
    assert figures["s11_max_db"] < -60
    assert figures["k_min"] == pytest.approx(2.116, abs=1e-3)
    assert figures["delta_max"] == pytest.approx(0.2512, abs=1e-4)
    assert (folder / "sielo.s2p").is_file()

    assert report("mc", folder, "--s21-min", -6.1, "--s11-max", -20)[1]["pass_4g"] == 1
    assert report("mc", folder, "--s21-min", -5.9, "--s11-max", -20)[1]["pass_4g"] == 0


def test_report_keeps_s21_apart_from_s12(run_deck):
    folder = run_deck("unilateral_sp.cir")
    code, figures, message = report("mc", folder, "--s21-min", 3, "--s11-max", -20)

    assert code == 0, message
    assert figures["s21_4g_db"] == pytest.approx(20 * np.log10(16 / 11), abs=1e-3)
    assert figures["s11_4g_db"] == pytest.approx(20 * np.log10(1 / 11), abs=1e-3)
    assert figures["pass_4g"] == 1
    assert report("mc", folder, "--s21-min", 3.3, "--s11-max", -20)[1]["pass_4g"] == 0
    assert report("mc", folder, "--s21-min", 3, "--s11-max", -21)[1]["pass_4g"] == 0

    # S12 is zero here, so K is infinite and the sparam report refuses to print it.
    code, figures, message = report("sparam", folder)
    assert code != 0 and not figures and "k_min is inf" in message


def test_report_failures_print_no_figure(tmp_path):
    code, figures, message = report("sparam", tmp_path)
    assert code != 0 and not figures and "file not found" in message

    code, figures, message = report("noise", tmp_path / "missing")
    assert code != 0 and not figures and "not a folder" in message

    (tmp_path / "sparam.data").write_text(
        "frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2\n"
        + "".join(f"{f:.6e} 0.1 0 0.5 0 0.5 0 0.2 0\n" for f in (3e9, 4e9, 5e9))
    )
    code, figures, message = report("sparam", tmp_path)
    assert code != 0 and not figures and "does not cover" in message


def test_band_worst_reads_an_edge_between_points():
    # No point at 4.7 GHz: the value there lies between 4.5 and 4.9 GHz, in either direction.
    frequency = np.array([3.0e9, 3.4e9, 3.8e9, 4.1e9, 4.5e9, 4.9e9])
    falling = np.array([15.0, 14.0, 13.0, 12.0, 11.0, 7.0])
    assert band_worst(frequency, falling, 3.2e9, 4.7e9, worst="min") == pytest.approx((9.0, 4.7e9))
    assert band_worst(frequency, -falling, 3.2e9, 4.7e9, worst="max") == pytest.approx((-9.0, 4.7e9))

    rising = falling[::-1].copy()
    frequency_low = np.array([2.9e9, 3.3e9, 3.7e9, 4.0e9, 4.4e9, 4.8e9])
    assert band_worst(frequency_low, rising, 3.2e9, 4.7e9, worst="min") == pytest.approx((10.0, 3.2e9))
