# ------------------------------------------------------------------------------
# test_pulserate.py    Pulse-rate estimator tests
# ------------------------------------------------------------------------------
import pytest

from onaratiopulse import pulserate

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def train(frequency, count, width=50e-9, edge=1e-9, high=1.2, start=3e-6):
    """A trapezoidal pulse train as (times, volts)."""
    times, volts = [0.0], [0.0]
    period = 1 / frequency
    for index in range(count):
        begin = start + index * period
        for time, volt in ((begin, 0.0), (begin + edge, high), (begin + edge + width, high), (begin + 2 * edge + width, 0.0)):
            times.append(time)
            volts.append(volt)
    times.append(start + count * period)
    volts.append(0.0)
    return times, volts


def write(path, times, volts):
    path.write_text("".join(f" {time:.12e}  {volt:.6e}\n" for time, volt in zip(times, volts)))
    return path


# known trains

def test_rate_of_known_train():
    edges = pulserate.rising_edges(*train(20e3, 8))
    assert pulserate.rate(edges, periods=5) == pytest.approx(20e3, rel=1e-9)


def test_ratio_of_two_trains():
    fast = pulserate.rate(pulserate.rising_edges(*train(80e3, 10)), periods=6)
    slow = pulserate.rate(pulserate.rising_edges(*train(20e3, 10)), periods=6)
    assert pulserate.ratio(fast, slow) == pytest.approx(4.0, rel=1e-6)
    assert pulserate.ratio(slow, fast) == pytest.approx(0.25, rel=1e-6)


def test_rising_edge_lands_mid_ramp():
    times, volts = train(10e3, 3, edge=10e-9, start=1e-6)
    edges = pulserate.rising_edges(times, volts)
    assert edges[0] == pytest.approx(1e-6 + 5e-9, abs=1e-12)


def test_record_file_round_trip(tmp_path):
    path = write(tmp_path / "pulse.txt", *train(40e3, 6))
    assert pulserate.record_rate(path, periods=4) == pytest.approx(40e3, rel=1e-9)


def test_tracking_error_and_reference():
    rates = {"r0.25": 5.1e3, "r1": 20e3, "r4": 78e3}
    ratios = {"r0.25": 0.25, "r1": 1.0, "r4": 4.0}
    errors = pulserate.tracking_error(rates, ratios, "r1")
    assert errors["r1"] == 0
    assert errors["r0.25"] == pytest.approx(0.02)
    assert errors["r4"] == pytest.approx(-0.025)


# swapped edges

def test_inverted_train_is_caught():
    times, volts = train(20e3, 6)
    with pytest.raises(pulserate.RecordError, match="swapped"):
        pulserate.rising_edges(times, [1.2 - volt for volt in volts])


def test_crossings_keep_rising_and_falling_apart():
    times, volts = train(20e3, 6)
    rising, falling = pulserate.crossings(times, volts, 0.6)
    assert len(rising) == len(falling) == 6
    assert all(0 < fall - rise < 100e-9 for rise, fall in zip(rising, falling))


# truncated, empty or garbled records

def test_truncated_record_fails():
    edges = pulserate.rising_edges(*train(20e3, 3))
    with pytest.raises(pulserate.RecordError, match="truncated"):
        pulserate.rate(edges, periods=5)


def test_flat_record_fails():
    with pytest.raises(pulserate.RecordError, match="no pulses"):
        pulserate.rising_edges([0, 1e-6, 2e-6], [0.0, 0.0, 0.01])


def test_empty_record_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(pulserate.RecordError, match="empty"):
        pulserate.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(pulserate.RecordError, match="no such record"):
        pulserate.read_record(tmp_path / "absent.txt")


def test_garbled_record_fails():
    with pytest.raises(pulserate.RecordError, match="not a number"):
        pulserate.read_record(CASES / "garbled_pulse.txt")


def test_backwards_time_fails():
    with pytest.raises(pulserate.RecordError, match="backwards"):
        pulserate.read_record(CASES / "backwards_pulse.txt")


def test_three_column_record_fails(tmp_path):
    path = tmp_path / "wide.txt"
    path.write_text("0 0 0\n1e-6 1.2 0\n")
    with pytest.raises(pulserate.RecordError, match="expected"):
        pulserate.read_record(path)


# worst value

@pytest.mark.parametrize("errors, expected", [
    ({"a": -0.03, "b": 0.02}, ("a", -0.03)),
    ({"b": 0.02, "a": -0.03}, ("a", -0.03)),
    ({"a": 0.01, "b": -0.04}, ("b", -0.04)),
    ({"b": -0.04, "a": 0.01}, ("b", -0.04)),
])
def test_worst_picks_largest_magnitude_in_either_order(errors, expected):
    assert pulserate.worst(errors) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        pulserate.worst({})


# settling

def edges_from_periods(periods, start=0.0):
    edges = [start]
    for period in periods:
        edges.append(edges[-1] + period)
    return edges


def test_settle_time_of_a_train_that_settles():
    periods = [80e-6, 60e-6, 52e-6] + [50e-6] * 10
    edges = edges_from_periods(periods)
    # The third period (52 us) is 4% long; the first within 2% is the fourth.
    assert pulserate.settle_time(edges) == pytest.approx(edges[4])


def test_settle_time_ignores_an_early_lucky_period():
    periods = [50e-6, 70e-6, 50e-6, 50e-6] + [50e-6] * 8
    edges = edges_from_periods(periods)
    assert pulserate.settle_time(edges) == pytest.approx(edges[3])


def test_settle_time_needs_enough_periods():
    with pytest.raises(pulserate.RecordError, match="truncated"):
        pulserate.settle_time(edges_from_periods([50e-6] * 5))


# dead time

def test_delays_pair_each_start_with_the_next_end():
    assert pulserate.delays([1.0, 5.0], [1.5, 5.25, 9.0]) == pytest.approx([0.5, 0.25])
    assert pulserate.delays([5.0, 1.0], [9.0, 5.25, 1.5]) == pytest.approx([0.25, 0.5])


def test_delays_without_any_end_fail():
    with pytest.raises(pulserate.RecordError):
        pulserate.delays([2.0], [1.0])


def test_nearest_delays_keep_their_sign():
    assert pulserate.nearest_delays([10.0, 20.0], [9.9, 20.3, 30.0]) == pytest.approx([-0.1, 0.3])
    assert pulserate.nearest_delays([20.0, 10.0], [30.0, 20.3, 9.9]) == pytest.approx([0.3, -0.1])


def test_nearest_delays_without_ends_fail():
    with pytest.raises(pulserate.RecordError):
        pulserate.nearest_delays([1.0], [])


def test_dead_time_of_a_known_record():
    # CINT falls through VTH at 10 us, PULSE rises 55 ns later and is high for 50 ns
    times = [0.0, 9.99e-6, 10.01e-6, 10.030e-6, 10.050e-6, 10.060e-6, 10.100e-6, 10.110e-6, 12e-6]
    cint = [0.9, 0.601, 0.599, 0.598, 0.597, 0.9, 0.9, 0.9, 0.9]
    vth = [0.6] * len(times)
    pulse = [0.0, 0.0, 0.0, 0.0, 0.0, 1.2, 1.2, 0.0, 0.0]
    detection, width = pulserate.dead_time(times, cint, vth, pulse, 0.6)
    assert detection == pytest.approx(55e-9, abs=0.5e-9)
    assert width == pytest.approx(50e-9, abs=0.5e-9)


# period deviation

def train_with_periods(periods, width=50e-9, edge=1e-9, high=1.2, start=3e-6):
    """A pulse train whose rising edges are spaced by the given periods."""
    times, volts = [0.0], [0.0]
    begin = start
    for period in [*periods, None]:
        for time, volt in ((begin, 0.0), (begin + edge, high), (begin + edge + width, high), (begin + 2 * edge + width, 0.0)):
            times.append(time)
            volts.append(volt)
        if period is not None:
            begin += period
    times.append(begin + 10e-6)
    volts.append(0.0)
    return times, volts


def test_one_long_period_returns_its_deviation():
    periods = [50e-6] * 4 + [51.5e-6] + [50e-6] * 3
    edges = pulserate.rising_edges(*train_with_periods(periods))
    settled, deviation = pulserate.period_deviation(edges, settled=3)
    assert settled == pytest.approx(50e-6, rel=1e-9)
    assert deviation == pytest.approx(0.03, abs=1e-6)


def test_doubled_period_reads_one_hundred_percent():
    edges = pulserate.rising_edges(*train_with_periods([50e-6] * 3 + [100e-6, 50e-6]))
    assert pulserate.period_deviation(edges, settled=2)[1] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("pair", [(51.5e-6, 47.5e-6), (47.5e-6, 51.5e-6)])
def test_unequal_pair_gives_the_larger_in_either_order(pair):
    edges = pulserate.rising_edges(*train_with_periods([50e-6] * 3 + list(pair) + [50e-6]))
    assert pulserate.period_deviation(edges, settled=3)[1] == pytest.approx(-0.05, abs=1e-6)


def test_window_keeps_only_periods_that_end_inside_it():
    periods = [50e-6] * 3 + [55e-6, 50e-6, 49e-6, 50e-6]
    edges = pulserate.rising_edges(*train_with_periods(periods))
    deviation = pulserate.period_deviation(edges, settled=3, start=edges[4] + 1e-6)[1]
    assert deviation == pytest.approx(-0.02, abs=1e-6)
    deviation = pulserate.period_deviation(edges, settled=3, stop=edges[5])[1]
    assert deviation == pytest.approx(0.10, abs=1e-6)


def test_period_deviation_of_a_record_file(tmp_path):
    path = write(tmp_path / "step.pulse", *train_with_periods([50e-6] * 3 + [49e-6, 50e-6]))
    assert pulserate.record_period_deviation(path, settled=3)[1] == pytest.approx(-0.02, abs=1e-6)


def test_period_deviation_of_a_garbled_record_fails():
    with pytest.raises(pulserate.RecordError, match="not a number"):
        pulserate.record_period_deviation(CASES / "garbled_pulse.txt", settled=2)


def test_period_deviation_without_a_later_period_fails():
    edges = pulserate.rising_edges(*train_with_periods([50e-6] * 3))
    with pytest.raises(pulserate.RecordError, match="truncated"):
        pulserate.period_deviation(edges, settled=3)


def test_period_deviation_with_an_empty_window_fails():
    edges = pulserate.rising_edges(*train_with_periods([50e-6] * 5))
    with pytest.raises(pulserate.RecordError, match="window"):
        pulserate.period_deviation(edges, settled=2, start=edges[-1])


def test_settled_periods_must_end_before_the_window():
    edges = pulserate.rising_edges(*train_with_periods([50e-6] * 6))
    with pytest.raises(pulserate.RecordError, match="settled"):
        pulserate.period_deviation(edges, settled=3, start=edges[2] + 1e-6)


def test_period_deviation_of_edges_out_of_order_fails():
    with pytest.raises(pulserate.RecordError, match="order"):
        pulserate.period_deviation([0.0, 50e-6, 100e-6, 90e-6, 150e-6], settled=2)


# ------------------------------------------------------------------------------
# settling after the reset
# ------------------------------------------------------------------------------
def reset_record(extra_drop, slope=-1e3, period=20e-6, step=10e-9, periods=3):
    """CINT ramps at slope, resets to 0.9 V while PULSE is high for 50 ns, and
    drops a further extra_drop within 200 ns of each reset."""
    points, high_points = round(period / step), round(50e-9 / step)
    times, cint, pulse = [], [], []
    for index in range(periods * points):
        phase = index % points
        after = max(phase - high_points, 0) * step
        settle = extra_drop * min(after / 200e-9, 1.0)
        times.append(index * step)
        cint.append(0.9 if phase < high_points else 0.9 + slope * after + settle)
        pulse.append(1.2 if phase < high_points else 0.0)
    return times, cint, pulse


def test_settling_step_known():
    # PULSE crosses 0.6 V 5 ns before the ramp starts
    times, cint, pulse = reset_record(-6e-3)
    step = pulserate.settling_step(times, cint, pulse, 0.6, -1e3, 1e-6)
    assert step == pytest.approx(-6e-3 + 5e-9 * 1e3, rel=1e-3)


def test_settling_step_sign_and_ramp():
    # A rise after the reset reads positive, and a slope given twice too steep
    # shows up. PULSE falls 5 ns before the ramp starts, so 5 ns of ramp is
    # missing from each window.
    times, cint, pulse = reset_record(+3e-3)
    assert pulserate.settling_step(times, cint, pulse, 0.6, -1e3, 1e-6) == pytest.approx(3e-3 + 5e-6, rel=1e-3)
    assert pulserate.settling_step(times, cint, pulse, 0.6, -2e3, 1e-6) == pytest.approx(4e-3 + 5e-6, rel=1e-3)


def test_settling_step_needs_a_reset():
    times = [index * 1e-8 for index in range(100)]
    with pytest.raises(pulserate.RecordError):
        pulserate.settling_step(times, [0.9] * 100, [0.0] * 100, 0.6, -1e3, 1e-6)
