# ------------------------------------------------------------------------------
# test_benchpost.py    Figures read back from deck logs
# ------------------------------------------------------------------------------
import pytest

from onaratiopulse import benchpost, pulserate


def delay_from(tmp_path, monkeypatch, capsys, log):
    (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    benchpost.run_log.cache_clear()
    benchpost.comparator_delay()
    return capsys.readouterr().out


@pytest.mark.parametrize("slow, fast", [(31.5, 38.25), (38.25, 31.5)])
def test_delay_is_the_longer_ramp(tmp_path, monkeypatch, capsys, slow, fast):
    out = delay_from(tmp_path, monkeypatch, capsys, f"delay_2p6n_ns = {slow}\ndelay_40n_ns = {fast}\n")
    assert out.strip() == "delay_ns = 38.250"


def test_missing_delay_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(pulserate.RecordError):
        delay_from(tmp_path, monkeypatch, capsys, "delay_2p6n_ns = 31.5\n")


def test_garbled_delay_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(pulserate.RecordError):
        delay_from(tmp_path, monkeypatch, capsys, "delay_2p6n_ns = 31.5\ndelay_40n_ns = fast\n")
