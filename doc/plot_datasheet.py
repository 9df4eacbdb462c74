#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_datasheet.py    Datasheet curves from bench runs and the model
# ------------------------------------------------------------------------------
"""python3 doc/plot_datasheet.py RUN TEMPERATURE_RUN OUTPUT

RUN is the output folder of the channel and model benches at tt, ss_cold and
ff_hot, TEMPERATURE_RUN that of the temperature bench at tt (both made by
`make datasheet-runs`). The plots go into OUTPUT.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import NullFormatter

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from onaratiopulse import channelsim, model, pulserate  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "0.1", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
IB = 10e-9


class PlotError(ValueError):
    """A run folder that lacks a figure the plots need."""


def figures(run, bench, corner):
    log = Path(run) / "spec" / bench / corner / "command.log"
    if not log.is_file():
        raise PlotError(f"{log}: no such log")
    return {name: float(value) for name, value in
            re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", log.read_text(errors="replace"))}


def figure(values, name, where):
    if name not in values:
        raise PlotError(f"{where} prints no {name}")
    return values[name]


def parameters(run, corner):
    return model.load(Path(run) / "spec" / "model" / corner / "model_parameters.json")


def log_points(low, high, count):
    return [low * (high / low) ** (k / (count - 1)) for k in range(count)]


def small(width=4.2, height=2.8):
    figure_, axis = plt.subplots(figsize=(width, height))
    axis.tick_params(labelsize=7)
    axis.grid(True, color="0.85", linewidth=0.5)
    return figure_, axis


def save(figure_, axis, path, columns=1):
    axis.xaxis.set_minor_formatter(NullFormatter())
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.legend(fontsize=6, frameon=False, ncol=columns)
    figure_.tight_layout()
    figure_.savefig(path, dpi=90)
    plt.close(figure_)


# ------------------------------------------------------------------------------
# plots
# ------------------------------------------------------------------------------
def rate_and_error(run, output):
    ratios = log_points(0.25, 4, 41)
    rate_figure, rate_axis = small()
    error_figure, error_axis = small()
    for corner in CORNERS:
        channel = figures(run, "channel", corner)
        code = int(figure(channel, "trim_code", f"channel at {corner}"))
        p = parameters(run, corner)
        colour = COLOURS[corner]
        rate_axis.plot(ratios, [model.rate(p, r * IB, IB, code) / 1e3 for r in ratios], color=colour,
                       linewidth=1, label=f"{corner} model, code {code}")
        error_axis.plot(ratios, [100 * model.ratio_error(p, r * IB, IB, code) for r in ratios], color=colour,
                        linewidth=1, label=f"{corner} model, I_B = 10 nA")
        points = [(ratio, ib, figure(channel, f"rate_{channelsim.point_key(ratio, ib)}_hz", f"channel at {corner}"))
                  for ratio, ib in channelsim.GRID]
        rate_axis.plot([r for r, _, _ in points], [f / 1e3 for _, _, f in points], "o", color=colour,
                       markersize=3, label=f"{corner} transistors")
        error_axis.plot([r for r, _, _ in points], [100 * (f / channelsim.ideal_rate(r) - 1) for r, _, f in points],
                        "o", color=colour, markersize=3, label=f"{corner} transistors, grid")
    for axis in (rate_axis, error_axis):
        axis.set_xscale("log")
        axis.set_xticks([0.25, 0.5, 1, 2, 4], ["0.25", "0.5", "1", "2", "4"])
        axis.set_xlabel("I_A / I_B", fontsize=8)
    rate_axis.set_yscale("log")
    rate_axis.set_yticks([5, 10, 20, 50, 100], ["5", "10", "20", "50", "100"])
    rate_axis.set_ylabel("rate (kHz)", fontsize=8)
    error_axis.set_ylabel("f / f_ideal - 1 (%)", fontsize=8)
    error_axis.axhline(5, color="0.5", linewidth=0.8, linestyle="--")
    error_axis.axhline(-5, color="0.5", linewidth=0.8, linestyle="--")
    error_axis.set_ylim(-6, 8)
    save(rate_figure, rate_axis, output / "rate_ratio.png")
    save(error_figure, error_axis, output / "error_ratio.png", columns=2)


def rate_and_code(run, output):
    axis_figure, axis = small()
    codes = list(range(model.CODES))
    for corner in CORNERS:
        p = parameters(run, corner)
        channel = figures(run, "channel", corner)
        axis.plot(codes, [model.rate(p, IB, IB, code) / 1e3 for code in codes], color=COLOURS[corner],
                  linewidth=1, label=f"{corner} model")
        trials = sorted((int(match[1]), value) for name, value in channel.items()
                        if (match := re.fullmatch(r"trim_code(\d+)_hz", name)))
        if not trials:
            raise PlotError(f"channel at {corner} prints no trim rates")
        axis.plot([c for c, _ in trials], [f / 1e3 for _, f in trials], "o", color=COLOURS[corner], markersize=3,
                  label=f"{corner} transistors")
    axis.axhline(20, color="0.5", linewidth=0.8, linestyle="--")
    axis.set_xlabel("trim code", fontsize=8)
    axis.set_ylabel("rate at ratio 1, I_B = 10 nA (kHz)", fontsize=8)
    save(axis_figure, axis, output / "rate_code.png")


def drift(temperature_run, output):
    axis_figure, axis = small()
    values = figures(temperature_run, "temperature", "tt")
    for ib, marker in ((2, "s"), (10, "o"), (100, "^")):
        temps = [0, 27, 70]
        drifts = [figure(values, f"drift_ib{ib}n_t0_pct", "temperature"), 0.0,
                  figure(values, f"drift_ib{ib}n_t70_pct", "temperature")]
        axis.plot(temps, drifts, marker=marker, markersize=3, linewidth=1, label=f"I_B = {ib} nA")
    axis.set_xlabel("temperature (C)", fontsize=8)
    axis.set_ylabel("rate change from 27 C (%)", fontsize=8)
    save(axis_figure, axis, output / "drift_temperature.png")


def noise(run, output):
    axis_figure, axis = small()
    p = parameters(run, "tt")
    folder = Path(run) / "spec" / "model" / "tt"
    core = figures(run, "model", "tt")
    for index, ib in enumerate((2e-9, 100e-9)):
        frequencies, densities = pulserate.read_record(folder / f"model_noise{index}.psd")
        iout = model.output_current(p, ib, ib, p.code)
        axis.loglog(frequencies, [(d / iout) ** 2 for d in densities], "o", markersize=3,
                    label=f".noise, I_A = I_B = {ib * 1e9:g} nA")
        kf = figure(core, f"noise_kf_ib{ib * 1e9:g}n", "model")
        nw = figure(core, f"noise_nw_ib{ib * 1e9:g}n", "model")
        axis.loglog(frequencies, [kf / f + 2 * model.CHARGE * nw / iout for f in frequencies], linewidth=1,
                    label=f"fit, I_B = {ib * 1e9:g} nA")
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("S_i / Iout^2 (1/Hz)", fontsize=8)
    save(axis_figure, axis, output / "noise_spectrum.png")


def main(arguments):
    if len(arguments) != 3:
        sys.exit(__doc__)
    run, temperature_run, output = (Path(argument) for argument in arguments)
    output.mkdir(parents=True, exist_ok=True)
    try:
        rate_and_error(run, output)
        rate_and_code(run, output)
        drift(temperature_run, output)
        noise(run, output)
    except (PlotError, model.ParameterError, ValueError) as error:
        sys.exit(f"datasheet plots failed: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
