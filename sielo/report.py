"""Figures of the S-parameter, noise and Monte Carlo benches, printed as `name = number`."""

import argparse
import sys
from pathlib import Path

import numpy as np

from sielo.figures import print_figures
from sielo.model import FLOOR_MARGIN_DB, TONE_SPACING, TONE_WINDOW, read_tones, tone_emf
from sielo.noise import read_noise_figure
from sielo.rf import band_worst, check_cover, db20, delta_magnitude, rollett_k, value_at
from sielo.tone import MIN_POINTS_PER_PERIOD, read_transient
from sielo.touchstone import DataError, read_s2p, write_s2p
from sielo.wake import powerup_figures

BAND = (3.2e9, 4.7e9)
STABILITY_BAND = (0.1e9, 20e9)
CENTER = 4.0e9


def sparam_figures(folder):
    s_db = _sparam_db(folder)
    frequency, network = s_db["frequency"], s_db["network"]

    check_cover(frequency, *BAND, what="S-parameter sweep")
    check_cover(frequency, *STABILITY_BAND, what="S-parameter sweep")
    k = rollett_k(network.s)
    delta = delta_magnitude(network.s)
    return [
        ("s21_min_db", band_worst(frequency, s_db["s21"], *BAND, worst="min")[0]),
        ("s11_max_db", band_worst(frequency, s_db["s11"], *BAND, worst="max")[0]),
        ("k_min", band_worst(frequency, k, *STABILITY_BAND, worst="min")[0]),
        ("delta_max", band_worst(frequency, delta, *STABILITY_BAND, worst="max")[0]),
        ("s21_4g_db", value_at(frequency, s_db["s21"], CENTER)),
        ("s11_4g_db", value_at(frequency, s_db["s11"], CENTER)),
    ]


def noise_figures(folder, noiseless_source=False):
    frequency, nf = read_noise_figure(Path(folder) / "noise.data", noiseless_source=noiseless_source)
    check_cover(frequency, *BAND, what="noise sweep")
    return [
        ("nf_max_db", band_worst(frequency, nf, *BAND, worst="max")[0]),
        ("nf_4g_db", value_at(frequency, nf, CENTER)),
    ]


def mc_figures(folder, s21_min, s11_max):
    s_db = _sparam_db(folder)
    s21 = value_at(s_db["frequency"], s_db["s21"], CENTER)
    s11 = value_at(s_db["frequency"], s_db["s11"], CENTER)
    passed = 1 if s21 >= s21_min and s11 <= s11_max else 0
    return [("s21_4g_db", s21), ("s11_4g_db", s11), ("pass_4g", passed)]




def iip3_figures(folder, tone_dbm, spacing=TONE_SPACING, window=TONE_WINDOW, points_per_period=MIN_POINTS_PER_PERIOD,
                 floor_margin_db=FLOOR_MARGIN_DB):
    # The deck runs the lower level into iip3_low.data and the higher into iip3_high.data.
    low_dbm, high_dbm = tone_dbm
    if high_dbm <= low_dbm:
        raise DataError(f"--tone-dbm {low_dbm:g} {high_dbm:g}: the second level must be the higher")
    fit = {"spacing": spacing, "window": window, "points_per_period": points_per_period, "floor_margin_db": floor_margin_db}
    low = read_tones(Path(folder) / "iip3_low.data", "out", low_dbm, **fit)
    high = read_tones(Path(folder) / "iip3_high.data", "out", high_dbm, **fit)
    step = high_dbm - low_dbm
    return [
        ("iip3_dbm", low.intercept_dbm),
        ("iip3_high_dbm", high.intercept_dbm),
        ("tone_gain_db", float(np.mean(db20(2 * low.fundamentals / tone_emf(low_dbm))))),
        ("im3_dbc", low.product_dbc),
        ("im3_slope", float(np.mean(db20(high.products / low.products))) / step),
        ("tone_slope", float(np.mean(db20(high.fundamentals / low.fundamentals))) / step),
    ]


def powerup_figures_of(folder):
    traces = read_transient(Path(folder) / "powerup.data", "v(vdd)", "v(pd)", "v(fc)", "v(pds)", "v(ready)",
                            "i(vdd)", "i(vref_supply)")
    return powerup_figures(*traces)


def _sparam_db(folder):
    # Read back through the written Touchstone file, so the figures come from what is delivered.
    folder = Path(folder)
    s2p = folder / "sielo.s2p"
    write_s2p(folder / "sparam.data", s2p)
    network = read_s2p(s2p)
    return {
        "frequency": network.f,
        "network": network,
        "s11": db20(network.s[:, 0, 0]),
        "s21": db20(network.s[:, 1, 0]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sielo.report", description=__doc__)
    parser.add_argument("bench", choices=("sparam", "noise", "mc", "iip3", "powerup"))
    parser.add_argument("folder", type=Path)
    parser.add_argument("--s21-min", type=float, help="mc: lowest passing S21 at 4 GHz in dB")
    parser.add_argument("--s11-max", type=float, help="mc: highest passing S11 at 4 GHz in dB")
    parser.add_argument("--noiseless-source", action="store_true",
                        help="noise: the source resistor was noiseless, add its 4kT0R here")
    parser.add_argument("--tone-dbm", type=float, nargs=2, metavar=("LOW", "HIGH"),
                        help="iip3: available power of each tone in the deck's two runs, in dBm")
    parser.add_argument("--spacing", type=float, default=TONE_SPACING,
                        help=f"iip3: tone spacing about 4 GHz in Hz (default {TONE_SPACING:g})")
    parser.add_argument("--window", type=float, nargs=2, metavar=("START", "STOP"), default=TONE_WINDOW,
                        help="iip3: the fit window in seconds (default %(default)s)")
    parser.add_argument("--points-per-period", type=float, default=MIN_POINTS_PER_PERIOD,
                        help="iip3: fewest trace points per period of the highest tone (default %(default)s)")
    parser.add_argument("--floor-margin", type=float, default=FLOOR_MARGIN_DB,
                        help="iip3: how far the products must stand above the empty bins, in dB (default %(default)s)")
    arguments = parser.parse_args(argv)

    if arguments.bench == "mc" and (arguments.s21_min is None or arguments.s11_max is None):
        parser.error("mc needs --s21-min and --s11-max")
    if arguments.bench == "iip3" and arguments.tone_dbm is None:
        parser.error("iip3 needs --tone-dbm")
    if not arguments.folder.is_dir():
        print(f"sielo.report: error: {arguments.folder} is not a folder", file=sys.stderr)
        return 1

    try:
        if arguments.bench == "sparam":
            figures = sparam_figures(arguments.folder)
        elif arguments.bench == "noise":
            figures = noise_figures(arguments.folder, arguments.noiseless_source)
        elif arguments.bench == "mc":
            figures = mc_figures(arguments.folder, arguments.s21_min, arguments.s11_max)
        elif arguments.bench == "iip3":
            figures = iip3_figures(arguments.folder, arguments.tone_dbm, arguments.spacing, tuple(arguments.window),
                                   arguments.points_per_period, arguments.floor_margin)
        else:
            figures = powerup_figures_of(arguments.folder)
    except Exception as error:
        print(f"sielo.report: error: {error}", file=sys.stderr)
        return 1

    return print_figures("sielo.report", figures)


if __name__ == "__main__":
    sys.exit(main())
