# ------------------------------------------------------------------------------
# benchpost.py         Figures from the records of plain bench decks
# ------------------------------------------------------------------------------
"""Run after a deck, in its run folder: python3 -m onaratiopulse.benchpost BENCH."""

import functools
import os
import re
import sys
from pathlib import Path

from . import pulserate
from .channelsim import GRID, PERIODS, SKIP, point_key


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


RAMP_END = 10e-6           # end of the supply ramp in startup.sp
STEP_UP = 260e-6           # supply steps in supply_step.sp
STEP_DOWN = 560e-6
STEP_SETTLED = 3           # whole periods before the first step

# The ripple source starts at its low level, so the DC point sits 25 mV below
# the mean supply and the loop settles from that step for about 80 us.
RIPPLE_SKIP = 2


def rate_of(name, periods=PERIODS, skip=SKIP):
    return pulserate.record_rate(folder() / f"{name}.pulse", periods, skip)


@functools.cache
def run_log():
    return (folder() / "run.log").read_text(errors="replace")


def print_cpu():
    """ngspice's analysis time, summed over the 'rusage time' after each analysis."""
    found = re.findall(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)", run_log())
    if not found:
        raise pulserate.RecordError("run.log holds no analysis time: each analysis must be followed by 'rusage time'")
    print(f"cpu_s = {sum(map(float, found)):.1f}")


def function():
    ratios = {"ratio0p25": 0.25, "ratio1": 1.0, "ratio4": 4.0}
    rates = {name: rate_of(name) for name in ratios}
    for name, rate in rates.items():
        print(f"rate_{name}_hz = {rate:.6g}")
    errors = pulserate.tracking_error(rates, ratios, "ratio1")
    for name, error in errors.items():
        print(f"track_{name}_pct = {100 * error:.4f}")
    print(f"track_err_pct = {100 * abs(pulserate.worst(errors)[1]):.4f}")


LONG_PERIODS = 6
REFERENCE_PERIODS = 3


def long_run():
    rates = {"long": rate_of("long", LONG_PERIODS), "reference": rate_of("reference", REFERENCE_PERIODS)}
    for name, rate in rates.items():
        print(f"rate_{name}_hz = {rate:.6g}")
    error = pulserate.tracking_error(rates, {"long": 0.3, "reference": 1.0}, "reference")["long"]
    print(f"track_err_pct = {100 * abs(error):.4f}")


def ripple():
    quiet, rippled = rate_of("quiet", skip=RIPPLE_SKIP), rate_of("rippled", skip=RIPPLE_SKIP)
    print(f"rate_quiet_hz = {quiet:.6g}")
    print(f"rate_rippled_hz = {rippled:.6g}")
    print(f"shift_pct = {100 * abs(rippled / quiet - 1):.4f}")


def startup():
    times, volts = pulserate.read_record(folder() / "startup.pulse")
    edges = pulserate.rising_edges(times, volts)
    settled = pulserate.settle_time(edges, tolerance=0.02)
    print(f"final_rate_hz = {pulserate.rate(edges, 5, len(edges) - 6):.6g}")
    print(f"settle_ms = {1e3 * (settled - RAMP_END):.4f}")


def supply_step():
    record = folder() / "step.pulse"
    deviations = {}
    for name, start, stop in (("up", STEP_UP, STEP_DOWN), ("down", STEP_DOWN, None)):
        settled, deviations[name] = pulserate.record_period_deviation(record, STEP_SETTLED, start=start, stop=stop)
        print(f"dev_{name}_pct = {100 * deviations[name]:.4f}")
    print(f"settled_period_us = {1e6 * settled:.4f}")
    print(f"max_dev_pct = {100 * abs(pulserate.worst(deviations)[1]):.4f}")


def logged(name):
    """The last value printed under a name in the deck's log."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", run_log())
    if not found:
        raise pulserate.RecordError(f"run.log prints no value for {name}")
    return float(found[-1])


DAC_STEPS = ((3, 4), (7, 8), (15, 16))


def core_dc():
    ratios = {point_key(ratio, ib): ratio for ratio, ib in GRID}
    reference = point_key(1, 10e-9)
    currents = {key: logged(f"iout_{key}") for key in [*ratios, reference]}
    errors = pulserate.tracking_error(currents, ratios | {reference: 1}, reference)
    del errors[reference]
    for key, error in errors.items():
        print(f"err_{key}_pct = {100 * error:.4f}")
    print(f"track_err_pct = {100 * abs(pulserate.worst(errors)[1]):.4f}")

    codes = {code: logged(f"iout_code{code}") for code in (0, 31, *sum(DAC_STEPS, ()))}
    lsb = (codes[31] - codes[0]) / 31
    steps = {f"{low}_{high}": (codes[high] - codes[low]) / lsb - 1 for low, high in DAC_STEPS}
    for key, step in steps.items():
        print(f"dnl_{key}_lsb = {step:.4f}")
    print(f"dac_gain_code0 = {codes[0] / codes[15]:.5f}")
    print(f"dac_gain_code31 = {codes[31] / codes[15]:.5f}")
    print(f"dnl_lsb = {abs(pulserate.worst(steps)[1]):.4f}")


def comparator_delay():
    delays = [logged(f"delay_{ramp}_ns") for ramp in ("2p6n", "40n")]
    print(f"delay_ns = {max(delays):.3f}")


COSIM_WINDOW_CLKS = 16     # counter_cosim.sv
COSIM_STROBE_DELAY = 2     # clk edges from a window's last to its valid
BRIDGE_DELAY = 10e-9       # bridges and d_cosim together, with margin


def cosim_edges(name, threshold):
    times, volts = pulserate.read_record(folder() / f"cosim.{name}")
    return pulserate.crossings(times, volts, threshold)[0]


def cosim():
    logic = float(os.environ["SIGNOFF_VDD"]) / 2
    releases = cosim_edges("rst", logic)
    if len(releases) != 1:
        raise pulserate.RecordError(f"rst_n rises {len(releases)} times, not once")
    release = releases[0]
    clock = [time for time in cosim_edges("clk", logic) if time > release]
    if len(clock) < COSIM_WINDOW_CLKS + COSIM_STROBE_DELAY:
        raise pulserate.RecordError(f"record truncated: {len(clock)} clk edges after the release")
    window_end = clock[COSIM_WINDOW_CLKS - 1]
    strobe_edge = clock[COSIM_WINDOW_CLKS + COSIM_STROBE_DELAY - 1]

    strobes = cosim_edges("valid", 0.5)
    if len(strobes) != 1 or not strobe_edge < strobes[0] < strobe_edge + BRIDGE_DELAY:
        raise pulserate.RecordError(f"valid rose at {strobes} s, not once just after the clk edge at {strobe_edge:.9g} s")

    times, count = pulserate.read_record(folder() / "cosim.count")
    at = next((index for index, time in enumerate(times) if time > strobes[0] + BRIDGE_DELAY), None)
    if at is None:
        raise pulserate.RecordError("the record ends at the valid strobe")
    code = count[at]
    if abs(code - round(code)) > 1e-3:
        raise pulserate.RecordError(f"the code reads {code:.4f}, between two counts")

    times, volts = pulserate.read_record(folder() / "cosim.pulse")
    edges = pulserate.rising_edges(times, volts)
    pulses = [time for time in edges if release < time <= window_end]
    margin = min(abs(time - boundary) for time in edges for boundary in (release, window_end))
    print(f"pulses = {len(pulses)}")
    print(f"code = {round(code)}")
    print(f"miscount = {abs(round(code) - len(pulses))}")
    print(f"window_us = {1e6 * (window_end - release):.3f}")
    print(f"edge_margin_us = {1e6 * margin:.3f}")


BENCHES = {"function": function, "long_run": long_run, "ripple": ripple, "startup": startup,
           "supply_step": supply_step, "core_dc": core_dc, "cosim": cosim, "comparator_delay": comparator_delay,
           "noise": lambda: None, "power": lambda: None}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m onaratiopulse.benchpost {'|'.join(BENCHES)}")
    try:
        BENCHES[argv[1]]()
        print_cpu()
    except (pulserate.RecordError, OSError) as error:
        sys.exit(f"{argv[1]} post failed: {error}")


if __name__ == "__main__":
    main(sys.argv)
