"""Wake-up figures: READY time, tone level at READY against the final level, and tone gain, and the
figures of the supply ramp ahead of a wake-up."""

import math

import numpy as np

from sielo.tone import _checked_trace, crossing_time, tone_amplitude, transducer_gain_db
from sielo.touchstone import DataError

TONE = 4e9

# The level at READY is read over this long after READY rises.
READY_WINDOW = 5e-9


def half_supply(pd):
    """PD is driven rail to rail, so its highest sample is the supply."""
    supply = float(np.max(pd))
    if supply <= 0.5:
        raise DataError(f"PD never rises above {supply:.3g} V, so the supply can't be read from it")
    return supply / 2


def edges(time, value, level, rising):
    """Every crossing of level on the chosen edge, in order."""
    found = []
    after = float(time[0])
    while True:
        try:
            crossing = crossing_time(time, value, level, after=after, rising=rising)
        except DataError:
            return found
        found.append(crossing)
        after = crossing + 1e-12


def level_db(time, out, start, stop):
    return 20.0 * math.log10(tone_amplitude(time, out, TONE, start, stop))


def glitch_figures(time, out, ready, pd, final, drop_limit=20e-9, runt=False, runt_window=60e-9):
    """Figures of the glitch bench: a short PD pulse while READY is high must clear READY, and the
    sequence must rerun to a tone within its final level. With runt set, a second PD pulse at the
    stretcher's trip width follows the rerun, and it must either leave READY high with the tone at
    its final level or clear READY at once and rerun like the first. final is the final level in dB."""
    level = half_supply(pd)
    rises = edges(time, pd, level, rising=True)
    expected = 2 if runt else 1
    if len(rises) != expected:
        raise DataError(f"expected {expected} PD pulses, found {len(rises)}")
    pulse = rises[0]

    if np.interp(pulse, time, ready) < level:
        raise DataError("READY was not high when the PD pulse came")
    drop = crossing_time(time, ready, level, after=pulse, rising=False)
    rerun = crossing_time(time, ready, level, after=drop, rising=True)

    settle = abs(level_db(time, out, rerun, rerun + READY_WINDOW) - final)
    figures = [("ready_drop", 1 if drop - pulse <= drop_limit else 0), ("drop_ns", (drop - pulse) * 1e9),
               ("rerun_ns", (rerun - pulse) * 1e9), ("settle_db", settle)]
    if runt:
        figures += runt_figures(time, out, ready, rises[1], level, final, drop_limit, runt_window)
    return figures


def runt_figures(time, out, ready, pulse, level, final, drop_limit, window):
    """A pulse at the trip width either leaves READY high over the window, with every 5 ns of tone
    within its final level, or drops READY within the drop limit and reruns within 250 ns."""
    if np.interp(pulse, time, ready) < level:
        raise DataError("READY was not high when the runt pulse came")
    if time[-1] < pulse + window:
        raise DataError("the run ends before the runt window does")
    try:
        drop = crossing_time(time, ready, level, after=pulse, rising=False)
    except DataError:
        drop = None

    if drop is None or drop > pulse + window:
        starts = np.arange(pulse, pulse + window - READY_WINDOW + 1e-15, READY_WINDOW)
        tone = max(abs(level_db(time, out, start, start + READY_WINDOW) - final) for start in starts)
        return [("runt_tripped", 0), ("runt_ready_ok", 1), ("runt_tone_db", tone)]

    rerun = crossing_time(time, ready, level, after=drop, rising=True)
    tone = abs(level_db(time, out, rerun, rerun + READY_WINDOW) - final)
    ready_ok = drop - pulse <= drop_limit and rerun - pulse <= 250e-9
    return [("runt_tripped", 1), ("runt_ready_ok", 1 if ready_ok else 0), ("runt_tone_db", tone),
            ("runt_rerun_ns", (rerun - pulse) * 1e9)]


# Power-up: FC counts as off below this share of the supply, and PDS as on above this one.
FC_OFF_SHARE = 0.1
PDS_ON_SHARE = 0.9


def settled_supply(supply, value, share, above):
    """The supply at which value passes share times the supply for the last time, staying above it
    when above is set and below it otherwise. A sample at zero supply counts as not yet settled."""
    margin = value - share * supply
    settled = margin > 0 if above else margin < 0
    if not settled[-1]:
        side = "above" if above else "below"
        raise DataError(f"the trace is not {side} {share:g} of the supply when the window ends")
    unsettled = np.nonzero(~settled)[0]
    if unsettled.size == 0:
        raise DataError("the trace is settled from its first sample, so the ramp does not start from zero")
    index = unsettled[-1]
    fraction = margin[index] / (margin[index] - margin[index + 1])
    return float(supply[index] + fraction * (supply[index + 1] - supply[index]))


def powerup_figures(time, vdd, pd, fc, pds, ready, supply_current, reference_current):
    """Figures of the power-up bench: the supply ramps from zero with PD high, then PD is released.

    The currents are those of the VDD source and of the reference's supply source, as ngspice signs
    them. READY, FC and PDS are read from the start to the PD release, while PD holds the core down,
    and the peak current over the ramp alone, since the RST_N release that follows it is logic.
    """
    traces = [_checked_trace(time, trace)[1] for trace in (vdd, pd, fc, pds, ready, supply_current, reference_current)]
    time = np.asarray(time, dtype=float)
    vdd, pd, fc, pds, ready, supply_current, reference_current = traces

    final = float(vdd[-1])
    if final <= 0.5:
        raise DataError(f"the supply ends at {final:.3g} V, so it never ramped up")
    if vdd[0] > 0.05 * final:
        raise DataError(f"the supply starts at {vdd[0]:.3g} V, not from zero")
    level = final / 2

    falls = edges(time, pd, level, rising=False)
    if len(falls) != 1:
        raise DataError(f"expected one PD release, found {len(falls)}")
    release = falls[0]
    ramp_end = time[np.argmax(vdd >= 0.999 * final)]
    if release < ramp_end:
        raise DataError("PD is released before the supply has ramped up")

    # Supply current over the ramp
    ramp = time <= ramp_end
    current = -(supply_current + reference_current)[ramp]
    peak = int(np.argmax(current))

    # READY, FC and PDS until the release
    held = time < release
    ready_rise = crossing_time(time, ready, level, after=release, rising=True)
    return [("ready_ramp_max_frac", float(np.max(ready[held])) / final),
            ("ready_ns", (ready_rise - release) * 1e9),
            ("peak_ma", float(current[peak]) * 1e3),
            ("peak_supply_v", float(vdd[ramp][peak])),
            ("core_peak_ma", float(np.max(-supply_current[ramp])) * 1e3),
            ("fc_off_supply_v", settled_supply(vdd[held], fc[held], FC_OFF_SHARE, above=False)),
            ("pds_on_supply_v", settled_supply(vdd[held], pds[held], PDS_ON_SHARE, above=True))]
