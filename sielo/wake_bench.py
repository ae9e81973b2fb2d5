"""Wake-up bench: PD releases on each side of the sequencer's decision point, one deck a release.

The d_cosim model runs only one transient in an ngspice process, so each release is a deck of its
own, simulated through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at the corner of the run.
"""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from sielo.figures import print_figures
from sielo.model import ROOT, corner_from_environment, printed_value, run_deck
from sielo.tone import crossing_time, read_transient, tone_amplitude, transducer_gain_db
from sielo.touchstone import DataError
from sielo.wake import READY_WINDOW, TONE, edges, glitch_figures, level_db

DECKS = ROOT / "benches" / "wake"
PERIOD = 31.25e-9

# The case's PDS fall is placed relative to the rising edge at 2 periods plus 0.25 ns. With the
# cells its PD event repeats 260 ns after that edge with READY high, and the run ends 20 ns later.
# Under d_cosim the run ends 230 ns after that edge plus the tone's hold, past the latest READY.
EDGE = 2 * PERIOD + 0.25e-9
AGAIN = EDGE + 260e-9
TAIL = 20e-9
READY_LATEST = EDGE + 230e-9

# Tone held this long after READY rises, longer in the first case for the gain window. The tone
# comes on 9 ns after the FC fall, about 6.6 ns before READY.
HOLD = 5.5e-9
GAIN_HOLD = 16e-9
GAIN_WINDOW = (5e-9, 15e-9)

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
    start, stop = 6e-9, 16e-9
    check_gate(time, gate, start, stop, "the final-level run")
    return level_db(time, out, start, stop), transducer_gain_db(
        tone_amplitude(time, out, TONE, start, stop), tone_amplitude(time, emf, TONE, start, stop))


def case_parameters(case, index, delays, decision, side, supply, repeat):
    """PD starts high for a long PD and low for a pulse, and toggles at t1 to t4. With repeat the
    case's PD event comes again once READY is high."""
    target = EDGE + decision + case.sign * side
    never = 1.0
    hold = GAIN_HOLD if index == 1 else HOLD
    again = AGAIN if repeat else never + 2
    common = {"hold": hold, "stop": AGAIN + TAIL if repeat else READY_LATEST + hold}
    if case.kind == "long":
        fall = target - delays["delay_long_ns"] * 1e-9 - 15e-12
        return {"pd_start": supply, "t1": fall, "t2": again, "t3": never + 4, "t4": never + 5, **common}

    if case.kind == "pulse":
        width, delay = 1e-9, delays["delay_pulse_ns"] * 1e-9
    else:
        width, delay = delays["trip_width_ps"] * 1e-12, delays["delay_trip_ns"] * 1e-9
    rise = target - delay - 15e-12
    if rise < 12e-9:
        raise DataError(f"case {index}: the PD pulse would start at {rise * 1e9:.3g} ns, before the reset release")
    return {"pd_start": 0.0, "t1": rise, "t2": rise + width, "t3": again, "t4": again + width, **common}


def check_gate(time, gate, start, stop, where):
    inside = (time >= start) & (time <= stop)
    if not inside.any() or np.min(gate[inside]) < 0.995:
        raise DataError(f"the tone was not fully on from {start * 1e9:.4g} to {stop * 1e9:.4g} ns in {where}")


def case_figures(path, case, final, supply, repeat=True):
    """READY and its level after the case's first PD event, and with repeat READY's fall at its second."""
    time, out, emf, ready, pd, pds, fc, clk, gate = read_transient(
        path, "v(out)", "v(emf)", "v(ready)", "v(pd)", "v(pds)", "v(fc)", "v(clk)", "v(gate)")
    half = supply / 2
    event = edges(time, pd, half, rising=case.kind != "long")
    again = edges(time, pd, half, rising=True)
    expected = (2 if case.kind == "long" else 4) if repeat else (1 if case.kind == "long" else 2)
    if not event or len(edges(time, pd, half, rising=False)) + len(again) != expected:
        raise DataError(f"{path.name}: {expected} PD edges were expected")
    start, second = event[0], again[-1] if repeat else time[-1]

    pds_fall = crossing_time(time, pds, half, after=start, rising=False)
    clock = np.array(edges(time, clk, half, rising=True))
    phase = float(pds_fall - clock[np.argmin(np.abs(clock - pds_fall))])

    ready_rise = crossing_time(time, ready, half, after=pds_fall, rising=True)
    if ready_rise > second:
        raise DataError(f"{path.name}: READY did not rise before the second PD event")
    check_gate(time, gate, ready_rise, ready_rise + READY_WINDOW, path.name)
    settle = abs(level_db(time, out, ready_rise, ready_rise + READY_WINDOW) - final)

    figures = {"ready": ready_rise - start, "from_pds": ready_rise - pds_fall, "phase": phase, "settle": settle,
               "ready_rise": ready_rise, "time": time, "out": out, "emf": emf, "gate": gate, "second": second}
    if not repeat:
        return figures

    # READY's fall against PDS leaving its rail, and FC held low after the second event
    pds_leave = crossing_time(time, pds, 0.1, after=second - 1e-9, rising=True)
    ready_fall = crossing_time(time, ready, half, after=second - 1e-9, rising=False)
    fc_held = float(np.max(fc[time >= second])) < 0.1 * supply
    cleared = ready_fall - second <= 20e-9 and fc_held

    return {**figures, "fall": ready_fall - pds_leave, "cleared": cleared}


def check_pairs(results, cases, decision, side):
    """Each pair of cases must straddle the decision point: the later release is taken by the next
    edge, and each PDS fall lies within side of where it was placed."""
    for index in range(0, len(results), 2):
        early, late = results[index], results[index + 1]
        if late["from_pds"] - early["from_pds"] < NEXT_EDGE_MIN:
            raise DataError(f"cases {index + 1} and {index + 2} were taken by the same clock edge, "
                            f"so they do not straddle the decision point")
        for number, result in ((index + 1, early), (index + 2, late)):
            aim = decision + cases[number - 1].sign * side
            if abs(result["phase"] - aim) > side:
                raise DataError(f"case {number}: PDS falls {result['phase'] * 1e9:.3g} ns from the edge, "
                                f"placed at {aim * 1e9:.3g} ns")


def wake_bench(corner, release_deck, decision, side, repeat, kinds=("long", "pulse", "trip")):
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise DataError("SIGNOFF_VDD is not set to a number; run the bench through signoff") from None
    delays = probe(corner)
    final, final_gain = final_level(corner)

    cases = [(index, case) for index, case in enumerate(CASES, 1) if case.kind in kinds]
    results = []
    for index, case in cases:
        name = f"case{index}"
        parameters = case_parameters(case, index, delays, decision, side, supply, repeat)
        run_deck(corner, release_deck, parameters, name=name)
        data = corner.folder / f"{name}.data"
        (corner.folder / "release.data").replace(data)
        results.append(case_figures(data, case, final, supply, repeat))

    check_pairs(results, [case for _, case in cases], decision, side)

    pulses = [result for (_, case), result in zip(cases, results) if case.kind != "long"]
    trips = [result for (_, case), result in zip(cases, results) if case.kind == "trip"]
    figures = [
        ("ready_ns", max(result["ready"] for result in results) * 1e9),
        ("settle_db", max(result["settle"] for result in results)),
        ("final_gain_db", final_gain),
    ]
    # The tone is held for the gain window in case 1 only.
    if cases[0][0] == 1:
        figures.append(("gain_db", case_gain(results[0])))
    if pulses:
        figures.append(("rerun_ns", max(result["ready"] for result in pulses) * 1e9))
    if trips:
        figures.append(("trip_rerun_ns", max(result["ready"] for result in trips) * 1e9))
    if repeat:
        figures += [("ready_fall_ns", max(result["fall"] for result in results) * 1e9),
                    ("cleared", int(all(result["cleared"] for result in results)))]
    figures += [(name, value) for name, value in delays.items()]
    for (index, _), result in zip(cases, results):
        figures += [(f"ready{index}_ns", result["ready"] * 1e9), (f"settle{index}_db", result["settle"]),
                    (f"phase{index}_ns", result["phase"] * 1e9)]
        if repeat:
            figures.append((f"fall{index}_ns", result["fall"] * 1e9))
    return figures


def case_gain(first):
    """Tone gain over the window after READY that case 1 holds the tone for."""
    gain_start, gain_stop = (first["ready_rise"] + GAIN_WINDOW[0], first["ready_rise"] + GAIN_WINDOW[1])
    if gain_stop > first["second"]:
        raise DataError("the gain window of case 1 runs past its second PD event")
    check_gate(first["time"], first["gate"], gain_start, gain_stop, "the gain window of case 1")
    return transducer_gain_db(tone_amplitude(first["time"], first["out"], TONE, gain_start, gain_stop),
                              tone_amplitude(first["time"], first["emf"], TONE, gain_start, gain_stop))


def glitch_bench(corner):
    """A 1 ns PD pulse while READY is high, then a pulse at the trip width after the rerun."""
    delays = probe(corner)
    final, _ = final_level(corner)
    run_deck(corner, DECKS / "glitch.sp", {"trip_width": delays["trip_width_ps"] * 1e-12})
    time, out, ready, pd = read_transient(corner.folder / "glitch.data", "v(out)", "v(ready)", "v(pd)")
    return glitch_figures(time, out, ready, pd, final, runt=True) + [("trip_width_ps", delays["trip_width_ps"])]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sielo.wake_bench", description=__doc__)
    parser.add_argument("--glitch", action="store_true",
                        help="the glitch case under d_cosim in place of the six releases")
    parser.add_argument("--sequencer", choices=("cosim", "cells"),
                        help="the sequencer under d_cosim, or the routed sequencer as kit transistor cells")
    parser.add_argument("--decision", type=float,
                        help="PDS fall against the rising clock edge at which a release moves to the next edge, in s")
    parser.add_argument("--side", type=float, help="distance of each release from that point, in s")
    parser.add_argument("--kinds", default="long,pulse,trip",
                        help="the cases to run: long PD, 1 ns pulse, trip-width pulse, comma-separated")
    arguments = parser.parse_args(argv)
    if not arguments.glitch and None in (arguments.sequencer, arguments.decision, arguments.side):
        parser.error("the releases need --sequencer, --decision and --side")
    try:
        if arguments.glitch:
            figures = glitch_bench(corner_from_environment())
        else:
            deck = DECKS / ("release.sp" if arguments.sequencer == "cosim" else "release_cells.sp")
            kinds = tuple(arguments.kinds.split(","))
            if not kinds or set(kinds) - {"long", "pulse", "trip"}:
                parser.error(f"--kinds {arguments.kinds}: choose from long, pulse and trip")
            # The cells' clear is where READY's fall shows, so only they repeat the PD event.
            figures = wake_bench(corner_from_environment(), deck, arguments.decision, arguments.side,
                                 repeat=arguments.sequencer == "cells", kinds=kinds)
    except (DataError, OSError) as error:
        print(f"sielo.wake_bench: error: {error}", file=sys.stderr)
        return 1
    return print_figures("sielo.wake_bench", figures)


if __name__ == "__main__":
    sys.exit(main())
