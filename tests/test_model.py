import math

import numpy as np
import pytest

from sielo.model import (
    EMPTY_BINS, PRODUCTS, TONES, Z0, abcd_to_s, available_gain, cascade, cascade_correlation, cascade_intercept,
    chain_correlation, input_impedance, intercept_dbm, noise_factor, noise_parameters, output_impedance,
    read_tones, read_two_port, reflection, s_to_abcd, series_elements, shunt_elements, tone_bins,
)
from sielo.noise import BOLTZMANN, T0
from sielo.rf import db10, db20
from sielo.tone import tone_amplitudes
from sielo.touchstone import DataError

KT4 = 4 * BOLTZMANN * T0


def y_to_s(y, z0=Z0):
    identity = np.eye(2)
    return (identity - z0 * y) @ np.linalg.inv(identity + z0 * y)


def s_to_y(s, z0=Z0):
    identity = np.eye(2)
    return (identity - s) @ np.linalg.inv(identity + s) / z0


def series(z):
    return np.array([[1, z], [0, 1]], dtype=complex)


def shunt(y):
    return np.array([[1, 0], [y, 1]], dtype=complex)


# Two active, non-reciprocal and lossy two-ports by their admittance matrices
FIRST = np.array([[0.012 + 0.004j, -0.0007 + 0.0002j], [0.045 - 0.02j, 0.008 + 0.003j]])
SECOND = np.array([[0.02 - 0.01j, 0.0001j], [-0.03 + 0.01j, 0.015 + 0.006j]])

# The matched 6 dB pad of tests/cases/pad6db.spice and a matched amplifier of 20 dB at 50 ohm
PAD = series(16.6139) @ shunt(1 / 66.9310) @ series(16.6139)
LOSS = 10 ** 0.6
AMPLIFIER_S = np.array([[0, 0], [10, 0]], dtype=complex)


def nodal_cascade(first, second):
    """Join port 2 of first to port 1 of second and eliminate the joined node."""
    y = np.zeros((3, 3), dtype=complex)
    y[0:2, 0:2] += first
    y[1:3, 1:3] += second
    outer, inner = [0, 2], [1]
    return y[np.ix_(outer, outer)] - y[np.ix_(outer, inner)] @ np.linalg.inv(y[np.ix_(inner, inner)]) @ y[np.ix_(inner, outer)]


def test_chain_matrix_round_trip():
    s = y_to_s(FIRST)
    assert np.allclose(abcd_to_s(s_to_abcd(s)), s, atol=1e-12)
    assert np.allclose(s_to_abcd(y_to_s(s_to_y(abcd_to_s(PAD)))), PAD, atol=1e-9)


def test_cascade_against_the_nodal_solution_in_both_orders():
    for first, second in ((FIRST, SECOND), (SECOND, FIRST)):
        direct = y_to_s(nodal_cascade(first, second))
        cascaded = abcd_to_s(cascade(s_to_abcd(y_to_s(first)), s_to_abcd(y_to_s(second))))
        assert np.allclose(cascaded, direct, atol=1e-12)

    forward = abcd_to_s(cascade(s_to_abcd(y_to_s(FIRST)), s_to_abcd(y_to_s(SECOND))))
    backward = abcd_to_s(cascade(s_to_abcd(y_to_s(SECOND)), s_to_abcd(y_to_s(FIRST))))
    assert abs(forward[1, 0] - backward[1, 0]) > 0.01


def test_cascade_of_pad_and_mismatched_amplifier():
    pad = abcd_to_s(PAD)
    assert db20(pad[1, 0]) == pytest.approx(-6.0, abs=0.001)
    assert abs(pad[0, 0]) < 1e-5

    # 60 ohm input, 0.04 S into 100 ohm, as in tests/cases/unilateral_sp.cir
    amplifier = y_to_s(np.array([[1 / 60, 0], [0.04, 1 / 100]]))
    amplifier_then_pad = abcd_to_s(cascade(s_to_abcd(amplifier), PAD))
    pad_then_amplifier = abcd_to_s(cascade(PAD, s_to_abcd(amplifier)))

    assert amplifier_then_pad[1, 0] == pytest.approx(amplifier[1, 0] * pad[1, 0], rel=1e-5)
    assert pad_then_amplifier[1, 0] == pytest.approx(amplifier[1, 0] * pad[1, 0], rel=1e-5)
    assert amplifier_then_pad[0, 0] == pytest.approx(amplifier[0, 0], abs=1e-5)
    assert pad_then_amplifier[0, 0] == pytest.approx(amplifier[0, 0] / LOSS, abs=1e-5)


def test_port_impedances():
    # A series 30 ohm then a shunt 100 ohm
    chain = series(30) @ shunt(1 / 100)
    assert input_impedance(chain, 50) == pytest.approx(30 + 100 * 50 / 150)
    assert output_impedance(chain, 50) == pytest.approx(100 * 80 / 180)
    assert reflection(50) == 0


def test_available_gain_of_pad_and_amplifier():
    assert available_gain(abcd_to_s(PAD), 0) == pytest.approx(1 / LOSS, rel=1e-4)
    assert available_gain(AMPLIFIER_S, 0) == pytest.approx(100)

    # A unilateral stage from a mismatched source: |S21|^2 (1 - |gs|^2) / |1 - S11 gs|^2 / (1 - |S22|^2)
    s = np.array([[0.3 + 0.2j, 0], [4 - 1j, 0.5j]])
    gamma = 0.4 - 0.3j
    expected = abs(s[1, 0]) ** 2 * (1 - abs(gamma) ** 2) / abs(1 - s[0, 0] * gamma) ** 2 / (1 - 0.25)
    assert available_gain(s, gamma) == pytest.approx(expected)


def pad_noise(temperature=T0):
    """Admittance correlation of the passive pad: 4 k T Re(Y)."""
    return 4 * BOLTZMANN * temperature * s_to_y(abcd_to_s(PAD)).real


def amplifier_noise(conductance):
    """The matched amplifier with a noise current of 4 k T0 G at its input, so F = 1 + G Z0."""
    return np.array([[KT4 * conductance, 0], [0, 0]], dtype=complex)


def test_pad_at_290k_reads_its_loss():
    ca = chain_correlation(PAD, pad_noise())
    assert db10(noise_factor(ca)) == pytest.approx(6.0, abs=0.001)

    twice = cascade_correlation([PAD, PAD], [ca, ca])
    assert db10(noise_factor(twice)) == pytest.approx(12.0, abs=0.001)


def test_noise_cascade_against_friis_in_both_orders():
    amplifier = s_to_abcd(AMPLIFIER_S)
    amplifier_ca = chain_correlation(amplifier, amplifier_noise(0.02))
    pad_ca = chain_correlation(PAD, pad_noise())
    f_pad, f_amplifier = LOSS, 2.0
    assert noise_factor(amplifier_ca) == pytest.approx(f_amplifier)

    pad_first = noise_factor(cascade_correlation([PAD, amplifier], [pad_ca, amplifier_ca]))
    amplifier_first = noise_factor(cascade_correlation([amplifier, PAD], [amplifier_ca, pad_ca]))
    assert pad_first == pytest.approx(f_pad + (f_amplifier - 1) * LOSS, rel=1e-4)
    assert amplifier_first == pytest.approx(f_amplifier + (f_pad - 1) / 100, rel=1e-4)


def test_noise_parameters_describe_the_noise_factor():
    # Correlated voltage and current noise, in units of 4 k T0
    ca = KT4 * np.array([[30.0, 0.2 - 0.35j], [0.2 + 0.35j, 0.01]])
    f_min, rn, y_opt = noise_parameters(ca)
    assert rn == pytest.approx(30.0)
    assert noise_factor(ca, 1 / y_opt) == pytest.approx(f_min)

    # F = Fmin + Rn / Gs |Ys - Yopt|^2 for any source
    for z in (50, 20 - 35j, 120 + 80j):
        y = 1 / z
        assert noise_factor(ca, z) == pytest.approx(f_min + rn / y.real * abs(y - y_opt) ** 2)
        assert noise_factor(ca, z) > f_min


def test_cascade_intercept():
    iip3, shares = cascade_intercept([0.0, 0.0], [10.0])
    assert iip3 == pytest.approx(-10 * math.log10(11))
    assert shares == pytest.approx([1 / 11, 10 / 11])

    # Unequal stages in both orders: 1/IIP3 = 1/IIP3_1 + G1/IIP3_2 + G1 G2/IIP3_3, in mW
    forward, _ = cascade_intercept([10.0, -5.0, 5.0], [6.0, 15.0])
    expected = 1 / 10 + 10 ** 0.6 / 10 ** -0.5 + 10 ** 2.1 / 10 ** 0.5
    assert forward == pytest.approx(-10 * math.log10(expected))
    backward, _ = cascade_intercept([5.0, -5.0, 10.0], [15.0, 6.0])
    assert abs(forward - backward) > 1

    alone, share = cascade_intercept([3.0], [])
    assert alone == pytest.approx(3.0)
    assert share == pytest.approx([1.0])

    with pytest.raises(ValueError):
        cascade_intercept([0.0, 0.0], [10.0, 5.0])


def cubic_two_tones(amplitude, linear=4.0, cubic=-0.8, stop=26e-9, points=42000, seed=3, tones=TONES):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    time = np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()
    x = amplitude * (np.cos(2 * np.pi * tones[0] * time) + np.cos(2 * np.pi * tones[1] * time + 0.4))
    return time, linear * x + cubic * x ** 3


def test_tone_amplitudes_and_intercept_of_a_cubic():
    linear, cubic, amplitude = 4.0, -0.8, 0.01
    time, value = cubic_two_tones(amplitude, linear, cubic)
    found = tone_amplitudes(time, value, TONES + PRODUCTS, 5e-9, 25e-9)
    assert found[2] == pytest.approx(0.75 * abs(cubic) * amplitude ** 3, rel=1e-2)
    assert found[3] == pytest.approx(0.75 * abs(cubic) * amplitude ** 3, rel=1e-2)

    # The intercept amplitude is sqrt(4/3 |a1/a3|), so with the tone read as 0 dBm it sits
    # 10 log10(A_ip3^2 / A^2) dB higher.
    expected = 10 * math.log10(4 / 3 * linear / abs(cubic) / amplitude ** 2)
    assert intercept_dbm(0.0, found[:2], found[2:]) == pytest.approx(expected, abs=0.02)


def test_tone_amplitudes_fail_on_a_bad_window_or_trace():
    time, value = cubic_two_tones(0.01)
    with pytest.raises(DataError, match="whole number of periods"):
        tone_amplitudes(time, value, TONES, 5e-9, 24.99e-9)
    with pytest.raises(DataError, match="outside the trace"):
        tone_amplitudes(time, value, TONES, 10e-9, 30e-9)
    coarse = np.linspace(0, 25e-9, 2000)
    with pytest.raises(DataError, match="time step"):
        tone_amplitudes(coarse, np.interp(coarse, time, value), TONES, 5e-9, 25e-9)


def write_trace(path, time, value, node="out"):
    lines = [f" time v({node})"] + [f" {t:.12e} {v:.12e}" for t, v in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")


def test_read_tones_guards_the_third_order_range(tmp_path):
    # The model's tone window runs from 20 to 40 ns.
    time, value = cubic_two_tones(0.01, stop=42e-9, points=70000)
    write_trace(tmp_path / "good.data", time, value)
    tones = read_tones(tmp_path / "good.data", "out", -30.0)
    assert tones.product_dbc == pytest.approx(db20(0.75 * 0.8 * 0.01 ** 2 / 4), abs=0.05)

    # Near compression
    time, value = cubic_two_tones(1.0, stop=42e-9, points=70000)
    write_trace(tmp_path / "loud.data", time, value)
    with pytest.raises(DataError, match="near compression"):
        read_tones(tmp_path / "loud.data", "out", -10.0)

    # Products lost in a floor, here a tone at the empty bin of 4 GHz
    time, value = cubic_two_tones(0.001, stop=42e-9, points=70000)
    value = value + 1e-5 * np.cos(2 * np.pi * 4e9 * time)
    write_trace(tmp_path / "floor.data", time, value)
    with pytest.raises(DataError, match="above the floor"):
        read_tones(tmp_path / "floor.data", "out", -50.0)

    # or, as the model takes a block too linear to read, a bound at the floor plus 15 dB
    bounded = read_tones(tmp_path / "floor.data", "out", -50.0, bound=True)
    assert bounded.bounded
    assert bounded.floor == pytest.approx(1e-5, rel=1e-2)
    assert bounded.products == pytest.approx([1e-5 * 10 ** 0.75] * 2, rel=1e-2)
    assert not tones.bounded
    assert not read_tones(tmp_path / "floor.data", "out", -50.0, floor_margin_db=-100.0).bounded

    with pytest.raises(DataError, match="file not found"):
        read_tones(tmp_path / "missing.data", "out", -30.0)


def test_terminations_present_the_asked_impedance():
    omega = 2 * math.pi * 4e9
    for admittance in (0.002 + 0.003j, 0.004 - 0.01j, -2.5e-5 + 0.0028j):
        e = shunt_elements(admittance, 4e9)
        found = 1 / e["r_load"] + 1j * omega * e["c_load"] + 1 / (1j * omega * e["l_load"])
        assert found == pytest.approx(admittance, rel=1e-9)
    for impedance in (78 + 39j, 71 - 120j):
        e = series_elements(impedance, 4e9)
        found = e["r_source"] + 1j * omega * e["l_source"] + 1 / (1j * omega * e["c_source"])
        assert found == pytest.approx(impedance, rel=1e-9)
    with pytest.raises(DataError):
        shunt_elements(0.002j, 4e9)
    with pytest.raises(DataError):
        series_elements(-5 + 10j, 4e9)


def test_ngspice_correlation_matches_its_own_noise_figure(run_deck):
    # A non-reciprocal stage with complex correlation, at 290 K, so that ngspice's NF is the 290 K one.
    # A conjugate or a transposed Cy would miss it by decibels.
    folder = run_deck("noisy_amp_spnoise.cir")
    network = read_two_port(folder / "amp.data")
    nf = np.loadtxt(folder / "amp_nf.data", skiprows=1)[:, 1]
    assert np.all(np.abs(network.cy[:, 0, 1].imag) > 0.1 * np.abs(network.cy[:, 0, 1]))
    assert db10(noise_factor(network.ca)) == pytest.approx(nf, abs=0.005)


def test_ngspice_pads_cascade_to_twice_the_loss(run_deck):
    folder = run_deck("pad6db_spnoise.cir")
    pad = read_two_port(folder / "pad.data")
    chains = [pad.abcd, pad.abcd]
    assert db20(abcd_to_s(cascade(*chains))[:, 1, 0]) == pytest.approx(-12.0, abs=0.01)
    assert db10(noise_factor(cascade_correlation(chains, [pad.ca, pad.ca]))) == pytest.approx(12.0, abs=0.01)


def test_two_port_reader_failures(tmp_path):
    with pytest.raises(DataError, match="file not found"):
        read_two_port(tmp_path / "missing.data")

    names = ["frequency"] + [name for name in ("S_1_1", "S_2_1", "S_1_2", "S_2_2", "Cy_1_1", "Cy_1_2", "Cy_2_1") for _ in range(2)]
    short = tmp_path / "short.data"
    short.write_text(" " + " ".join(names) + "\n 4e9" + " 0.1" * 14 + "\n")
    with pytest.raises(DataError, match="columns are"):
        read_two_port(short)

    names += ["Cy_2_2", "Cy_2_2"]
    silent = tmp_path / "silent.data"
    silent.write_text(" " + " ".join(names) + "\n 4e9" + " 0.1" * 8 + " 0" * 8 + "\n")
    with pytest.raises(DataError, match="zero or negative"):
        read_two_port(silent)


def test_whole_circuit_intercept_from_two_levels(tmp_path):
    from sielo.report import iip3_figures

    # The same cubic at two tone levels 5 dB apart, read as -45 and -40 dBm
    low = 0.02
    high = low * 10 ** 0.25
    for name, amplitude in (("iip3_low.data", low), ("iip3_high.data", high)):
        time, value = cubic_two_tones(amplitude, stop=42e-9, points=70000)
        write_trace(tmp_path / name, time, value)
    figures = dict(iip3_figures(tmp_path, (-45.0, -40.0)))

    expected = -45 + 10 * math.log10(4 / 3 * 4.0 / 0.8 / low ** 2)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.05)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.02)
    assert figures["tone_slope"] == pytest.approx(1.0, abs=0.01)

    with pytest.raises(DataError, match="must be the higher"):
        iip3_figures(tmp_path, (-40.0, -45.0))
    (tmp_path / "iip3_high.data").unlink()
    with pytest.raises(DataError, match="file not found"):
        iip3_figures(tmp_path, (-45.0, -40.0))


def test_tone_bins():
    assert tone_bins(100e6) == (TONES, PRODUCTS, EMPTY_BINS)
    assert EMPTY_BINS == pytest.approx((3.90e9, 4.00e9, 4.10e9))
    tones, products, empty = tone_bins(10e6)
    assert tones == pytest.approx((3.995e9, 4.005e9))
    assert products == pytest.approx((3.985e9, 4.015e9))
    assert empty == pytest.approx((3.990e9, 4.000e9, 4.010e9))
    with pytest.raises(ValueError):
        tone_bins(0.0)


def test_close_tones_from_a_coarse_trace(tmp_path):
    from sielo.report import iip3_figures

    # The close-tone bench: 10 MHz apart, fitted from 50 to 250 ns from ngspice's steps of 8 ps
    low = 0.02
    high = low * 10 ** 0.25
    tones = tone_bins(10e6)[0]
    time = np.arange(31500) * 8e-12
    for name, amplitude in (("iip3_low.data", low), ("iip3_high.data", high)):
        x = amplitude * (np.cos(2 * np.pi * tones[0] * time) + np.cos(2 * np.pi * tones[1] * time + 0.4))
        write_trace(tmp_path / name, time, 4.0 * x - 0.8 * x ** 3)
    fit = {"spacing": 10e6, "window": (50e-9, 250e-9), "points_per_period": 30}
    figures = dict(iip3_figures(tmp_path, (-45.0, -40.0), **fit))

    expected = -45 + 10 * math.log10(4 / 3 * 4.0 / 0.8 / low ** 2)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.05)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.02)

    # The same traces at the default 50 points a period, over a window of no whole beat period, or at
    # the wrong spacing, where no tone stands in the fitted bins
    with pytest.raises(DataError, match="time step"):
        iip3_figures(tmp_path, (-45.0, -40.0), spacing=10e6, window=(50e-9, 250e-9))
    with pytest.raises(DataError, match="whole number of periods"):
        iip3_figures(tmp_path, (-45.0, -40.0), **(fit | {"window": (50e-9, 240e-9)}))
    with pytest.raises(DataError):
        iip3_figures(tmp_path, (-45.0, -40.0), **(fit | {"spacing": 30e6}))
