import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sielo.noise import BOLTZMANN, noise_figure_db, read_input_noise, read_noise_figure
from sielo.touchstone import DataError


def test_pad_noise_figure_reads_6db(run_deck):
    folder = run_deck("pad6db_noise.cir")
    frequency, nf = read_noise_figure(folder / "noise.data")

    assert frequency[0] == pytest.approx(3.2e9)
    assert len(frequency) >= 8
    assert np.allclose(nf, 6.0, atol=0.1)


def test_source_at_290k_by_dtemp_reads_0db(run_deck):
    folder = run_deck("source_dtemp_noise.cir")
    _, nf = read_noise_figure(folder / "noise.data")
    assert np.allclose(nf, 0.0, atol=0.01)


def test_instance_temp_does_not_set_290k(run_deck):
    # ngspice 45 makes the noise of a resistor given temp=16.85 as if it sat at 16.85 C + 27 C,
    # 317 K, whatever the circuit temperature. The noise bench therefore sets its source to
    # 290 K with dtemp, and this case fails once ngspice stops doing so.
    folder = run_deck("source_temp_noise.cir")
    _, nf = read_noise_figure(folder / "noise.data")
    assert np.allclose(nf, 10 * np.log10(317.0 / 290.0), atol=0.01)


def test_noise_figure_formula():
    inoise = np.sqrt(4 * BOLTZMANN * 290 * 50 * 2)
    assert noise_figure_db(inoise) == pytest.approx(10 * np.log10(2))
    assert noise_figure_db(np.sqrt(4 * BOLTZMANN * 290 * 75), rs=75) == pytest.approx(0, abs=1e-12)


def test_noise_reader_failures(tmp_path):
    with pytest.raises(DataError, match="file not found"):
        read_noise_figure(tmp_path / "noise.data")

    garbled = tmp_path / "garbled.data"
    garbled.write_text(" frequency inoise_spectrum\n 3.2e9 1.8e-9\n 3.3e9 1.8e-9 7\n")
    with pytest.raises(DataError, match=":3: 3 columns"):
        read_noise_figure(garbled)

    text = tmp_path / "text.data"
    text.write_text(" frequency inoise_spectrum\n 3.2e9 1.8e-9\n 3.3e9 -nan\n")
    with pytest.raises(DataError, match="NaN|not a number"):
        read_noise_figure(text)

    wrong = tmp_path / "wrong.data"
    wrong.write_text(" frequency onoise_spectrum\n 3.2e9 1.8e-9\n")
    with pytest.raises(DataError, match="expected one inoise_spectrum"):
        read_noise_figure(wrong)

    empty = tmp_path / "empty.data"
    empty.write_text(" frequency inoise_spectrum\n")
    with pytest.raises(DataError, match="no data rows"):
        read_noise_figure(empty)


def test_noise_reader_takes_the_plot_prefix(tmp_path):
    prefixed = tmp_path / "noise.data"
    prefixed.write_text(" frequency noise1.inoise_spectrum\n 3.2e9 1.8e-9\n 3.3e9 1.9e-9\n")
    frequency, inoise = read_input_noise(prefixed)
    assert list(inoise) == [1.8e-9, 1.9e-9]


def test_report_on_the_pad(run_deck):
    folder = run_deck("pad6db_noise.cir")
    root = Path(__file__).resolve().parent.parent
    result = subprocess.run(
        [sys.executable, "-m", "sielo.report", "noise", str(folder)], cwd=root, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"nf_max_db", "nf_4g_db"}
    assert float(figures["nf_max_db"]) == pytest.approx(6.0, abs=0.1)
    assert float(figures["nf_4g_db"]) == pytest.approx(6.0, abs=0.1)


def test_pad_with_noiseless_source_reads_6db(run_deck):
    folder = run_deck("pad6db_noise_quiet.cir")
    _, nf = read_noise_figure(folder / "noise.data", noiseless_source=True)
    assert np.allclose(nf, 6.0, atol=0.1)

    # Read as if the source had made its own noise, the same table is about 1 dB low.
    _, wrong = read_noise_figure(folder / "noise.data")
    assert np.all(wrong < 5.0)


def test_report_with_noiseless_source(run_deck):
    folder = run_deck("pad6db_noise_quiet.cir")
    root = Path(__file__).resolve().parent.parent
    result = subprocess.run(
        [sys.executable, "-m", "sielo.report", "noise", str(folder), "--noiseless-source"],
        cwd=root, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["nf_max_db"]) == pytest.approx(6.0, abs=0.1)
