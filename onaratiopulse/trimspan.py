# ------------------------------------------------------------------------------
# trimspan.py          Trim span of seeded samples at one corner
# ------------------------------------------------------------------------------
"""Samples in range, worst residual and the headroom of the trim span.

    python3 -m onaratiopulse.trimspan RUN CORNER SAMPLES

RUN is the --out folder of 'signoff sim ... mismatch --corner CORNER --samples
SAMPLES'.  At each end code the rate of every sample is taken relative to the
ideal rate; the headroom is the mean distance of that end beyond the ideal
rate, in units of the spread of the samples with a reference copy's own spread
added.  The exit status is 1 unless every sample completed.
"""

import statistics
import sys

from . import channelsim
from .driftsummary import SummaryError, read_run

BENCH = "mismatch"
END_CODES = (0, 31)
FIGURES = ("trim_code", "in_range", "residual_pct", *(f"code{code}_hz" for code in END_CODES))
COPY_SPREAD = 0.005        # sigma of one reference copy, relative


def end_headroom(samples, code):
    """Mean headroom beyond the ideal rate at one end code, the spread of the
    samples there (both relative) and the headroom in sigma."""
    offsets = [sample.figures[f"code{code}_hz"] / channelsim.ideal_rate(1) - 1 for sample in samples]
    if len(offsets) < 2:
        raise SummaryError("a spread needs at least two completed samples")
    mean = statistics.fmean(offsets)
    headroom = mean if code == max(END_CODES) else -mean
    spread = statistics.stdev(offsets)
    return headroom, spread, headroom / (spread ** 2 + COPY_SPREAD ** 2) ** 0.5


def summary(samples):
    """The figures of a corner: in range, worst residual and the narrower end."""
    done = [sample for sample in samples if sample.completed]
    ends = {code: end_headroom(done, code) for code in END_CODES}
    code = min(ends, key=lambda end: ends[end][2])
    return {"in_range": sum(int(sample.figures["in_range"]) for sample in done),
            "residual_pct": max(sample.figures["residual_pct"] for sample in done),
            "end_code": code, "headroom_pct": 100 * ends[code][0], "spread_pct": 100 * ends[code][1],
            "headroom_sigma": ends[code][2]}


def report(samples, corner):
    lines = [f"trim span at {corner}, ratio 1, I_B = 10 nA, reference copy spread {100 * COPY_SPREAD:g}%"]
    for sample in samples:
        if sample.completed:
            lines.append(f"  sample {sample.number:>3}  code {sample.figures['trim_code']:>2}  "
                         f"residual {sample.figures['residual_pct']:.3f}%")
        else:
            lines.append(f"  sample {sample.number:>3}  failed  {sample.failure}")
    done = [sample for sample in samples if sample.completed]
    lines.append(f"completed: {len(done)} of {len(samples)}")
    if len(done) > 1:
        figures = summary(samples)
        lines += [f"in range: {figures['in_range']} of {len(done)}",
                  f"worst residual: {figures['residual_pct']:.3f}%",
                  f"narrower end: code {figures['end_code']}, {figures['headroom_pct']:.2f}% beyond the ideal rate, "
                  f"spread {figures['spread_pct']:.2f}%, headroom {figures['headroom_sigma']:.2f} sigma"]
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 3 or not arguments[2].isdigit() or int(arguments[2]) < 2:
        sys.exit(__doc__)
    run, corner, count = arguments[0], arguments[1], int(arguments[2])
    try:
        samples = read_run(run, count, corner, BENCH, FIGURES)
        text = report(samples, corner)
    except (SummaryError, OSError) as error:
        sys.exit(f"trim span summary failed: {error}")
    print(text)
    sys.exit(0 if all(sample.completed for sample in samples) else 1)


if __name__ == "__main__":
    main(sys.argv[1:])
