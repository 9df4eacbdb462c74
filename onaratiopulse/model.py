# ------------------------------------------------------------------------------
# model.py             Rate, ratio error and noise of the channel
# ------------------------------------------------------------------------------
"""The channel as equations, with parameters fitted to block simulations.

    f    = 1 / (Q / Iout + Td)
    Q    = C_CINT * (VREF - VTH)
    Td   = td0 + qx / Iout
    Iout = Iref * (g0 + u * code) * (I_A / I_B) * G(I_A, I_B)

Td is the detection delay and the reset pulse.  Its qx / Iout part is a
charge per period: the comparator's overdrive on the ramp, which the ramp
must deliver past VTH, less the charge that the comparator's input takes
from CINT while it settles after each reset.  G is the translinear loop's
departure from the ideal ratio, tabulated over (I_A, I_B) and interpolated
in log current.

The relative output current noise has a flicker and a shot part,

    S(f) / Iout^2 = kf / f + 2 q nw / Iout,

and a window of length Tw averages it with |sin(pi f Tw) / (pi f Tw)|^2.
"""

import bisect
import json
import math
import random
from dataclasses import asdict, dataclass, field
from pathlib import Path

CHARGE = 1.602176634e-19   # C
FULL_SCALE = 4095          # window counter's code
WINDOW = 1280 / 32768      # s, 1280 periods of the 32.768 kHz clock
CODES = 32


class ParameterError(ValueError):
    """A parameter file that is missing, incomplete or not a model's."""


# ------------------------------------------------------------------------------
# parameters
# ------------------------------------------------------------------------------
@dataclass
class Parameters:
    corner: str
    iref: float                  # A, the bench's reference current
    c_cint: float                # F, every load on CINT
    vref: float                  # V, reset level
    vth: float                   # V, comparator threshold
    td0: float                   # s
    qx: float                    # C
    g0: float                    # I1 / Iref at code 0
    u: float                     # I1 / Iref per code
    code: int                    # code at which G was tabulated
    currents: list = field(default_factory=list)   # A, the table's I_A and I_B values
    gain_table: list = field(default_factory=list) # G[i_a][i_b], None outside the table
    kf: float = 0.0              # relative flicker coefficient
    nw: float = 1.0              # shot noise factor

    def check(self):
        scalars = ("iref", "c_cint", "vref", "vth", "td0", "qx", "g0", "u", "kf", "nw")
        for name in scalars:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ParameterError(f"parameter {name} is not a finite number: {value!r}")
        for name in ("iref", "c_cint", "vref", "g0", "u"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"parameter {name} must be positive: {getattr(self, name)!r}")
        if not self.vref > self.vth > 0:
            raise ParameterError(f"need VREF > VTH > 0, got {self.vref!r} and {self.vth!r}")
        size = len(self.currents)
        if size < 2 or sorted(self.currents) != self.currents or self.currents[0] <= 0:
            raise ParameterError("the gain table needs at least two rising positive currents")
        if len(self.gain_table) != size or any(len(row) != size for row in self.gain_table):
            raise ParameterError(f"the gain table is not {size} by {size}")
        for row in self.gain_table:
            for value in row:
                if value is not None and not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                    raise ParameterError(f"gain table entry {value!r} is not a positive number")
        return self


def save(parameters, path):
    parameters.check()
    Path(path).write_text(json.dumps(asdict(parameters), indent=1) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: not a parameter record")
    names = set(Parameters.__dataclass_fields__)
    if missing := sorted(names - set(data)):
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    if unknown := sorted(set(data) - names):
        raise ParameterError(f"{path}: unknown {', '.join(unknown)}")
    return Parameters(**data).check()


# ------------------------------------------------------------------------------
# equations
# ------------------------------------------------------------------------------
def charge(p):
    return p.c_cint * (p.vref - p.vth)


def dead_time(p, iout):
    return p.td0 + p.qx / iout


def trim_gain(p, code):
    return p.g0 + p.u * code


def loop_gain_error(p, ia, ib):
    """G(I_A, I_B), bilinear in (ln I_A, ln I_B) between table points."""
    logs = [math.log(current) for current in p.currents]
    x, y = math.log(ia), math.log(ib)
    if not (logs[0] <= x <= logs[-1] and logs[0] <= y <= logs[-1]):
        raise ValueError(f"I_A = {ia:.3g} A or I_B = {ib:.3g} A lies outside the gain table")
    i = min(bisect.bisect_right(logs, x), len(logs) - 1) - 1
    j = min(bisect.bisect_right(logs, y), len(logs) - 1) - 1
    corners = [p.gain_table[i][j], p.gain_table[i + 1][j], p.gain_table[i][j + 1], p.gain_table[i + 1][j + 1]]
    if None in corners:
        raise ValueError(f"I_A = {ia:.3g} A, I_B = {ib:.3g} A needs a table point that was not simulated")
    s = (x - logs[i]) / (logs[i + 1] - logs[i])
    t = (y - logs[j]) / (logs[j + 1] - logs[j])
    return ((1 - s) * (1 - t) * corners[0] + s * (1 - t) * corners[1]
            + (1 - s) * t * corners[2] + s * t * corners[3])


def output_current(p, ia, ib, code):
    return p.iref * trim_gain(p, code) * (ia / ib) * loop_gain_error(p, ia, ib)


def rate(p, ia, ib, code):
    iout = output_current(p, ia, ib, code)
    return 1 / (charge(p) / iout + dead_time(p, iout))


def ideal_rate(p, ratio):
    """F0 * ratio, F0 = Iref / (C_int * dV) with the design's 0.5 pC."""
    return p.iref / 0.5e-12 * ratio


def ratio_error(p, ia, ib, code):
    return rate(p, ia, ib, code) / ideal_rate(p, ia / ib) - 1


# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------
def relative_psd(p, frequency, iout):
    return p.kf / frequency + 2 * CHARGE * p.nw / iout


def relative_noise(p, iout, low=0.5, high=10.0, points=400):
    """RMS relative current noise between two frequencies (trapezoid in log f)."""
    step = math.log(high / low) / points
    frequencies = [low * math.exp(step * k) for k in range(points + 1)]
    values = [relative_psd(p, f, iout) * f for f in frequencies]
    area = step * (sum(values) - (values[0] + values[-1]) / 2)
    return math.sqrt(area)


def relative_noise_db(p, iout, low=0.5, high=10.0):
    return 20 * math.log10(relative_noise(p, iout, low, high))


# ------------------------------------------------------------------------------
# window codes
# ------------------------------------------------------------------------------
def window_code(count):
    return min(FULL_SCALE, max(0, count))


def window_codes(p, ia, ib, code, windows, seed=1, window=WINDOW):
    """Codes of successive windows with the output current noise.

    The noise is drawn per window from its PSD.  The flicker part is a sum of
    first-order processes, one per octave from 1 / (windows * window) up to
    1 / window, each of variance kf * ln 2, which sum to kf / f.  The shot part
    is white, of variance S / (2 * window) after the window's average.  The
    phase of the pulse train carries over from window to window, so each
    pulse lands in exactly one window.
    """
    generator = random.Random(seed)
    iout = output_current(p, ia, ib, code)
    mean = rate(p, ia, ib, code) * window

    bands = []
    low = 1 / (windows * window)
    while low < 1 / window:
        band_power = p.kf * math.log(2)
        decay = math.exp(-2 * math.pi * low * window)
        bands.append([generator.gauss(0, math.sqrt(band_power)), decay, math.sqrt(band_power * (1 - decay ** 2))])
        low *= 2
    shot = math.sqrt(2 * CHARGE * p.nw / iout / (2 * window))

    codes, phase = [], generator.random()
    for _ in range(windows):
        for band in bands:
            band[0] = band[1] * band[0] + generator.gauss(0, band[2])
        deviation = sum(band[0] for band in bands) + generator.gauss(0, shot)
        phase += mean * (1 + deviation)
        count = math.floor(phase)
        phase -= count
        codes.append(window_code(count))
    return codes


# ------------------------------------------------------------------------------
# fits
# ------------------------------------------------------------------------------
def fit_line(xs, ys):
    """Least-squares intercept and slope."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise ValueError("a line needs two or more points")
    n = len(xs)
    mean_x, mean_y = sum(xs) / n, sum(ys) / n
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise ValueError("the points share one x")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


def fit_trim(codes, currents, iref):
    """g0 and u from the core's output at ratio 1 against trim code."""
    return fit_line(codes, [current / iref for current in currents])


def fit_dead_time(currents, dead_times):
    """td0 and qx from the dead time at two or more currents (line in 1 / I)."""
    return fit_line([1 / current for current in currents], dead_times)


def fit_noise(frequencies, densities):
    """a and b of S = a / f + b, least squares weighted by 1 / S^2."""
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise ValueError("a spectrum needs two or more points")
    weights = [1 / density ** 2 for density in densities]
    saa = sum(w / f ** 2 for w, f in zip(weights, frequencies))
    sab = sum(w / f for w, f in zip(weights, frequencies))
    sbb = sum(weights)
    sya = sum(w * s / f for w, s, f in zip(weights, densities, frequencies))
    syb = sum(w * s for w, s in zip(weights, densities))
    determinant = saa * sbb - sab ** 2
    if determinant <= 0:
        raise ValueError("the spectrum cannot separate 1/f from white")
    return (sya * sbb - syb * sab) / determinant, (saa * syb - sab * sya) / determinant


def capacitance(frequency, admittance_imag):
    return abs(admittance_imag) / (2 * math.pi * frequency)


def mean_capacitance(voltages, capacitances):
    """Charge-weighted mean of C(V) over the swing (trapezoid)."""
    pairs = sorted(zip(voltages, capacitances))
    if len(pairs) < 2 or pairs[-1][0] == pairs[0][0]:
        raise ValueError("the swing needs two or more voltages")
    area = sum((v1 - v0) * (c0 + c1) / 2 for (v0, c0), (v1, c1) in zip(pairs, pairs[1:]))
    return area / (pairs[-1][0] - pairs[0][0])
