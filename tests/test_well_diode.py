import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def printed(path):
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)", line)
        if not match:
            raise AssertionError(f"{path.name}: unparsed line '{line}'")
        values[match.group(1)] = float(match.group(2))
    return values


def stand_in(name):
    """Capacitance in farads of a Cwell_ line in the top netlist."""
    source = (ROOT / "spice" / "sielo_top.spice").read_text()
    match = re.search(rf"^{name} \S+ \S+ (\d+(?:\.\d+)?)f$", source, re.MULTILINE)
    assert match, f"{name} is missing from sielo_top"
    return float(match.group(1)) * 1e-15


# The benches run the combined models, in which these diodes give a singular matrix, so the
# schematic leaves them out of simulation. With the kit's sky130.lib.spice they work, and here
# they must leave the body where the divider puts it and match their Cwell_ stand-ins.
def test_well_diodes_against_their_stand_ins(run_deck):
    folder = run_deck("well_diode.cir")
    operating = printed(folder / "well_diode_op.txt")
    capacitance = printed(folder / "well_diode_ac.txt")

    assert operating["v(vb)"] == pytest.approx(0.08 + 0.23 * (1.12 - 0.08), abs=0.01)
    assert abs(operating["@d1[id]"]) < 1e-9
    assert capacitance["c_pw"] == pytest.approx(stand_in("Cwell_pw"), rel=0.3)
    assert capacitance["c_dnw"] == pytest.approx(stand_in("Cwell_dnw"), rel=0.3)
