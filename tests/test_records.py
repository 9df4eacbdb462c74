# ------------------------------------------------------------------------------
# test_records.py      Model records: inputs, trim search, statistics
# ------------------------------------------------------------------------------
from dataclasses import replace

import pytest

from onaratiopulse import channelsim, model, records

NANO = 1e-9


def parameters(corner="tt", **changes):
    base = model.Parameters(corner=corner, iref=10 * NANO, c_cint=0.5e-12 / 0.3, vref=0.9, vth=0.6,
                            td0=0.0, qx=0.0, g0=52 / 64, u=1 / 64, code=15,
                            currents=[1 * NANO, 10 * NANO, 100 * NANO], gain_table=[[1.0] * 3 for _ in range(3)])
    return replace(base, **changes)


def write_model_run(folder, corners=records.CORNERS):
    for corner in corners:
        path = folder / "spec" / "model" / corner
        path.mkdir(parents=True)
        model.save(parameters(corner), path / "model_parameters.json")


def write_mismatch_run(folder, samples):
    for index, (low, high) in enumerate(samples, 1):
        path = folder / "spec" / "mismatch" / f"tt_sample_{index}"
        path.mkdir(parents=True)
        (path / "command.log").write_text(f"code0_hz = {low}\ncode31_hz = {high}\ntrim_code = 12\n")


def test_trim_search_finds_nominal_code():
    # 52 + 12 units give exactly Iref, so code 12 is exactly on target
    assert records.trimmed_code(parameters()) == 12
    assert records.trimmed_code(parameters(g0=50 / 64)) == 14


def test_trim_search_reports_out_of_range():
    code, inside = channelsim.choose_code(lambda code: 0.6 + 0.01 * code, 1.0)
    assert not inside
    assert code == 31
    code, inside = channelsim.choose_code(lambda code: 0.9 + 0.01 * code, 1.0)
    assert inside and code == 10


def test_linearity_of_ideal_model_is_flat():
    code, points, _, error = records.linearity(parameters())
    assert code == 12
    assert points > 100
    assert abs(error) < 1e-9


def test_linearity_finds_the_bent_corner():
    table = [[1.0, 1.0, 1.0], [1.0, 1.0, 1.0], [1.0, 1.0, 1.0]]
    table[2][1] = 1.03             # I_A = 100 nA against I_B = 10 nA reads 3% high
    _, _, (ratio, ib), error = records.linearity(parameters(gain_table=table))
    # the bump, spread bilinearly in log current, peaks near I_B = 16 nA at ratio 4
    assert ratio == pytest.approx(4)
    assert 10 * NANO < ib < 25 * NANO
    assert 0.01 < error < 0.03


def test_trim_statistics_with_no_spread(tmp_path):
    samples = [(16250.0, 25000.0), (16250.0, 25000.0), (16250.0 + 1e-9, 25000.0 + 1e-9)] * 4
    result = records.trim_statistics(parameters(), samples, count=50)
    assert result["in_range"] == 50
    assert result["residual_max"] < 1e-6


def test_model_run_needs_every_corner(tmp_path):
    write_model_run(tmp_path, corners=("tt", "ss_cold"))
    with pytest.raises(model.ParameterError, match="ff_hot"):
        records.corner_parameters(tmp_path)


def test_model_run_reads_every_corner(tmp_path):
    write_model_run(tmp_path)
    assert set(records.corner_parameters(tmp_path)) == set(records.CORNERS)


def test_mismatch_run_too_short(tmp_path):
    write_mismatch_run(tmp_path, [(16000.0, 25000.0)] * 3)
    with pytest.raises(records.RecordError, match="3 mismatch samples"):
        records.mismatch_gains(tmp_path)


def test_mismatch_run_garbled(tmp_path):
    write_mismatch_run(tmp_path, [(16000.0, 25000.0)] * 12)
    log = tmp_path / "spec" / "mismatch" / "tt_sample_5" / "command.log"
    log.write_text("code0_hz = 16000\ncode31_hz = 2.5e4x\n")
    with pytest.raises(records.RecordError, match="codes 0 and 31"):
        records.mismatch_gains(tmp_path)


def test_mismatch_run_order_kept(tmp_path):
    write_mismatch_run(tmp_path, [(16000.0 + index, 25000.0 - index) for index in range(12)])
    samples = records.mismatch_gains(tmp_path)
    assert all(low < high for low, high in samples)
    assert len(samples) == 12
