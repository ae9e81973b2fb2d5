"""Cascaded two-port model of Sielo, fitted from block benches at the corner of the run."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from functools import reduce
from pathlib import Path

import numpy as np

from sielo.figures import print_figures
from sielo.noise import BOLTZMANN, T0
from sielo.rf import check_cover, db10, db20
from sielo.tone import MIN_POINTS_PER_PERIOD, read_transient, tone_amplitudes
from sielo.touchstone import SPARAM_ORDER, DataError, read_complex_table

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "model"
Z0 = 50.0
BAND = (3.2e9, 4.7e9)
CENTER = 4.0e9

# Two tones 100 MHz apart about 4 GHz. Every tone and product sits on a 50 MHz grid, so a 20 ns
# window holds whole periods of all of them, and 3.9, 4.0 and 4.1 GHz are empty bins that show the
# floor. The window starts at 20 ns because the gate bias of M3 behind C1 and Rg3 takes some 10 ns to
# settle after the tones start, and the drift lifts the floor until it has.
TONE_SPACING = 100e6
TONE_WINDOW = (20e-9, 40e-9)
TONE_STEP = 4e-12


def tone_bins(spacing, centre=CENTER):
    """Two tones `spacing` apart about the centre, their third-order products, and the empty bins
    half a spacing outside each tone and between them."""
    if spacing <= 0:
        raise ValueError(f"tone spacing must be positive, not {spacing}")
    tones = (centre - spacing / 2, centre + spacing / 2)
    products = (2 * tones[0] - tones[1], 2 * tones[1] - tones[0])
    empty = (tones[0] - spacing / 2, centre, tones[1] + spacing / 2)
    return tones, products, empty


TONES, PRODUCTS, EMPTY_BINS = tone_bins(TONE_SPACING)

# Third-order figures are only read where the products stand well clear of the floor and well
# below the tones. What is left of the bias drift in the window spreads from each tone into its
# neighbouring bins and falls off with distance, so a product two bins from its tone meets about
# half the floor that the empty bins show. A margin of 15 dB there holds a product within 0.7 dB and
# the intercept within 0.35 dB.
FLOOR_MARGIN_DB = 15.0
MAX_PRODUCT_DBC = -25.0

# Shunt and series elements that stand for an open or a short at 4 GHz in the tone benches
OPEN_INDUCTANCE = 1e-3
OPEN_CAPACITANCE = 1e-18
SHORT_INDUCTANCE = 1e-15
SHORT_CAPACITANCE = 10e-9


# Two-port algebra, on arrays of shape (..., 2, 2)

def s_to_abcd(s, z0=Z0):
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    if np.any(s21 == 0):
        raise DataError("a two-port with S21 = 0 has no chain matrix")
    a = np.empty_like(s)
    a[..., 0, 0] = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    a[..., 0, 1] = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    a[..., 1, 0] = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0)
    a[..., 1, 1] = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return a


def abcd_to_s(abcd, z0=Z0):
    abcd = np.asarray(abcd, dtype=complex)
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    denominator = a + b / z0 + c * z0 + d
    s = np.empty_like(abcd)
    s[..., 0, 0] = (a + b / z0 - c * z0 - d) / denominator
    s[..., 0, 1] = 2 * (a * d - b * c) / denominator
    s[..., 1, 0] = 2 / denominator
    s[..., 1, 1] = (-a + b / z0 - c * z0 + d) / denominator
    return s


def cascade(*chains):
    return reduce(np.matmul, chains)


def input_impedance(abcd, z_load):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return (a * z_load + b) / (c * z_load + d)


def output_impedance(abcd, z_source):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return (d * z_source + b) / (c * z_source + a)


def reflection(z, z0=Z0):
    return (z - z0) / (z + z0)


def available_gain(s, gamma_source):
    """Available power at the output over available power of a source of reflection gamma_source."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    gamma_out = s22 + s12 * s21 * gamma_source / (1 - s11 * gamma_source)
    return (np.abs(s21) ** 2 * (1 - np.abs(gamma_source) ** 2)
            / (np.abs(1 - s11 * gamma_source) ** 2 * (1 - np.abs(gamma_out) ** 2)))


# Noise as correlation matrices, one-sided in A^2/Hz and V^2/Hz: admittance form Cy from ngspice,
# chain form CA = [[<v v*>, <v i*>], [<i v*>, <i i*>]] of a voltage and a current source at the input.

def chain_correlation(abcd, cy):
    """CA = T CY T^H with T = [[0, B], [1, D]]."""
    t = np.zeros_like(np.asarray(abcd, dtype=complex))
    t[..., 0, 1] = abcd[..., 0, 1]
    t[..., 1, 0] = 1
    t[..., 1, 1] = abcd[..., 1, 1]
    return t @ cy @ np.conj(np.swapaxes(t, -1, -2))


def cascade_correlation(chains, correlations):
    """CA of a cascade: each block's CA is moved to the input through the chain matrices before it."""
    total = correlations[0]
    ahead = chains[0]
    for chain, correlation in zip(chains[1:], correlations[1:]):
        total = total + ahead @ correlation @ np.conj(np.swapaxes(ahead, -1, -2))
        ahead = ahead @ chain
    return total


def noise_factor(ca, z_source=Z0):
    """F = 1 + <|v + i Zs|^2> / (4 k T0 Re Zs), the source counted at 290 K."""
    z_source = np.asarray(z_source, dtype=complex)
    added = (ca[..., 0, 0].real + 2 * (ca[..., 0, 1] * np.conj(z_source)).real
             + ca[..., 1, 1].real * np.abs(z_source) ** 2)
    return 1 + added / (4 * BOLTZMANN * T0 * z_source.real)


def noise_parameters(ca):
    """Fmin, Rn and the optimum source admittance of a chain correlation matrix."""
    c11 = ca[..., 0, 0].real
    c22 = ca[..., 1, 1].real
    c12 = ca[..., 0, 1]
    g_opt = np.sqrt(c22 / c11 - (c12.imag / c11) ** 2)
    y_opt = g_opt + 1j * c12.imag / c11
    f_min = 1 + (c12.real + np.sqrt(c11 * c22 - c12.imag ** 2)) / (2 * BOLTZMANN * T0)
    return f_min, c11 / (4 * BOLTZMANN * T0), y_opt


# Third-order intercepts

def intercept_dbm(tone_dbm, fundamentals, products):
    """Input intercept of a two-tone run: each product is 2 dB per dB below its tone."""
    ratios = [db20(fundamental / product) for fundamental, product in zip(fundamentals, products)]
    return tone_dbm + float(np.mean(ratios)) / 2


def cascade_intercept(intercepts_dbm, gains_db):
    """1/IIP3 = 1/IIP3_1 + G1/IIP3_2 + G1 G2/IIP3_3 + ..., with available gains G.

    Returns the intercept in dBm and each block's share of 1/IIP3.
    """
    if len(gains_db) != len(intercepts_dbm) - 1:
        raise ValueError(f"{len(intercepts_dbm)} intercepts need {len(intercepts_dbm) - 1} gains, not {len(gains_db)}")
    ahead = np.cumprod([1.0] + [10 ** (gain / 10) for gain in gains_db])
    terms = ahead / np.array([10 ** (intercept / 10) for intercept in intercepts_dbm])
    return float(db10(1 / terms.sum())), terms / terms.sum()


# Terminations of the tone benches

def shunt_elements(admittance, frequency):
    """A parallel R, C and L with this admittance at the frequency.

    The follower's input conductance turns slightly negative at ff_hot, as a source follower's does
    with a capacitive load, so the resistor may be negative. It stays far above the node's own
    resistance, and the node stays stable.
    """
    omega = 2 * math.pi * frequency
    if admittance.real == 0:
        raise DataError(f"load admittance {admittance:.4g} S has no conductance")
    if admittance.imag >= 0:
        inductance = OPEN_INDUCTANCE
        capacitance = (admittance.imag + 1 / (omega * inductance)) / omega
    else:
        capacitance = OPEN_CAPACITANCE
        inductance = 1 / (omega * (omega * capacitance - admittance.imag))
    return {"r_load": 1 / admittance.real, "c_load": capacitance, "l_load": inductance}


def series_elements(impedance, frequency):
    """A series R, L and C with this impedance at the frequency."""
    omega = 2 * math.pi * frequency
    if impedance.real <= 0:
        raise DataError(f"source impedance {impedance:.4g} ohm has no positive resistance")
    if impedance.imag >= 0:
        capacitance = SHORT_CAPACITANCE
        inductance = (impedance.imag + 1 / (omega * capacitance)) / omega
    else:
        inductance = SHORT_INDUCTANCE
        capacitance = 1 / (omega * (omega * inductance - impedance.imag))
    return {"r_source": impedance.real, "l_source": inductance, "c_source": capacitance}


# Bench runs

@dataclass
class Corner:
    folder: Path
    header: str
    netlist: str


def inline_includes(path, seen=()):
    """The deck's lines with each .include of a project file replaced by that file's lines."""
    path = ROOT / path
    if path in seen:
        raise DataError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if match:
            lines += inline_includes(match[1].strip("\"'"), seen + (path,))
        else:
            lines.append(line)
    return lines


def run_deck(corner, deck, parameters=None, name=None):
    """Run one deck in the corner's folder, as name.sp with its log in name.log, and return the log."""
    name = name or Path(deck).stem
    lines = inline_includes(Path(deck))
    parameter_lines = [f".param {key}={value:.9g}" for key, value in (parameters or {}).items()]
    text = "\n".join([lines[0], corner.header, corner.netlist, *parameter_lines, *lines[1:]]) + "\n"
    # The d_cosim model names its Icarus image from the project root, which signoff fills in for
    # plain decks only.
    text = text.replace("$ROOT", str(ROOT))
    (corner.folder / f"{name}.sp").write_text(text)

    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=corner.folder,
                                capture_output=True, text=True, timeout=900)
    except FileNotFoundError:
        raise DataError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DataError(f"{name}: ngspice ran past 900 s") from None
    log = result.stdout + result.stderr
    (corner.folder / f"{name}.log").write_text(log)

    # ngspice -b returns 0 after most control-section errors, so the log is searched as well.
    trouble = [line for line in log.splitlines()
               if re.search(r"(?i)\berror\b|aborted|timestep too small|singular matrix|no convergence", line)]
    if result.returncode != 0 or trouble:
        raise DataError(f"{name}: ngspice returned {result.returncode}: " + "; ".join(trouble[:3] or log.splitlines()[-3:]))
    return log


def printed_value(log, name, deck):
    """A value that the deck printed as `name = number`."""
    found = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise DataError(f"{deck}: expected one line '{name} = number', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise DataError(f"{deck}: {name} is '{found[0]}', not a number") from None
    if not math.isfinite(value):
        raise DataError(f"{deck}: {name} is {value}")
    return value


NOISY_ORDER = SPARAM_ORDER + ("Cy_1_1", "Cy_1_2", "Cy_2_1", "Cy_2_2")


@dataclass
class TwoPort:
    frequency: np.ndarray
    s: np.ndarray
    cy: np.ndarray

    @property
    def abcd(self):
        return s_to_abcd(self.s)

    @property
    def ca(self):
        return chain_correlation(self.abcd, self.cy)

    def at(self, frequency):
        index = np.nonzero(np.isclose(self.frequency, frequency, rtol=1e-9, atol=0))[0]
        if index.size != 1:
            raise DataError(f"the sweep has no point at {frequency:.6g} Hz")
        return index[0]


def read_two_port(path):
    """S-parameters and the noise correlation of `wrdata` S_1_1 ... Cy_2_2 from an sp noise run."""
    frequency, pairs = read_complex_table(path, NOISY_ORDER)
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    cy = np.empty_like(s)
    for index, (row, column) in enumerate(((0, 0), (1, 0), (0, 1), (1, 1))):
        s[:, row, column] = pairs[:, index]
    for index, (row, column) in enumerate(((0, 0), (0, 1), (1, 0), (1, 1))):
        cy[:, row, column] = pairs[:, 4 + index]
    if np.any(cy[:, 0, 0].real <= 0) or np.any(cy[:, 1, 1].real <= 0):
        raise DataError(f"{path}: a noise correlation has a diagonal term that is zero or negative")
    return TwoPort(frequency, s, cy)


def two_port_of(corner, deck, parameters=None, hold=None):
    """Run a block's S-parameter and noise deck and return its two-port and, if asked, a DC level."""
    name = Path(deck).stem
    log = run_deck(corner, deck, parameters)
    network = read_two_port(corner.folder / f"{name}.data")
    check_cover(network.frequency, *BAND, what=f"{name} sweep")
    network.at(CENTER)
    return network, (printed_value(log, f"v({hold})", name) if hold else None)


@dataclass
class Tones:
    tone_dbm: float
    fundamentals: np.ndarray
    products: np.ndarray
    floor: float
    bounded: bool = False

    @property
    def product_dbc(self):
        return float(np.max(db20(self.products / self.fundamentals)))

    @property
    def intercept_dbm(self):
        return intercept_dbm(self.tone_dbm, self.fundamentals, self.products)


def read_tones(path, node, tone_dbm, bound=False, spacing=TONE_SPACING, window=TONE_WINDOW,
               points_per_period=MIN_POINTS_PER_PERIOD, floor_margin_db=FLOOR_MARGIN_DB):
    """Tones and products of a two-tone run, with the products checked against the floor.

    A product that the floor hides fails, unless bound is set. Then it is taken at the floor plus the
    margin, which can only understate the intercept, and the result says that it is a bound.
    """
    time, value = read_transient(path, f"v({node})")
    tones, products, empty = tone_bins(spacing)
    amplitudes = tone_amplitudes(time, value, tones + products + empty, *window, points_per_period=points_per_period)
    tones = Tones(tone_dbm, amplitudes[:2], amplitudes[2:4], float(np.max(amplitudes[4:])))
    lowest = tones.floor * 10 ** (floor_margin_db / 20)
    if np.min(tones.products) < lowest:
        if not bound:
            raise DataError(f"{path}: the products stand less than {floor_margin_db:g} dB above the floor; raise the tones")
        tones.products = np.maximum(tones.products, lowest)
        tones.bounded = True
    if tones.product_dbc > MAX_PRODUCT_DBC:
        raise DataError(f"{path}: the products are at {tones.product_dbc:.1f} dBc, too near compression; lower the tones")
    return tones


def tone_emf(tone_dbm, source_resistance=Z0):
    """Peak open-circuit voltage of a tone of tone_dbm available from this source resistance."""
    return math.sqrt(8 * source_resistance * 1e-3 * 10 ** (tone_dbm / 10))


def tones_of(corner, deck, node, tone_dbm, source_resistance, parameters):
    """Run a block's two-tone deck with tones of tone_dbm available each from a source of this resistance."""
    name = Path(deck).stem
    run_deck(corner, deck, {"emf_tone": tone_emf(tone_dbm, source_resistance), "f_low": TONES[0], "f_high": TONES[1],
                            "t_step": TONE_STEP, "t_stop": TONE_WINDOW[1], **parameters})
    return read_tones(corner.folder / f"{name}.data", node, tone_dbm, bound=True)


# The model

BLOCKS = ("input_stage", "gain_stage", "follower")

# Available power of each tone at each block's input, chosen so that the products stand 40 to 60 dB
# below the tones: well below compression and well above the transient's floor.
TONE_DBM = {"input_stage": -25.0, "gain_stage": -35.0, "follower": -20.0}


def fit_blocks(corner):
    input_stage, dc_xd1 = two_port_of(corner, BENCHES / "input_stage.sp", hold="xd1")
    gain_stage, dc_xd2 = two_port_of(corner, BENCHES / "gain_stage.sp", {"dc_xd1": dc_xd1}, hold="xd2")
    follower, _ = two_port_of(corner, BENCHES / "follower.sp", {"dc_xd2": dc_xd2})
    networks = {"input_stage": input_stage, "gain_stage": gain_stage, "follower": follower}
    for name, network in networks.items():
        if not np.array_equal(network.frequency, input_stage.frequency):
            raise DataError(f"{name} was swept on other frequencies than input_stage")
    return networks, {"dc_xd1": dc_xd1, "dc_xd2": dc_xd2}


def third_order(corner, networks, holds):
    """Each block's intercept and available gain at 4 GHz in the source and load of the cascade."""
    index = networks["input_stage"].at(CENTER)
    a1, a2, a3 = (networks[name].abcd[index] for name in BLOCKS)
    z_out1 = output_impedance(a1, Z0)
    z_out12 = output_impedance(a1 @ a2, Z0)
    y_in23 = 1 / input_impedance(a2 @ a3, Z0)
    y_in3 = 1 / input_impedance(a3, Z0)

    runs = {
        "input_stage": tones_of(corner, BENCHES / "input_stage_tones.sp", "xd1", TONE_DBM["input_stage"], Z0,
                                shunt_elements(y_in23, CENTER)),
        "gain_stage": tones_of(corner, BENCHES / "gain_stage_tones.sp", "xd2", TONE_DBM["gain_stage"], z_out1.real,
                               {**series_elements(z_out1, CENTER), **shunt_elements(y_in3, CENTER),
                                "dc_xd1": holds["dc_xd1"]}),
        "follower": tones_of(corner, BENCHES / "follower_tones.sp", "out", TONE_DBM["follower"], z_out12.real,
                             {**series_elements(z_out12, CENTER), "dc_xd2": holds["dc_xd2"]}),
    }
    sources = {"input_stage": Z0, "gain_stage": z_out1, "follower": z_out12}
    gains = {name: float(db10(available_gain(networks[name].s[index], reflection(sources[name]))))
             for name in BLOCKS}
    return runs, gains


def model_figures(corner):
    networks, holds = fit_blocks(corner)
    whole, _ = two_port_of(corner, BENCHES / "whole.sp")
    if not np.array_equal(whole.frequency, networks["input_stage"].frequency):
        raise DataError("the whole circuit was swept on other frequencies than the blocks")

    chains = [networks[name].abcd for name in BLOCKS]
    model_s = abcd_to_s(cascade(*chains))
    model_ca = cascade_correlation(chains, [networks[name].ca for name in BLOCKS])
    model_nf = db10(noise_factor(model_ca))
    whole_nf = db10(noise_factor(whole.ca))
    model_s21 = db20(model_s[:, 1, 0])
    whole_s21 = db20(whole.s[:, 1, 0])

    runs, gains = third_order(corner, networks, holds)
    iip3, shares = cascade_intercept([runs[name].intercept_dbm for name in BLOCKS],
                                     [gains[name] for name in BLOCKS[:-1]])

    write_csv(corner.folder / "model.csv", whole.frequency, model_s21, whole_s21, model_nf, whole_nf)
    index = whole.at(CENTER)
    figures = [
        ("s21_4g_db", model_s21[index]),
        ("s21_4g_transistor_db", whole_s21[index]),
        ("s21_err_db", abs(model_s21[index] - whole_s21[index])),
        ("s21_band_err_db", float(np.max(np.abs(model_s21 - whole_s21)))),
        ("nf_4g_db", model_nf[index]),
        ("nf_4g_transistor_db", whole_nf[index]),
        ("iip3_dbm", iip3),
    ]
    for name, share in zip(BLOCKS, shares):
        f_min, rn, y_opt = noise_parameters(networks[name].ca[index])
        figures += [
            (f"{name}_nfmin_db", db10(f_min)),
            (f"{name}_rn_ohm", rn),
            (f"{name}_gain_db", gains[name]),
            (f"{name}_iip3_dbm", runs[name].intercept_dbm),
            (f"{name}_im3_dbc", runs[name].product_dbc),
            (f"{name}_iip3_share", float(share)),
            (f"{name}_iip3_bound", int(runs[name].bounded)),
        ]
    return [(name, value if isinstance(value, int) else float(value)) for name, value in figures]


def write_csv(path, frequency, model_s21, whole_s21, model_nf, whole_nf):
    lines = ["frequency_hz,model_s21_db,transistor_s21_db,model_nf_db,transistor_nf_db"]
    for row in zip(frequency, model_s21, whole_s21, model_nf, whole_nf):
        lines.append(",".join(f"{value:.6g}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def corner_from_environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise DataError(f"{', '.join(missing)} not set; run the model through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return Corner(folder, header, netlist)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sielo.model", description=__doc__)
    parser.parse_args(argv)
    try:
        figures = model_figures(corner_from_environment())
    except (DataError, OSError) as error:
        print(f"sielo.model: error: {error}", file=sys.stderr)
        return 1
    return print_figures("sielo.model", figures)


if __name__ == "__main__":
    sys.exit(main())
