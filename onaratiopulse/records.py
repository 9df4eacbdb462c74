# ------------------------------------------------------------------------------
# records.py           Long records on the model
# ------------------------------------------------------------------------------
"""Records too long for transistors, run on the model's fitted parameters.

    python3 -m onaratiopulse.records MODEL_RUN MISMATCH_RUN OUTPUT

MODEL_RUN is the output folder of the model bench at the three corners,
MISMATCH_RUN that of the 30-sample mismatch bench at typical; each holds
spec/BENCH/RUN/ as signoff leaves it.  OUTPUT
receives the reStructuredText record and the code histogram's plot.
"""

import math
import random
import re
import statistics
import sys
from pathlib import Path

from . import channelsim, model

CORNERS = ("tt", "ss_cold", "ff_hot")
LOW, HIGH = 2e-9, 100e-9
TRIM_POINT = (1.0, 10e-9)
INSTANCES = 1000
WINDOWS = 2000
HISTOGRAM_RATIOS = (0.25, 1.0, 4.0)


class RecordError(ValueError):
    """A run folder that lacks what a record needs."""


# ------------------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------------------
def corner_parameters(run):
    """The model's parameters at every corner, from one model bench run."""
    found = {}
    for corner in CORNERS:
        path = Path(run) / "spec" / "model" / corner / "model_parameters.json"
        found[corner] = model.load(path)
        if found[corner].corner != corner:
            raise RecordError(f"{path}: holds corner {found[corner].corner}")
    return found


def mismatch_gains(run):
    """(rate at code 0, rate at code 31) of every sample of a mismatch run."""
    samples = []
    for log in sorted(Path(run).glob("spec/mismatch/*/command.log")):
        text = log.read_text(errors="replace")
        low = re.search(r"(?m)^code0_hz = ([-+0-9.eE]+)\s*$", text)
        high = re.search(r"(?m)^code31_hz = ([-+0-9.eE]+)\s*$", text)
        if not (low and high):
            raise RecordError(f"{log}: no rates at codes 0 and 31")
        samples.append((float(low[1]), float(high[1])))
    if len(samples) < 10:
        raise RecordError(f"{run}: {len(samples)} mismatch samples, 10 or more needed")
    return samples


# ------------------------------------------------------------------------------
# trim on the model, by the channel's own search
# ------------------------------------------------------------------------------
def trimmed_code(p):
    ratio, ib = TRIM_POINT
    return channelsim.choose_code(lambda code: model.rate(p, ratio * ib, ib, code), model.ideal_rate(p, ratio))[0]


# ------------------------------------------------------------------------------
# records
# ------------------------------------------------------------------------------
def log_points(low, high, count):
    return [low * (high / low) ** (k / (count - 1)) for k in range(count)]


def linearity(p, ratios=17, currents=12):
    """Worst ratio error after trim over ratios 0.25 to 4 and I_B 2 to 100 nA."""
    code = trimmed_code(p)
    errors = {}
    for ratio in log_points(0.25, 4, ratios):
        for ib in log_points(LOW, HIGH, currents):
            ia = ratio * ib
            if LOW * (1 - 1e-9) <= ia <= HIGH * (1 + 1e-9):
                errors[(ratio, ib)] = model.ratio_error(p, min(max(ia, LOW), HIGH), ib, code)
    worst = max(errors, key=lambda key: abs(errors[key]))
    return code, len(errors), worst, errors[worst]


def trim_statistics(p, samples, count=INSTANCES, seed=1):
    """In-range share and residuals of `count` model instances.

    Each instance's gains at codes 0 and 31 are scaled by a pair drawn from a
    normal distribution with the mean-relative spread and correlation of the
    mismatch samples, and the product's trim search is run on it.
    """
    low = [sample[0] for sample in samples]
    high = [sample[1] for sample in samples]
    spread_low = statistics.stdev(low) / statistics.mean(low)
    spread_high = statistics.stdev(high) / statistics.mean(high)
    correlation = statistics.correlation(low, high)
    generator = random.Random(seed)
    ratio, ib = TRIM_POINT
    target = model.ideal_rate(p, ratio)
    gain_low, gain_high = model.trim_gain(p, 0), model.trim_gain(p, model.CODES - 1)
    in_range, residuals = 0, []
    for _ in range(count):
        first = generator.gauss(0, 1)
        second = correlation * first + math.sqrt(max(0.0, 1 - correlation ** 2)) * generator.gauss(0, 1)
        low_i = gain_low * (1 + spread_low * first)
        high_i = gain_high * (1 + spread_high * second)
        step = (high_i - low_i) / (model.CODES - 1)
        instance = model.Parameters(**{**p.__dict__, "g0": low_i, "u": step})
        code, inside = channelsim.choose_code(lambda c: model.rate(instance, ratio * ib, ib, c), target)
        in_range += inside
        residuals.append(abs(model.rate(instance, ratio * ib, ib, code) / target - 1))
    residuals.sort()
    return {"samples": len(samples), "spread_low": spread_low, "spread_high": spread_high,
            "correlation": correlation, "in_range": in_range, "count": count,
            "residual_max": residuals[-1], "residual_p99": residuals[int(0.99 * count) - 1],
            "over_limit": sum(residual > 0.01 for residual in residuals)}


def histograms(p, code, windows=WINDOWS, seed=1):
    ib = TRIM_POINT[1]
    return {ratio: model.window_codes(p, ratio * ib, ib, code, windows, seed=seed + index)
            for index, ratio in enumerate(HISTOGRAM_RATIOS)}


# ------------------------------------------------------------------------------
# output
# ------------------------------------------------------------------------------
def plot_histograms(codes, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator

    figure, axes = plt.subplots(1, len(codes), figsize=(9, 2.6))
    for axis, (ratio, values) in zip(axes, codes.items()):
        low, high = min(values), max(values)
        axis.hist(values, bins=range(low, high + 2), color="0.3", align="left")
        axis.set_title(f"ratio {ratio:g}", fontsize=9)
        axis.set_xlabel("code", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.xaxis.set_major_locator(MaxNLocator(integer=True, nbins=5))
    axes[0].set_ylabel("windows", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def write(model_run, mismatch_run, output):
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    parameters = corner_parameters(model_run)
    samples = mismatch_gains(mismatch_run)
    lines = [".. Generated by onaratiopulse/records.py (make model-records) from the model",
             f".. bench run in {model_run} and the mismatch run in {mismatch_run}. Do not edit.", "",
             "Model records", "=============", "",
             "Every figure below comes from the model, with its parameters fitted by the model bench",
             "at each corner. The trim statistics take the spread of the 30-sample mismatch run",
             "(schematic core, typical). G was tabulated at code 15 and is used at every code.", "",
             "1. Linearity after trim", "-----------------------", "",
             "The trim code is chosen on the model at ratio 1, I_B = 10 nA. The grid holds 17 ratios",
             "from 0.25 to 4 and 12 values of I_B from 2 to 100 nA, with I_A inside 2 to 100 nA.", "",
             "=========  ====  ======  ===================  ===========  =========",
             "Corner     Code  Points  Worst point          Error (%)    Limit",
             "=========  ====  ======  ===================  ===========  ========="]
    failures = []
    for corner, p in parameters.items():
        code, points, (ratio, ib), error = linearity(p)
        status = "met" if abs(error) <= 0.05 else "missed"
        if status == "missed":
            failures.append(f"linearity at {corner}")
        point = f"r {ratio:5.3f}, {1e9 * ib:5.1f} nA"
        lines.append(f"{corner:<9}  {code:>4}  {points:>6}  {point:<19}  {100 * error:>+11.3f}  5 % {status}")
    lines += ["=========  ====  ======  ===================  ===========  =========", ""]

    statistics_ = trim_statistics(parameters["tt"], samples)
    lines += ["2. Trim statistics", "------------------", "",
              f"The {statistics_['samples']} mismatch samples give a spread of "
              f"{100 * statistics_['spread_low']:.2f} % at code 0 and {100 * statistics_['spread_high']:.2f} % "
              f"at code 31, correlated by {statistics_['correlation']:.3f}. Over {statistics_['count']} model "
              f"instances at typical, {statistics_['in_range']} lie within the trim range, the largest residual is "
              f"{100 * statistics_['residual_max']:.3f} %, the 99th percentile {100 * statistics_['residual_p99']:.3f} %, "
              f"and {statistics_['over_limit']} instances exceed the 1 % residual limit.", ""]
    if statistics_["in_range"] < statistics_["count"]:
        failures.append("trim range")
    if statistics_["over_limit"]:
        failures.append("trim residual")

    code = trimmed_code(parameters["tt"])
    codes = histograms(parameters["tt"], code)
    plot_histograms(codes, output / "code_histogram.png")
    lines += ["3. Window codes with noise", "--------------------------", "",
              f"Typical corner, I_B = 10 nA, trim code {code}, {WINDOWS} windows of 1280 clock cycles each.", "",
              "=====  =======  =========  ====  ====",
              "Ratio  Mean     Std. dev.  Min   Max",
              "=====  =======  =========  ====  ===="]
    for ratio, values in codes.items():
        lines.append(f"{ratio:<5g}  {statistics.mean(values):7.1f}  {statistics.pstdev(values):9.2f}  "
                     f"{min(values):>4}  {max(values):>4}")
    lines += ["=====  =======  =========  ====  ====", ""]
    lines += ["4. Misses", "---------", "", (", ".join(failures) if failures else "None.") + ""]
    (output / "model_records.rst").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return not failures


def main(arguments):
    if len(arguments) != 3:
        sys.exit(__doc__)
    try:
        passed = write(*arguments)
    except (RecordError, model.ParameterError, ValueError) as error:
        sys.exit(f"model records failed: {error}")
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main(sys.argv[1:])
