import numpy as np
import pytest

from sielo.noise_share import device_name, read_contributions, shares
from sielo.touchstone import DataError


def test_divider_shares(run_deck):
    folder = run_deck("divider_noise.cir")
    frequency, percent = shares(folder / "contributions.data")

    # Each resistor's noise reaches the output through the other's share of the divider, so the
    # powers stand as 150 to 50 and the upper resistor carries three quarters.
    assert np.allclose(frequency, [1e9, 2e9])
    assert list(percent) == ["rtop", "rbottom"]
    assert np.allclose(percent["rtop"], 75.0, atol=0.1)
    assert np.allclose(percent["rbottom"], 25.0, atol=0.1)


def test_device_names_group_repeated_instances():
    assert device_name("onoise.m.xdut.xcore.xcg.xm1a.msky130_fd_pr__nfet_01v8") == "xcg.xm1"
    assert device_name("onoise.m.xdut.xcore.xcg.xm1c.msky130_fd_pr__nfet_01v8") == "xcg.xm1"
    assert device_name("onoise.r.xdut.xcore.xcg.xrd1.rbody") == "xcg.xrd1"
    assert device_name("onoise_r.xdut.rd1") == "Ld1 loss"
    assert device_name("onoise.m.xdut.xcore.xcg.x17.msky130_fd_pr__nfet_01v8_lvt") == "xcg.nfet_01v8_lvt"


def test_contributions_that_do_not_add_up_fail(run_deck):
    folder = run_deck("divider_noise.cir")
    data = folder / "contributions.data"
    lines = data.read_text().splitlines()
    names = lines[0].split()
    column = names.index("onoise_rbottom")
    rows = [line.split() for line in lines[1:] if line.strip()]
    for row in rows:
        row[column] = str(2 * float(row[column]))
    data.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(DataError, match="add up to"):
        read_contributions(data)


def test_missing_or_plain_noise_file_fails(tmp_path):
    with pytest.raises(DataError, match="file not found"):
        read_contributions(tmp_path / "missing.data")

    plain = tmp_path / "plain.data"
    plain.write_text("frequency onoise_spectrum\n1e9 1e-9\n")
    with pytest.raises(DataError, match="no device contributions"):
        read_contributions(plain)
