# ------------------------------------------------------------------------------
# test_trimspan.py     Trim span summary of seeded samples
# ------------------------------------------------------------------------------
import pytest

from onaratiopulse import trimspan

LOG = ("code0_hz = {low}\ncode{code}_hz = 20000\ncode31_hz = {high}\ntrim_code = {code}\n"
       "in_range = {inside}\nresidual_pct = {residual}\ncpu_s = 61.0\n")


def write_run(run, corner, samples):
    for number, text in enumerate(samples, 1):
        folder = run / "spec" / "mismatch" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "command.log").write_text(text)


def sample(low, high, code=15, inside=1, residual=0.5):
    return LOG.format(low=low, high=high, code=code, inside=inside, residual=residual)


def run_main(run, corner, count, capsys):
    with pytest.raises(SystemExit) as stop:
        trimspan.main([str(run), corner, str(count)])
    return stop.value.code, capsys.readouterr().out


def test_slow_corner_narrows_at_code_31(tmp_path):
    # code 31 at +10% and +20% of 20 kHz: mean 15%, spread 7.07%
    write_run(tmp_path, "ss_cold", [sample(14000, 22000, residual=0.4), sample(14000, 24000, residual=0.9)])
    figures = trimspan.summary(trimspan.read_run(tmp_path, 2, "ss_cold", trimspan.BENCH, trimspan.FIGURES))
    assert figures["end_code"] == 31
    assert figures["headroom_pct"] == pytest.approx(15.0)
    assert figures["spread_pct"] == pytest.approx(7.0711, rel=1e-4)
    assert figures["headroom_sigma"] == pytest.approx(15.0 / (7.0711 ** 2 + 0.5 ** 2) ** 0.5, rel=1e-4)
    assert figures["residual_pct"] == 0.9
    assert figures["in_range"] == 2


def test_fast_corner_narrows_at_code_0(tmp_path):
    # code 0 at -4% and -6%, code 31 far above
    write_run(tmp_path, "ff_hot", [sample(19200, 30000, code=3), sample(18800, 30000, code=5, inside=0)])
    figures = trimspan.summary(trimspan.read_run(tmp_path, 2, "ff_hot", trimspan.BENCH, trimspan.FIGURES))
    assert figures["end_code"] == 0
    assert figures["headroom_pct"] == pytest.approx(5.0)
    assert figures["in_range"] == 1


def test_report_and_exit(tmp_path, capsys):
    write_run(tmp_path, "tt", [sample(16000, 26000), sample(16200, 26400), sample(15800, 25600)])
    status, out = run_main(tmp_path, "tt", 3, capsys)
    assert status == 0
    assert "completed: 3 of 3" in out
    assert "in range: 3 of 3" in out


def test_failed_sample_fails(tmp_path, capsys):
    write_run(tmp_path, "tt", [sample(16000, 26000), "mismatch bench failed: ngspice exited with 1\n",
                               sample(15800, 25600)])
    status, out = run_main(tmp_path, "tt", 3, capsys)
    assert status == 1
    assert "failed  ngspice exited with 1" in out


def test_garbled_value_fails(tmp_path, capsys):
    write_run(tmp_path, "tt", [sample(16000, 26000), sample("nan", 26000), sample(15800, 25600)])
    status, out = run_main(tmp_path, "tt", 3, capsys)
    assert status == 1
    assert "completed: 2 of 3" in out


def test_missing_run_fails(tmp_path, capsys):
    status, _ = run_main(tmp_path, "tt", 3, capsys)
    assert "no mismatch run" in str(status)


def test_too_few_samples(tmp_path):
    write_run(tmp_path, "tt", [sample(16000, 26000)])
    samples = trimspan.read_run(tmp_path, 1, "tt", trimspan.BENCH, trimspan.FIGURES)
    with pytest.raises(trimspan.SummaryError):
        trimspan.summary(samples)
