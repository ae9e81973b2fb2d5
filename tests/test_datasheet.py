import csv
import subprocess
import sys
from pathlib import Path

from sielo.datasheet import read_values, results_table

ROOT = Path(__file__).resolve().parent.parent

CONFIG = """
[[spec]]
name = "s21"
figure = "sparam.s21_min_db"
min = 9.0
unit = "dB"
about = "lowest S21"

[[spec]]
name = "body_bias"
figure = "power.vbs_v"
min = 0.2
max = 0.35
unit = "V"
"""


def write_values(path, records):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(records)


def test_table_rows(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    extracted = tmp_path / "extracted.csv"
    schematic = tmp_path / "schematic.csv"
    write_values(extracted, [("s21", "tt", 20.01, "dB", "configured"), ("s21", "ss_hot", 14.46, "dB", "configured"),
                             ("s21", "ss_cold vdd=1.32", 3.0, "dB", "configured"),
                             ("body_bias", "tt", 0.25, "V", "configured")])
    write_values(schematic, [("s21", "ss_hot", 12.5, "dB", "schematic"), ("s21", "tt", 17.6, "dB", "schematic"),
                             ("body_bias", "tt", 0.226, "V", "schematic"), ("body_bias", "ff_cold", 0.288, "V", "schematic")])
    table = results_table(config, read_values([extracted], "configured"), read_values([schematic], "schematic"))
    lines = [line.strip() for line in table.splitlines()]

    # The crossing at vdd=1.32 is no locked corner and stays out of the minimum.
    s21 = lines[lines.index("* - lowest S21"):][:8]
    assert s21 == ["* - lowest S21", "- 9 or more", "- dB", "- 14.5", "- 20.0", "- 20.0", "- 2", "- 12.5"]
    body = lines[lines.index("* - body_bias"):][:8]
    assert body[-1] == "- 0.226 to 0.288"


def test_plots_need_the_run(tmp_path):
    result = subprocess.run([sys.executable, "-m", "sielo.datasheet", "plots", str(tmp_path), str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "report.json" in result.stderr
