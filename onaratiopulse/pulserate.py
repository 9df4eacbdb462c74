# ------------------------------------------------------------------------------
# pulserate.py         Pulse rate from PULSE rising-edge timestamps
# ------------------------------------------------------------------------------
"""Every rate in the project comes from here.

A record is what ngspice's ``wrdata`` writes for one vector: one line per
time point holding the time and the PULSE voltage.  Rising edges are the
threshold crossings of that waveform, interpolated between points, and a rate
is a whole number of periods divided by the time they span.
"""

import bisect
import math
from pathlib import Path

# PULSE is high for 30 to 60 ns of a period of at least 10 us, so a duty
# cycle above this means the record is inverted or its edges are swapped.
MAX_DUTY = 0.25


class RecordError(ValueError):
    """A record that cannot give a trustworthy rate."""


def read_record(path):
    """Times and volts of a two-column wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    times, volts = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise RecordError(f"{path}:{number}: expected 'time volts', got {line.strip()[:60]!r}")
        try:
            time, volt = float(words[0]), float(words[1])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
        if not (math.isfinite(time) and math.isfinite(volt)):
            raise RecordError(f"{path}:{number}: non-finite value")
        if times and time < times[-1]:
            raise RecordError(f"{path}:{number}: time runs backwards")
        times.append(time)
        volts.append(volt)
    if len(times) < 2:
        raise RecordError(f"{path}: empty record")
    return times, volts


def crossings(times, volts, threshold):
    """Rising and falling threshold crossings, each interpolated between points."""
    rising, falling = [], []
    for index in range(1, len(times)):
        before, after = volts[index - 1] - threshold, volts[index] - threshold
        if (before < 0) == (after < 0):
            continue
        share = before / (before - after)
        time = times[index - 1] + share * (times[index] - times[index - 1])
        (rising if after >= 0 else falling).append(time)
    return rising, falling


def rising_edges(times, volts, threshold=None, min_swing=0.5):
    """Rising-edge timestamps of a pulse train, checked for polarity.

    The threshold defaults to half the swing.  A record whose high phase is
    the long one raises RecordError, because its rising and falling edges
    have been swapped (an inverted signal, or the wrong node).
    """
    low, high = min(volts), max(volts)
    if high - low < min_swing:
        raise RecordError(f"no pulses: the record swings only {high - low:.3g} V")
    if threshold is None:
        threshold = (low + high) / 2
    rising, falling = crossings(times, volts, threshold)
    widths = []
    for start in rising:
        end = next((time for time in falling if time > start), None)
        if end is not None:
            widths.append(end - start)
    if len(rising) >= 2 and widths:
        period = (rising[-1] - rising[0]) / (len(rising) - 1)
        duty = (sum(widths) / len(widths)) / period
        if duty > MAX_DUTY:
            raise RecordError(f"high for {duty:.0%} of each period: rising and falling edges are swapped")
    return rising


def rate(rising, periods, skip=1):
    """Mean rate over exactly `periods` whole periods, after `skip` edges."""
    if periods < 1:
        raise ValueError("periods must be at least 1")
    needed = skip + periods + 1
    if len(rising) < needed:
        raise RecordError(f"record truncated: {len(rising)} rising edges, {needed} needed")
    first, last = rising[skip], rising[skip + periods]
    if last <= first:
        raise RecordError("rising edges are not in time order")
    return periods / (last - first)


def record_rate(path, periods, skip=1, threshold=None):
    """The rate of one wrdata record."""
    times, volts = read_record(path)
    return rate(rising_edges(times, volts, threshold), periods, skip)


def ratio(rate_a, rate_b):
    """Ratio of two rates."""
    if rate_b <= 0 or rate_a < 0:
        raise ValueError("rates must be positive")
    return rate_a / rate_b


def tracking_error(rates, ratios, reference):
    """|f(r) / (r * f(reference)) - 1| for every ratio r, as fractions."""
    base = rates[reference] / ratios[reference]
    return {key: rates[key] / (ratios[key] * base) - 1 for key in rates}


def worst(errors):
    """The key and signed value of the error with the largest magnitude."""
    if not errors:
        raise ValueError("no errors to compare")
    key = max(errors, key=lambda name: abs(errors[name]))
    return key, errors[key]


def settle_time(rising, tolerance=0.02, final_periods=5):
    """End of the first period from which every period stays within
    `tolerance` of the final period (the mean of the last `final_periods`)."""
    periods = [later - earlier for earlier, later in zip(rising, rising[1:])]
    if len(periods) < final_periods + 2:
        raise RecordError(f"record truncated: {len(periods)} periods, {final_periods + 2} needed to judge settling")
    final = sum(periods[-final_periods:]) / final_periods
    first = len(periods) - 1
    while first > 0 and abs(periods[first - 1] / final - 1) <= tolerance:
        first -= 1
    return rising[first + 1]


def period_deviation(rising, settled, skip=0, start=None, stop=None):
    """The settled period and the largest deviation from it of a later period.

    The settled period is the mean of the first `settled` whole periods after
    `skip` edges.  Every later whole period that ends after `start` and no
    later than `stop` is compared with it, and the deviation T / T_settled - 1
    of largest magnitude is returned with its sign.
    """
    if settled < 1:
        raise ValueError("settled must be at least 1")
    edges = rising[skip:]
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise RecordError("rising edges are not in time order")
    if len(edges) < settled + 2:
        raise RecordError(f"record truncated: {len(rising)} rising edges, {skip + settled + 2} needed")
    if start is not None and edges[settled] > start:
        raise RecordError("the settled periods run past the start of the window")
    reference = (edges[settled] - edges[0]) / settled
    deviations = {}
    for earlier, later in zip(edges[settled:], edges[settled + 1:]):
        if (start is None or later > start) and (stop is None or later <= stop):
            deviations[later] = (later - earlier) / reference - 1
    if not deviations:
        raise RecordError("no whole period ends inside the window")
    return reference, worst(deviations)[1]


def record_period_deviation(path, settled, skip=0, start=None, stop=None, threshold=None):
    """period_deviation of one wrdata record."""
    times, volts = read_record(path)
    return period_deviation(rising_edges(times, volts, threshold), settled, skip, start, stop)


def delays(starts, ends):
    """For every start, the time to the first end after it (unmatched starts are dropped)."""
    found, ends = [], sorted(ends)
    for start in starts:
        end = next((time for time in ends if time > start), None)
        if end is not None:
            found.append(end - start)
    if not found:
        raise RecordError("no start is followed by an end")
    return found


def nearest_delays(starts, ends):
    """For every start, the signed time to the nearest end, before or after it."""
    if not starts or not ends:
        raise RecordError("no start or no end to pair")
    return [min((end - start for end in ends), key=abs) for start in starts]


def dead_time(times, cint, vth, pulse, logic_threshold):
    """Detection delay and pulse width, each the mean over the record.

    The detection delay, comparator and logic together, runs from CINT
    falling through VTH to PULSE rising through the logic threshold. It is
    negative where the comparator's offset trips it early. The pulse width is
    PULSE's high time, during which CINT is reset.
    """
    difference = [c - v for c, v in zip(cint, vth)]
    _, ramp_ends = crossings(times, difference, 0.0)
    pulse_rises, pulse_falls = crossings(times, pulse, logic_threshold)
    detection = nearest_delays(ramp_ends, pulse_rises)
    width = delays(pulse_rises, pulse_falls)
    return sum(detection) / len(detection), sum(width) / len(width)


def interpolate(times, values, time):
    """The value of a record at one time, linear between points."""
    index = bisect.bisect_left(times, time)
    if index == 0 or index >= len(times):
        raise RecordError(f"{time:.6g} s lies outside the record")
    share = (time - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def settling_step(times, cint, pulse, logic_threshold, slope, window):
    """Mean change of CINT over a window after each reset, beyond the ramp.

    The window starts where PULSE falls through the logic threshold, which
    ends the reset, and slope is the ramp's own dV/dt. The result is negative
    where CINT falls faster than the ramp, as when a load on CINT settles
    after the reset and takes charge from it.
    """
    _, ends = crossings(times, pulse, logic_threshold)
    steps = [interpolate(times, cint, end + window) - interpolate(times, cint, end) - slope * window
             for end in ends if end + window < times[-1]]
    if not steps:
        raise RecordError(f"no reset is followed by {window:.3g} s of record")
    return sum(steps) / len(steps)
