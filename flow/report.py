"""Violations, slack and clock loads of the routed sequencer, as name = number lines."""

import os
import re
import subprocess
import sys
from pathlib import Path

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v28.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v56.lib",
}
GATE_CELL = "sky130_fd_sc_hd__dlclkp_1"
SDC = Path("flow/sielo_seq.sdc")

TIMING_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design sielo_seq
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
"""

LAYOUT_SCRIPT = """\
read_db {odb}
check_antennas
set net [[ord::get_db_block] findNet CLK]
if {{$net eq "NULL"}} {{ error "no net CLK" }}
puts "clock_ports [llength [$net getBTerms]]"
foreach term [$net getITerms] {{
  set inst [$term getInst]
  puts "clock_load [$inst getName] [[$inst getMaster] getName] [[$term getMTerm] getName]"
}}
"""


class ReportError(Exception):
    pass


def need(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path


def run_tool(command, script, log):
    script_path = log.with_suffix(".tcl")
    script_path.write_text(script)
    result = subprocess.run(command + [str(script_path)], capture_output=True, text=True,
                            timeout=600)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise ReportError(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


def one_number(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one line matching {pattern!r}, found {len(found)}")
    return float(found[0])


def route_violations(flow):
    # The router rewrites its report at the end, and leaves it empty when clean.
    report = need(flow / "reports/5_route_drc.rpt").read_text()
    in_report = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    log = need(flow / "logs/5_2_route.log").read_text()
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("no violation count in the detailed router's log")
    return max(in_report, int(counts[-1]))


def layout_checks(flow, work):
    text = run_tool(["openroad", "-no_init", "-no_splash", "-exit"],
                    LAYOUT_SCRIPT.format(odb=need(flow / "results/6_final.odb")),
                    work / "flow_layout.log")
    nets = one_number(r"Found (\d+) net violations", text, "antenna nets")
    pins = one_number(r"Found (\d+) pin violations", text, "antenna pins")
    ports = one_number(r"^clock_ports (\d+)$", text, "CLK ports")
    loads = re.findall(r"^clock_load (\S+) (\S+) (\S+)$", text, re.MULTILINE)
    gate_pins = [load for load in loads if load[1] == GATE_CELL and load[2] == "CLK"]
    if ports != 1 or len(gate_pins) != 1:
        raise ReportError(f"CLK should reach one port and one {GATE_CELL} CLK pin, found "
                          f"{ports:.0f} ports and {len(gate_pins)} gating pins")
    return int(nets + pins), len(loads) - 1


def worst_slack(flow, work, corner):
    script = TIMING_SCRIPT.format(
        liberty=need(KIT_LIB / CORNERS[corner]),
        netlist=need(flow / "results/6_final.v"),
        sdc=need(SDC),
        spef=need(flow / "results/6_final.spef"),
    )
    text = run_tool(["sta", "-no_init", "-no_splash", "-exit"], script,
                    work / f"flow_timing_{corner}.log")
    if re.search(r"^(Error|\[ERROR)", text, re.MULTILINE):
        raise ReportError(f"OpenSTA reported an error at the {corner} corner")
    if "unconstrained endpoint" in text:
        raise ReportError(f"unconstrained endpoints at the {corner} corner")
    setup = one_number(r"^worst slack max (\S+)$", text, f"{corner} setup slack")
    hold = one_number(r"^worst slack min (\S+)$", text, f"{corner} hold slack")
    return setup, hold


def main():
    flow = Path(sys.argv[1] if len(sys.argv) > 1 else "build/flow")
    work = Path(os.environ.get("SIGNOFF_DIR", flow / "report"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        antennas, other_loads = layout_checks(flow, work)
        figures = {"violations": route_violations(flow) + antennas,
                   "clock_other_loads": other_loads}
        for corner in CORNERS:
            setup, hold = worst_slack(flow, work, corner)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
    except (ReportError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
