"""Wake-up bench: PD releases on each side of the sequencer's decision point, one deck a release.

The d_cosim model runs only one transient in an ngspice process, so each release is a deck of its
own, simulated through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at the corner of the run.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sielo.model import ROOT, corner_from_environment, printed_value, run_deck
from sielo.tone import crossing_time, read_transient, tone_amplitude, transducer_gain_db
from sielo.touchstone import DataError
from sielo.wake import READY_WINDOW, TONE, edges, level_db

DECKS = ROOT / "benches" / "wake"
PERIOD = 31.25e-9

# The case's PDS fall is placed relative to the rising edge at 2 periods plus 0.25 ns, its PD event
# repeats 260 ns after that edge with READY high, and the run ends 20 ns later.
EDGE = 2 * PERIOD + 0.25e-9
AGAIN = EDGE + 260e-9
TAIL = 20e-9

# Tone held this long after READY rises, longer in the first case for the gain window. The tone
# comes on 8 ns after the FC fall, at least 7 ns before READY.
HOLD = 6e-9
GAIN_HOLD = 26e-9
GAIN_WINDOW = (5e-9, 25e-9)

# A release taken by the next edge gives READY about a period later against its PDS fall.
NEXT_EDGE_MIN = 15e-9


@dataclass
class Case:
    kind: str
    sign: int


CASES = [Case("long", -1), Case("long", 1), Case("pulse", -1), Case("pulse", 1), Case("trip", -1), Case("trip", 1)]


def probe(corner):
    log = run_deck(corner, DECKS / "probe.sp")
    names = ("delay_long_ns", "delay_pulse_ns", "trip_width_ps", "trip_step_ps", "delay_trip_ns")
    return {name: printed_value(log, name, "probe") for name in names}


def final_level(corner):
    run_deck(corner, DECKS / "final.sp")
    time, out, emf, gate = read_transient(corner.folder / "final.data", "v(out)", "v(emf)", "v(gate)")
    start, stop = 8e-9, 20e-9
    check_gate(time, gate, start, stop, "the final-level run")
    return level_db(time, out, start, stop), transducer_gain_db(
        tone_amplitude(time, out, TONE, start, stop), tone_amplitude(time, emf, TONE, start, stop))


def case_parameters(case, index, delays, decision, side, supply):
    """PD starts high for a long PD and low for a pulse, and toggles at t1 to t4."""
    target = EDGE + decision + case.sign * side
    never = 1.0
    hold = GAIN_HOLD if index == 1 else HOLD
    common = {"hold": hold, "stop": AGAIN + TAIL}
    if case.kind == "long":
        fall = target - delays["delay_long_ns"] * 1e-9 - 15e-12
        return {"pd_start": supply, "t1": fall, "t2": AGAIN, "t3": never, "t4": never + 1, **common}

    if case.kind == "pulse":
        width, delay = 1e-9, delays["delay_pulse_ns"] * 1e-9
    else:
        width, delay = delays["trip_width_ps"] * 1e-12, delays["delay_trip_ns"] * 1e-9
    rise = target - delay - 15e-12
    if rise < 12e-9:
        raise DataError(f"case {index}: the PD pulse would start at {rise * 1e9:.3g} ns, before the reset release")
    return {"pd_start": 0.0, "t1": rise, "t2": rise + width, "t3": AGAIN, "t4": AGAIN + width, **common}


def check_gate(time, gate, start, stop, where):
    inside = (time >= start) & (time <= stop)
    if not inside.any() or np.min(gate[inside]) < 0.995:
        raise DataError(f"the tone was not fully on from {start * 1e9:.4g} to {stop * 1e9:.4g} ns in {where}")


def case_figures(path, case, final, supply):
    """READY and its level after the case's first PD event, and READY's fall at its second."""
    time, out, emf, ready, pd, pds, fc, clk, gate = read_transient(
        path, "v(out)", "v(emf)", "v(ready)", "v(pd)", "v(pds)", "v(fc)", "v(clk)", "v(gate)")
    half = supply / 2
    event = edges(time, pd, half, rising=case.kind != "long")
    again = edges(time, pd, half, rising=True)
    if not event or not again:
        raise DataError(f"{path.name}: the PD events are missing")
    start, second = event[0], again[-1]

    pds_fall = crossing_time(time, pds, half, after=start, rising=False)
    clock = np.array(edges(time, clk, half, rising=True))
    phase = float(pds_fall - clock[np.argmin(np.abs(clock - pds_fall))])

    ready_rise = crossing_time(time, ready, half, after=pds_fall, rising=True)
    if ready_rise > second:
        raise DataError(f"{path.name}: READY did not rise before the second PD event")
    check_gate(time, gate, ready_rise, ready_rise + READY_WINDOW, path.name)
    settle = abs(level_db(time, out, ready_rise, ready_rise + READY_WINDOW) - final)

    # READY's fall against PDS leaving its rail, and FC held low after the second event
    pds_leave = crossing_time(time, pds, 0.1, after=second - 1e-9, rising=True)
    ready_fall = crossing_time(time, ready, half, after=second - 1e-9, rising=False)
    fc_held = float(np.max(fc[time >= second])) < 0.1 * supply
    cleared = ready_fall - second <= 20e-9 and fc_held

    return {"ready": ready_rise - start, "from_pds": ready_rise - pds_fall, "phase": phase, "settle": settle,
            "fall": ready_fall - pds_leave, "cleared": cleared, "ready_rise": ready_rise,
            "time": time, "out": out, "emf": emf, "gate": gate, "second": second}


def wake_bench(corner, release_deck, decision, side):
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise DataError("SIGNOFF_VDD is not set to a number; run the bench through signoff") from None
    delays = probe(corner)
    final, final_gain = final_level(corner)

    results = []
    for index, case in enumerate(CASES, 1):
        name = f"case{index}"
        parameters = case_parameters(case, index, delays, decision, side, supply)
        run_deck(corner, release_deck, parameters, name=name)
        data = corner.folder / f"{name}.data"
        (corner.folder / "release.data").replace(data)
        results.append(case_figures(data, case, final, supply))

    # Each pair must straddle the decision point: the later release is taken by the next edge.
    for index in range(0, len(CASES), 2):
        early, late = results[index], results[index + 1]
        if late["from_pds"] - early["from_pds"] < NEXT_EDGE_MIN:
            raise DataError(f"cases {index + 1} and {index + 2} were taken by the same clock edge, "
                            f"so they do not straddle the decision point")
        for number, result in ((index + 1, early), (index + 2, late)):
            aim = decision + CASES[number - 1].sign * side
            if abs(result["phase"] - aim) > side:
                raise DataError(f"case {number}: PDS falls {result['phase'] * 1e9:.3g} ns from the edge, "
                                f"placed at {aim * 1e9:.3g} ns")

    first = results[0]
    gain_start, gain_stop = (first["ready_rise"] + GAIN_WINDOW[0], first["ready_rise"] + GAIN_WINDOW[1])
    if gain_stop > first["second"]:
        raise DataError("the gain window of case 1 runs past its second PD event")
    check_gate(first["time"], first["gate"], gain_start, gain_stop, "the gain window of case 1")
    gain = transducer_gain_db(tone_amplitude(first["time"], first["out"], TONE, gain_start, gain_stop),
                              tone_amplitude(first["time"], first["emf"], TONE, gain_start, gain_stop))

    pulses = [result for case, result in zip(CASES, results) if case.kind != "long"]
    trips = [result for case, result in zip(CASES, results) if case.kind == "trip"]
    figures = [
        ("ready_ns", max(result["ready"] for result in results) * 1e9),
        ("settle_db", max(result["settle"] for result in results)),
        ("gain_db", gain),
        ("final_gain_db", final_gain),
        ("ready_fall_ns", max(result["fall"] for result in results) * 1e9),
        ("cleared", int(all(result["cleared"] for result in results))),
        ("rerun_ns", max(result["ready"] for result in pulses) * 1e9),
        ("trip_rerun_ns", max(result["ready"] for result in trips) * 1e9),
    ]
    figures += [(name, value) for name, value in delays.items()]
    for index, result in enumerate(results, 1):
        figures += [(f"ready{index}_ns", result["ready"] * 1e9), (f"settle{index}_db", result["settle"]),
                    (f"phase{index}_ns", result["phase"] * 1e9), (f"fall{index}_ns", result["fall"] * 1e9)]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sielo.wake_bench", description=__doc__)
    parser.add_argument("--sequencer", choices=("cosim", "cells"), required=True,
                        help="the sequencer under d_cosim, or the routed sequencer as kit transistor cells")
    parser.add_argument("--decision", type=float, required=True,
                        help="PDS fall against the rising clock edge at which a release moves to the next edge, in s")
    parser.add_argument("--side", type=float, required=True, help="distance of each release from that point, in s")
    arguments = parser.parse_args(argv)
    deck = DECKS / ("release.sp" if arguments.sequencer == "cosim" else "release_cells.sp")
    try:
        figures = wake_bench(corner_from_environment(), deck, arguments.decision, arguments.side)
    except (DataError, OSError) as error:
        print(f"sielo.wake_bench: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not isinstance(value, int) and not math.isfinite(value):
            print(f"sielo.wake_bench: error: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
