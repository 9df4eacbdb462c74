# ------------------------------------------------------------------------------
# test_driftsummary.py Summary of the trimmed drift samples
# ------------------------------------------------------------------------------
import pytest

from onaratiopulse import driftsummary

COMPLETE = "trim_code = {code}\ndrift_t0_pct = {cold}\ndrift_t70_pct = {hot}\ndrift_pct = {worst}\ncpu_s = 80.0\n"


def write_sample(run, number, text):
    folder = run / "spec" / "trimmed_drift" / f"tt_sample_{number}"
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "command.log").write_text(text)


def write_run(run, logs):
    for number, text in enumerate(logs, 1):
        write_sample(run, number, text)


def summary(run, count, capsys):
    with pytest.raises(SystemExit) as stop:
        driftsummary.main([str(run), str(count)])
    return stop.value.code, capsys.readouterr().out


def test_known_samples(tmp_path, capsys):
    write_run(tmp_path, [COMPLETE.format(code=10, cold=-0.3005, hot=0.3913, worst=0.3913),
                         COMPLETE.format(code=14, cold=0.1279, hot=-0.2668, worst=0.2668),
                         COMPLETE.format(code=10, cold=-0.4204, hot=0.5673, worst=0.5673)])
    samples = driftsummary.read_run(tmp_path, 3)
    assert [sample.figures["trim_code"] for sample in samples] == [10, 14, 10]
    assert driftsummary.worst(samples).number == 3

    status, out = summary(tmp_path, 3, capsys)
    assert status == 0
    assert "completed: 3 of 3" in out
    assert "worst drift: 0.5673% (sample 3, code 10)" in out
    assert "+0.3913" in out and "-0.2668" in out


def test_failed_sample_is_shown_and_fails(tmp_path, capsys):
    write_run(tmp_path, [COMPLETE.format(code=12, cold=-0.03, hot=0.01, worst=0.03),
                         "trim_code = 14\ntrimmed_drift bench failed: ngspice exited with 1 on drift_t0.sp\n"])
    status, out = summary(tmp_path, 2, capsys)
    assert status == 1
    assert "completed: 1 of 2" in out
    assert "failed: samples 2" in out
    assert "ngspice exited with 1 on drift_t0.sp" in out
    assert "worst drift: 0.0300% (sample 1, code 12)" in out


def test_missing_log_and_folder_fail(tmp_path, capsys):
    write_run(tmp_path, [COMPLETE.format(code=12, cold=-0.03, hot=0.01, worst=0.03), None])
    status, out = summary(tmp_path, 3, capsys)
    assert status == 1
    assert "completed: 1 of 3" in out
    assert "failed: samples 2, 3" in out
    assert out.count("no log") == 2


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="no trimmed_drift run"):
        driftsummary.main([str(tmp_path / "absent"), "30"])


@pytest.mark.parametrize("text, reason", [
    (COMPLETE.format(code=12, cold="cold", hot=0.01, worst=0.03), "drift_t0_pct is not a number"),
    (COMPLETE.format(code=12, cold=-0.03, hot="nan", worst=0.03), "drift_t70_pct is not finite"),
    (COMPLETE.format(code=12.5, cold=-0.03, hot=0.01, worst=0.03), "not a code of the DAC"),
    (COMPLETE.format(code=12, cold=-0.03, hot=0.01, worst=0.03) + "drift_pct = 0.04\n", "drift_pct printed 2 times"),
    ("trim_code = 12\ndrift_t0_pct = -0.03\n", "no drift_t70_pct"),
    ("", "no trim_code"),
])
def test_garbled_log_fails(tmp_path, capsys, text, reason):
    write_run(tmp_path, [text])
    status, out = summary(tmp_path, 1, capsys)
    assert status == 1
    assert reason in out
    assert "worst drift: none" in out
