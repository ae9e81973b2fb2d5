import numpy as np
import pytest

from sielo.rf import db20
from conftest import CASES
from sielo.touchstone import DataError, check_s2p, read_s2p, read_wrdata, write_s2p


def two_port_s(a, b, c, d, z0=50.0):
    """S from an ABCD matrix for equal real reference impedances."""
    denominator = a + b / z0 + c * z0 + d
    return np.array([
        [(a + b / z0 - c * z0 - d) / denominator, 2 * (a * d - b * c) / denominator],
        [2 / denominator, (-a + b / z0 - c * z0 + d) / denominator],
    ])


def test_pad_s21_reads_minus_6db(run_deck):
    folder = run_deck("pad6db_sp.cir")
    write_s2p(folder / "sparam.data", folder / "pad.s2p")
    network = read_s2p(folder / "pad.s2p")

    assert len(network.f) == 47
    assert np.allclose(db20(network.s[:, 1, 0]), -6.0, atol=0.1)
    assert np.allclose(db20(network.s[:, 0, 1]), -6.0, atol=0.1)
    assert np.all(db20(network.s[:, 0, 0]) < -60)


def test_asymmetric_network_keeps_its_ports(run_deck):
    folder = run_deck("lpad_sp.cir")
    write_s2p(folder / "sparam.data", folder / "lpad.s2p")
    network = read_s2p(folder / "lpad.s2p")

    # Series 30 ohm then shunt 100 ohm: S11 = +0.118 and S22 = -0.059, so a port swap shows.
    expected = two_port_s(1 + 30 / 100, 30.0, 1 / 100, 1.0)
    assert expected[0, 0] == pytest.approx(0.11765, abs=1e-4)
    assert expected[1, 1] == pytest.approx(-0.05882, abs=1e-4)
    assert np.allclose(network.s, expected, atol=1e-6)


def test_swapped_columns_fail_the_header_check(run_deck):
    folder = run_deck("lpad_sp.cir")
    with pytest.raises(DataError, match="expected 'frequency S_1_1"):
        write_s2p(folder / "swapped.data", folder / "swapped.s2p")
    with pytest.raises(DataError, match="columns are"):
        write_s2p(folder / "short.data", folder / "short.s2p")


def test_non_reciprocal_amplifier_keeps_s21_and_s12_apart(run_deck):
    folder = run_deck("unilateral_sp.cir")
    write_s2p(folder / "sparam.data", folder / "amp.s2p")
    network = read_s2p(folder / "amp.s2p")

    # 60 ohm input, then 40 mS into 100 ohm || 50 ohm: S11 = 1/11 and S21 = -(1 + S11) 4/3.
    assert np.allclose(network.s[:, 0, 0], 1 / 11, atol=1e-6)
    assert np.allclose(network.s[:, 1, 0], -16 / 11, atol=1e-6)
    assert np.allclose(network.s[:, 0, 1], 0, atol=1e-9)
    assert np.allclose(network.s[:, 1, 1], 1 / 3, atol=1e-6)


@pytest.fixture
def good_s2p(tmp_path):
    data = tmp_path / "sparam.data"
    header = "frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2"
    rows = [f"{f:.6e} 0.1 0 0.5 0 0.5 0 0.2 0" for f in (1e9, 2e9, 3e9, 4e9)]
    data.write_text("\n".join([header, *rows]) + "\n")
    s2p = tmp_path / "good.s2p"
    write_s2p(data, s2p)
    return s2p


def test_good_file_reads(good_s2p):
    assert check_s2p(good_s2p) == 4
    assert len(read_s2p(good_s2p).f) == 4


def test_truncated_touchstone_fails(good_s2p, tmp_path):
    lines = good_s2p.read_text().splitlines()

    cut_line = tmp_path / "cut_line.s2p"
    cut_line.write_text("\n".join(lines[:-1] + [" ".join(lines[-1].split()[:5])]) + "\n")
    with pytest.raises(DataError, match="5 values where a two-port line has 9"):
        read_s2p(cut_line)

    lost_lines = tmp_path / "lost_lines.s2p"
    lost_lines.write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(DataError, match="2 points where the header declares 4"):
        read_s2p(lost_lines)


def test_bad_touchstone_contents_fail(good_s2p, tmp_path):
    lines = good_s2p.read_text().splitlines()

    reordered = tmp_path / "reordered.s2p"
    reordered.write_text("\n".join(lines[:3] + [lines[4], lines[3]] + lines[5:]) + "\n")
    with pytest.raises(DataError, match="not increasing"):
        read_s2p(reordered)

    nan = tmp_path / "nan.s2p"
    nan.write_text("\n".join(lines[:-1] + [lines[-1].replace("5.0000000000e-01", "nan", 1)]) + "\n")
    with pytest.raises(DataError, match="NaN"):
        read_s2p(nan)

    garbled = tmp_path / "garbled.s2p"
    garbled.write_text("\n".join(lines[:-1] + [lines[-1].replace("5.0000000000e-01", "5.0e-0x", 1)]) + "\n")
    with pytest.raises(DataError, match="not a number"):
        read_s2p(garbled)

    with pytest.raises(DataError, match="file not found"):
        read_s2p(tmp_path / "missing.s2p")


def test_wrdata_reader_failures(tmp_path):
    with pytest.raises(DataError, match="file not found"):
        write_s2p(tmp_path / "missing.data", tmp_path / "x.s2p")

    garbled = tmp_path / "garbled.data"
    garbled.write_text("frequency S_1_1 S_1_1\n1e9 0.1 0\n2e9 0.1\n")
    with pytest.raises(DataError, match=":3: 2 columns where the header has 3"):
        read_wrdata(garbled)

    no_names = tmp_path / "no_names.data"
    no_names.write_text("1e9 0.1 0\n")
    with pytest.raises(DataError, match="wr_vecnames"):
        read_wrdata(no_names)


# Files of other writers: every unit, format and reference resistance, and a noise block
LPAD_S_50_OHM = two_port_s(1 + 30 / 100, 30.0, 1 / 100, 1.0)
OTHER_WRITERS = ["lpad_ghz_ma.s2p", "lpad_mhz_db_r75.s2p", "lpad_khz_ri_default.s2p", "lpad_hz_ri_noise.s2p"]


@pytest.mark.parametrize("name", OTHER_WRITERS)
def test_other_writers_read(name):
    network = read_s2p(CASES / name)
    network.renormalize(50)

    assert np.allclose(network.f, [1e9, 2e9, 3e9])
    assert np.allclose(network.s, LPAD_S_50_OHM, atol=1e-4)


def test_noise_block_is_kept():
    network = read_s2p(CASES / "lpad_hz_ri_noise.s2p")
    assert network.noisy
    assert np.allclose(network.nfmin_db, 4.6)


@pytest.mark.parametrize("name", OTHER_WRITERS)
def test_other_writers_truncated_fail(name, tmp_path):
    lines = (CASES / name).read_text().splitlines()
    last = len(lines) - 1
    cut = tmp_path / name
    cut.write_text("\n".join(lines[:last] + [" ".join(lines[last].split()[:4])]) + "\n")
    with pytest.raises(DataError, match="4 values where a (two-port|noise) line has"):
        read_s2p(cut)


def test_bad_option_lines_fail(tmp_path):
    body = "1e9 0.1 0 0.5 0 0.5 0 0.2 0\n"
    for option, message in [
        ("# GHz S MA R", "R without a reference resistance"),
        ("# GHz S XY R 50", "unknown option 'xy'"),
        ("# GHz MHz S MA R 50", "gives the unit twice"),
        ("# GHz H MA R 50", "H parameters are not read"),
        ("# GHz S MA R -50", "not positive"),
    ]:
        path = tmp_path / "bad.s2p"
        path.write_text(f"{option}\n{body}")
        with pytest.raises(DataError, match=message):
            read_s2p(path)
