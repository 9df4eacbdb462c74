# ------------------------------------------------------------------------------
# driftsummary.py      Drift of trimmed samples, from one run
# ------------------------------------------------------------------------------
"""Code and drift of every seeded sample that the trimmed_drift bench ran.

    python3 -m onaratiopulse.driftsummary RUN SAMPLES

RUN is the --out folder of 'signoff sim ... trimmed_drift --samples SAMPLES',
which holds spec/trimmed_drift/CORNER_sample_K/command.log for K = 1 to
SAMPLES.  The exit status is 1 unless every sample completed.
"""

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

BENCH = "trimmed_drift"
CORNER = "tt"
TEMPS = (0, 70)
FIGURES = ("trim_code", *(f"drift_t{temp}_pct" for temp in TEMPS), "drift_pct")
CODES = range(32)


class SummaryError(ValueError):
    """A run folder with no run of the bench, or too few samples to summarise."""


@dataclass
class Sample:
    number: int
    figures: dict = field(default_factory=dict)
    failure: str = ""

    @property
    def completed(self):
        return not self.failure


def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "empty log"


def read_sample(folder, number, bench=BENCH, names=FIGURES):
    """One sample's figures, or the reason it has none."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        return Sample(number, failure=f"no log ({log})")
    text = log.read_text(errors="replace")
    if stopped := re.search(rf"(?m)^{bench} bench failed: (.*)$", text):
        return Sample(number, failure=stopped[1].strip())

    figures, faults = {}, []
    for name in names:
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*(.*?)\s*$", text)
        if len(found) != 1:
            faults.append(f"{name} printed {len(found)} times" if found else f"no {name}")
            continue
        try:
            value = float(found[0])
        except ValueError:
            faults.append(f"{name} is not a number ({found[0][:40]!r})")
            continue
        if not math.isfinite(value):
            faults.append(f"{name} is not finite")
            continue
        figures[name] = value

    code = figures.get("trim_code")
    if code is not None and (code != int(code) or int(code) not in CODES):
        faults.append(f"trim_code {code:g} is not a code of the DAC")
    if faults:
        return Sample(number, figures, f"{', '.join(faults)} (last line: {last_line(text)})")
    figures["trim_code"] = int(code)
    return Sample(number, figures)


def read_run(run, count, corner=CORNER, bench=BENCH, names=FIGURES):
    """Every sample from 1 to count; a sample with no folder counts as failed."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise SummaryError(f"{folder}: no {bench} run")
    return [read_sample(folder / f"{corner}_sample_{number}", number, bench, names) for number in range(1, count + 1)]


def worst(samples):
    """The completed sample with the largest drift, or None."""
    done = [sample for sample in samples if sample.completed]
    return max(done, key=lambda sample: sample.figures["drift_pct"]) if done else None


def report(samples, corner=CORNER):
    done = [sample for sample in samples if sample.completed]
    heads = ["sample", "code", *(f"{temp} C, %" for temp in TEMPS), "drift, %"]
    lines = [f"trimmed drift at {corner}, trimmed at 27 C, ratio 1, I_B = 10 nA", "  ".join(f"{head:>9}" for head in heads)]
    for sample in samples:
        if sample.completed:
            values = [sample.figures[f"drift_t{temp}_pct"] for temp in TEMPS]
            cells = [f"{sample.number:>9}", f"{sample.figures['trim_code']:>9}", *(f"{value:>+9.4f}" for value in values),
                     f"{sample.figures['drift_pct']:>9.4f}"]
            lines.append("  ".join(cells))
        else:
            lines.append(f"{sample.number:>9}  {'failed':>9}  {sample.failure}")

    lines.append(f"completed: {len(done)} of {len(samples)}")
    if failed := [str(sample.number) for sample in samples if not sample.completed]:
        lines.append(f"failed: samples {', '.join(failed)}")
    if top := worst(samples):
        lines.append(f"worst drift: {top.figures['drift_pct']:.4f}% (sample {top.number}, code {top.figures['trim_code']})")
    else:
        lines.append("worst drift: none, no sample completed")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 2 or not arguments[1].isdigit() or int(arguments[1]) < 1:
        sys.exit(__doc__)
    try:
        samples = read_run(arguments[0], int(arguments[1]))
    except (SummaryError, OSError) as error:
        sys.exit(f"trimmed drift summary failed: {error}")
    print(report(samples))
    sys.exit(0 if all(sample.completed for sample in samples) else 1)


if __name__ == "__main__":
    main(sys.argv[1:])
