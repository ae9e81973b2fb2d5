"""ngspice wrdata tables and two-port Touchstone files."""

import io
import math
from pathlib import Path

import numpy as np
import skrf


class DataError(ValueError):
    """A result file that is missing, garbled or does not hold what the bench expects."""


SPARAM_ORDER = ("S_1_1", "S_2_1", "S_1_2", "S_2_2")


def read_wrdata(path):
    """Return the header names and the rows of an ngspice wrdata file written with wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DataError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"{path}: cannot read ({error})") from None

    lines = text.splitlines()
    if not lines or not lines[0].split():
        raise DataError(f"{path}: empty file or empty header line")
    names = lines[0].split()
    if _is_number(names[0]):
        raise DataError(f"{path}: no vector names on the first line (set wr_vecnames in the deck)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} columns where the header has {len(names)}")
        rows.append(_numbers(path, number, fields))

    if not rows:
        raise DataError(f"{path}: header but no data rows")
    return names, np.array(rows)


def check_scale(path, scale, name="frequency", strict=True):
    """Fail unless the sweep scale is positive-going, and for frequency strictly increasing."""
    steps = np.diff(scale)
    bad = np.nonzero(steps <= 0 if strict else steps < 0)[0]
    if bad.size:
        index = bad[0]
        raise DataError(
            f"{path}: {name} not increasing at row {index + 2} ({scale[index]:.9g} then {scale[index + 1]:.9g})"
        )


def read_complex_table(data_path, order):
    """Frequency and the complex columns of a `wrdata` table of an sp run, in the given order."""
    names, rows = read_wrdata(data_path)

    # ngspice 45 writes a complex vector as a real and an imaginary column under the same name,
    # and with wr_singlescale the frequency only once in front.
    expected = ["frequency"] + [name for name in order for _ in range(2)]
    if [name.lower() for name in names] != [name.lower() for name in expected]:
        raise DataError(
            f"{data_path}: columns are '{' '.join(names)}', expected '{' '.join(expected)}' "
            f"(wrdata {' '.join(order)} with wr_singlescale and wr_vecnames)"
        )

    frequency = rows[:, 0]
    if frequency[0] <= 0:
        raise DataError(f"{data_path}: first frequency {frequency[0]:.9g} Hz is not positive")
    check_scale(data_path, frequency)
    return frequency, rows[:, 1::2] + 1j * rows[:, 2::2]


def read_sparam_data(data_path):
    """Read the .sp bench table and return frequency and S as an (n, 2, 2) complex array."""
    frequency, pairs = read_complex_table(data_path, SPARAM_ORDER)
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = pairs[:, 0]
    s[:, 1, 0] = pairs[:, 1]
    s[:, 0, 1] = pairs[:, 2]
    s[:, 1, 1] = pairs[:, 3]
    return frequency, s


def write_s2p(data_path, s2p_path, z0=50):
    """Turn the .sp bench table into a Touchstone v1 file and return frequency and S."""
    frequency, s = read_sparam_data(data_path)

    lines = [
        f"! Sielo two-port from ngspice .sp, {Path(data_path).name}",
        f"! points {len(frequency)}",
        f"# Hz S RI R {z0:g}",
    ]
    for index, f in enumerate(frequency):
        values = [s[index, 0, 0], s[index, 1, 0], s[index, 0, 1], s[index, 1, 1]]
        fields = [f"{f:.10e}"] + [f"{part:.10e}" for value in values for part in (value.real, value.imag)]
        lines.append(" ".join(fields))
    Path(s2p_path).write_text("\n".join(lines) + "\n")
    return frequency, s


# Touchstone 1.x option line: unit, parameter and format in any order, then R and its value
FREQUENCY_UNITS = ("hz", "khz", "mhz", "ghz")
PARAMETERS = ("s", "y", "z")
FORMATS = ("ri", "ma", "db")
TWO_PORT_VALUES = 9
NOISE_VALUES = 5


def parse_option_line(path, number, body):
    """Return unit, parameter, format and reference resistance of an option line, with its defaults."""
    option = {"unit": "ghz", "parameter": "s", "format": "ma", "resistance": 50.0}
    seen = set()
    tokens = body[1:].lower().split()
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token in FREQUENCY_UNITS:
            key, value = "unit", token
        elif token in PARAMETERS:
            key, value = "parameter", token
        elif token in ("g", "h"):
            raise DataError(f"{path}:{number}: {token.upper()} parameters are not read, only S, Y and Z")
        elif token in FORMATS:
            key, value = "format", token
        elif token == "r":
            if index + 1 >= len(tokens) or not _is_number(tokens[index + 1]):
                raise DataError(f"{path}:{number}: R without a reference resistance")
            key, value = "resistance", float(tokens[index + 1])
            if not (math.isfinite(value) and value > 0):
                raise DataError(f"{path}:{number}: reference resistance {tokens[index + 1]} is not positive")
            index += 1
        else:
            raise DataError(f"{path}:{number}: unknown option '{token}'")
        if key in seen:
            raise DataError(f"{path}:{number}: option line gives the {key} twice")
        seen.add(key)
        option[key] = value
        index += 1
    return option


def check_s2p(path):
    """Check that a two-port Touchstone 1.x file is whole and return its count of network points."""
    return _scan_s2p(path)[0]


def _scan_s2p(path):
    """Count the network points of a two-port Touchstone 1.x file and return them with its text.

    Network lines hold 9 values. An optional noise block follows, with 5 values a line, and starts
    where the frequency falls back to or below the last network frequency."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DataError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"{path}: cannot read ({error})") from None

    declared = None
    option = None
    network = []
    noise = []
    for number, line in enumerate(lines, start=1):
        body, _, comment = line.partition("!")
        body = body.strip()
        words = comment.split()
        if len(words) == 2 and words[0].lower() == "points" and words[1].isdigit():
            declared = int(words[1])
        if not body:
            continue
        if body.startswith("["):
            raise DataError(f"{path}:{number}: Touchstone 2 keyword '{body.split()[0]}' is not read")
        if body.startswith("#"):
            if option is not None:
                raise DataError(f"{path}:{number}: second option line")
            option = parse_option_line(path, number, body)
            # scikit-rf takes only the customary order of the option line.
            lines[number - 1] = "# {unit} {parameter} {format} R {resistance:.12g}".format(**option).upper()
            continue
        if option is None:
            raise DataError(f"{path}:{number}: data before the option line")

        fields = body.split()
        values = _numbers(path, number, fields)
        starts_noise = (
            not noise and network and len(values) == NOISE_VALUES and values[0] <= network[-1]
        )
        if noise or starts_noise:
            if len(values) != NOISE_VALUES:
                raise DataError(f"{path}:{number}: {len(values)} values where a noise line has {NOISE_VALUES}")
            noise.append(values[0])
        elif len(values) != TWO_PORT_VALUES:
            raise DataError(f"{path}:{number}: {len(values)} values where a two-port line has {TWO_PORT_VALUES}")
        else:
            network.append(values[0])

    if option is None:
        raise DataError(f"{path}: no option line (such as # GHz S MA R 50)")
    if not network:
        raise DataError(f"{path}: no data lines")
    if declared is not None and declared != len(network):
        raise DataError(f"{path}: {len(network)} points where the header declares {declared}")
    check_scale(path, np.array(network))
    if noise:
        check_scale(path, np.array(noise), name="noise frequency")
    return len(network), "\n".join(lines) + "\n"


def read_s2p(path):
    """Read a two-port Touchstone file with scikit-rf after checking that it is whole."""
    points, text = _scan_s2p(path)
    stream = io.StringIO(text)
    stream.name = Path(path).name
    try:
        network = skrf.Network(stream)
    except Exception as error:
        raise DataError(f"{path}: scikit-rf could not read it ({error})") from None
    if network.nports != 2 or len(network.f) != points:
        raise DataError(f"{path}: scikit-rf read {network.nports} ports and {len(network.f)} points, expected 2 and {points}")
    return network


def _numbers(path, number, fields):
    """The fields of one data line as finite floats."""
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise DataError(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None
    if not all(math.isfinite(value) for value in values):
        raise DataError(f"{path}:{number}: NaN or infinite value")
    return values


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
