# ------------------------------------------------------------------------------
# test_model.py        Channel model equations, fits and parameter files
# ------------------------------------------------------------------------------
import json
import math
from dataclasses import asdict, replace

import pytest

from onaratiopulse import model

NANO = 1e-9
CURRENTS = [1 * NANO, 10 * NANO, 100 * NANO]


def flat(**changes):
    """0.5 pC, no dead time, unity gain at code 15 and a flat loop: 20 kHz at ratio 1."""
    base = model.Parameters(corner="tt", iref=10 * NANO, c_cint=0.5e-12 / 0.3, vref=0.9, vth=0.6,
                            td0=0.0, qx=0.0, g0=0.85, u=0.01, code=15, currents=list(CURRENTS),
                            gain_table=[[1.0] * 3 for _ in range(3)])
    return replace(base, **changes)


# ------------------------------------------------------------------------------
# equations
# ------------------------------------------------------------------------------
def test_charge_and_rate_known_answer():
    p = flat()
    assert model.charge(p) == pytest.approx(0.5e-12, rel=1e-12)
    assert model.rate(p, 10 * NANO, 10 * NANO, 15) == pytest.approx(20e3, rel=1e-9)


def test_doubled_charge_halves_rate():
    p = flat(c_cint=1e-12 / 0.3)
    assert model.rate(p, 10 * NANO, 10 * NANO, 15) == pytest.approx(10e3, rel=1e-9)


def test_dead_time_adds_to_period():
    p = flat(td0=100 * NANO)
    assert model.rate(p, 10 * NANO, 10 * NANO, 15) == pytest.approx(1 / 50.1e-6, rel=1e-9)
    p = flat(td0=100 * NANO, qx=0.1e-15)
    assert model.dead_time(p, 10 * NANO) == pytest.approx(110 * NANO, rel=1e-9)


def test_ratio_direction():
    p = flat()
    assert model.rate(p, 40 * NANO, 10 * NANO, 15) == pytest.approx(80e3, rel=1e-9)
    assert model.rate(p, 10 * NANO, 40 * NANO, 15) == pytest.approx(5e3, rel=1e-9)


def test_trim_line():
    p = flat(g0=0.8125, u=1 / 64)
    assert model.trim_gain(p, 12) == pytest.approx(1.0)
    assert model.output_current(p, 10 * NANO, 10 * NANO, 0) == pytest.approx(8.125 * NANO)


def test_gain_table_axes_not_swapped():
    # G depends on I_A alone here, so swapping the axes moves the answer
    table = [[1.0 + 0.1 * i] * 3 for i in range(3)]
    p = flat(gain_table=table)
    assert model.loop_gain_error(p, 100 * NANO, 1 * NANO) == pytest.approx(1.2)
    assert model.loop_gain_error(p, 1 * NANO, 100 * NANO) == pytest.approx(1.0)
    assert model.loop_gain_error(p, math.sqrt(10) * NANO, 50 * NANO) == pytest.approx(1.05)


def test_gain_table_outside_and_holes():
    p = flat()
    with pytest.raises(ValueError):
        model.loop_gain_error(p, 0.5 * NANO, 10 * NANO)
    table = [[1.0] * 3 for _ in range(3)]
    table[2][0] = None
    p = flat(gain_table=table)
    with pytest.raises(ValueError):
        model.loop_gain_error(p, 50 * NANO, 2 * NANO)
    assert model.loop_gain_error(p, 2 * NANO, 50 * NANO) == pytest.approx(1.0)


def test_ratio_error_against_ideal():
    p = flat(g0=0.86)
    assert model.ratio_error(p, 20 * NANO, 10 * NANO, 15) == pytest.approx(0.01, rel=1e-9)


# ------------------------------------------------------------------------------
# noise and window codes
# ------------------------------------------------------------------------------
def test_flicker_noise_known_answer():
    p = flat(kf=1e-8, nw=0.0)
    expected = math.sqrt(1e-8 * math.log(20))
    assert model.relative_noise(p, 10 * NANO) == pytest.approx(expected, rel=1e-4)


def test_shot_noise_known_answer():
    p = flat(kf=0.0, nw=1.0)
    expected = math.sqrt(2 * model.CHARGE / (2 * NANO) * 9.5)
    assert model.relative_noise(p, 2 * NANO) == pytest.approx(expected, rel=1e-4)
    assert model.relative_noise_db(p, 2 * NANO) == pytest.approx(20 * math.log10(expected), abs=1e-3)


def test_window_codes_mean_and_saturation():
    p = flat(kf=0.0, nw=0.0)
    codes = model.window_codes(p, 40 * NANO, 10 * NANO, 15, windows=200, window=model.WINDOW)
    assert sum(codes) / len(codes) == pytest.approx(80e3 * model.WINDOW, abs=1)
    assert set(codes) <= {3125, 3126, 3124}
    high = model.window_codes(flat(g0=2.0), 100 * NANO, 10 * NANO, 15, windows=3)
    assert high == [4095, 4095, 4095]


def test_window_codes_spread_follows_noise():
    quiet = model.window_codes(flat(kf=0.0, nw=0.0), 40 * NANO, 10 * NANO, 15, windows=400)
    noisy = model.window_codes(flat(kf=1e-6, nw=0.0), 40 * NANO, 10 * NANO, 15, windows=400)
    spread = lambda codes: math.sqrt(sum((c - sum(codes) / len(codes)) ** 2 for c in codes) / len(codes))
    assert spread(quiet) < 0.6
    assert spread(noisy) > 2


# ------------------------------------------------------------------------------
# fits on records with known answers
# ------------------------------------------------------------------------------
def test_fit_trim_known_line():
    codes = list(range(32))
    currents = [10 * NANO * (0.8125 + code / 64) for code in codes]
    g0, u = model.fit_trim(codes, currents, 10 * NANO)
    assert g0 == pytest.approx(0.8125, rel=1e-9)
    assert u == pytest.approx(1 / 64, rel=1e-9)


def test_fit_dead_time_known_line():
    currents = [2.5 * NANO, 40 * NANO]
    td0, qx = model.fit_dead_time(currents, [90 * NANO - 0.1e-15 / current for current in currents])
    assert td0 == pytest.approx(90 * NANO, rel=1e-9)
    assert qx == pytest.approx(-0.1e-15, rel=1e-9)


def test_fit_noise_known_spectrum():
    frequencies = [0.5 * 10 ** (k / 10) for k in range(14)]
    densities = [3e-8 / f + 2e-10 for f in frequencies]
    a, b = model.fit_noise(frequencies, densities)
    assert a == pytest.approx(3e-8, rel=1e-6)
    assert b == pytest.approx(2e-10, rel=1e-6)


def test_mean_capacitance_linear():
    voltages = [0.9, 0.6, 0.75]
    capacitances = [1.7e-12, 1.6e-12, 1.65e-12]
    assert model.mean_capacitance(voltages, capacitances) == pytest.approx(1.65e-12)
    assert model.capacitance(1e3, -2 * math.pi * 1e3 * 1.6e-12) == pytest.approx(1.6e-12)


# ------------------------------------------------------------------------------
# parameter files
# ------------------------------------------------------------------------------
def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model_parameters.json"
    model.save(flat(td0=80 * NANO), path)
    assert model.load(path) == flat(td0=80 * NANO)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(model.ParameterError, match="no such"):
        model.load(tmp_path / "absent.json")


def test_garbled_parameter_file(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"corner": "tt", "iref": 1e-8,')
    with pytest.raises(model.ParameterError, match="not JSON"):
        model.load(path)


@pytest.mark.parametrize("change", [
    {"c_cint": None},
    {"c_cint": "1.6p"},
    {"vth": 1.0},
    {"g0": -0.8},
    {"gain_table": [[1.0, 1.0], [1.0, 1.0]]},
    {"gain_table": [[1.0, 1.0, "x"], [1.0] * 3, [1.0] * 3]},
    {"currents": [10 * NANO, 1 * NANO, 100 * NANO]},
])
def test_bad_parameter_values(tmp_path, change):
    path = tmp_path / "model_parameters.json"
    record = asdict(flat())
    record.update(change)
    path.write_text(json.dumps(record))
    with pytest.raises(model.ParameterError):
        model.load(path)


def test_missing_and_unknown_fields(tmp_path):
    path = tmp_path / "model_parameters.json"
    record = asdict(flat())
    del record["td0"]
    path.write_text(json.dumps(record))
    with pytest.raises(model.ParameterError, match="missing td0"):
        model.load(path)
    record = asdict(flat())
    record["tdo"] = 1e-9
    path.write_text(json.dumps(record))
    with pytest.raises(model.ParameterError, match="unknown tdo"):
        model.load(path)
