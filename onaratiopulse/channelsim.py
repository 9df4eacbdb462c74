# ------------------------------------------------------------------------------
# channelsim.py        Whole-channel transients and the trim search
# ------------------------------------------------------------------------------
"""Rates of the whole channel on transistors, for the command benches."""

from . import pulserate, spicerun

IREF = 10e-9               # A, the bench source
F0 = 20e3                  # Iref / (C_int * dV) at ratio 1, Hz
PERIODS = 2                # whole periods measured in every run
SKIP = 0                   # the run starts at its DC point with CINT at VREF
MAX_STEP = 200e-9
TESTBENCH = spicerun.ROOT / "benches" / "channel_tb.spice"

GRID = [(0.25, 8e-9), (0.25, 100e-9), (0.5, 10e-9), (1, 2e-9), (1, 100e-9), (2, 10e-9), (4, 2e-9), (4, 25e-9)]
TYPICAL_POINTS = [(0.5, 10e-9), (2, 10e-9)]


def point_key(ratio, ib):
    """Name of a grid point in printed figures, such as r0p25_ib8n."""
    return f"r{ratio:g}_ib{ib * 1e9:g}n".replace(".", "p")


def ideal_rate(ratio):
    return F0 * ratio


def trim_gain(code):
    """Nominal I1 / Iref of a trim code: 46 fixed units and the code's units over 58 reference units."""
    return (46 + code) / 58


def stop_time(ratio, code, margin=0.8):
    """Long enough for SKIP + PERIODS + 1 edges with the rate 20% below nominal."""
    period = 1 / (ideal_rate(ratio) * trim_gain(code) * margin)
    return (SKIP + PERIODS + 1.3) * period


PROBES = ("cint", "vth")

# The operating point starts with gmin stepping and skips plain Newton, which
# never converged from the all-zero guess on this deck. After its failed pass,
# gmin stepping, source stepping and the transient op all ended in NaN for a
# mismatch draw at 0 C (seed 6, code 14) that gmin stepping alone solves. Only
# the search changes, not the operating point it finds.
START = ".option noopiter"


def channel_deck(ratio, ib, code, record, temp=None):
    conditions = spicerun.corner()
    ia = ratio * ib
    temperature = f"option temp={temp}" if temp is not None else ""
    probes = "\n".join(f"wrdata {record}.{net} v(xdut.{net})" for net in PROBES)
    return f"""
.include "{TESTBENCH}"
.param ia={ia:.6g} ib={ib:.6g} code={code}
VDDSRC   supply    0  {{vdd}}
VREFSRC  vref_src  0  {{vref}}
XDUT     vdd vss vref iref pda pdb trim4 trim3 trim2 trim1 trim0 pulse channel
CPULSE   pulse   vss  50f
.ic v(xdut.cint)={conditions['vref']}
{START}
.control
{temperature}
tran 100n {stop_time(ratio, code):.6g} 0 {MAX_STEP:.3g}
wrdata {record} v(pulse)
{probes}
.endc
"""


def channel_rate(ratio, ib, code, name, temp=None, schematic=False):
    """Mean rate of one transient over PERIODS whole periods."""
    record = f"{name}.pulse"
    spicerun.simulate(name, channel_deck(ratio, ib, code, record, temp), schematic=schematic)
    return pulserate.record_rate(spicerun.run_folder() / record, PERIODS, SKIP)


def dead_time_parts(name):
    """Detection delay and pulse width of one recorded run, in seconds."""
    folder = spicerun.run_folder()
    times, pulse = pulserate.read_record(folder / f"{name}.pulse")
    cint, vth = (pulserate.read_record(folder / f"{name}.pulse.{net}")[1] for net in PROBES)
    return pulserate.dead_time(times, cint, vth, pulse, spicerun.corner()["vdd"] / 2)


def relative_error(rate, ratio):
    return rate / ideal_rate(ratio) - 1


def choose_code(rate_at, target):
    """The trim search: interpolate between codes 0 and 31, then keep the best
    of the interpolated code and its two neighbours.

    Returns the chosen code and whether the target lies between the rates at
    codes 0 and 31.
    """
    low, high = rate_at(0), rate_at(31)
    guess = round(31 * (target - low) / (high - low)) if high != low else 15
    guess = min(30, max(1, guess))
    chosen = min((guess - 1, guess, guess + 1), key=lambda code: abs(rate_at(code) / target - 1))
    return chosen, low <= target <= high


def trim_search(name="trim", ratio=1, ib=10e-9, temp=None, schematic=False):
    """Five runs: codes 0 and 31, the interpolated code and its two neighbours.

    Returns the chosen code, the rate at every simulated code, and whether the
    ideal rate lies between the rates at codes 0 and 31.
    """
    rates = {}

    def at(code):
        if code not in rates:
            rates[code] = channel_rate(ratio, ib, code, f"{name}_code{code}", temp, schematic)
        return rates[code]

    chosen, in_range = choose_code(at, ideal_rate(ratio))
    return chosen, rates, in_range
