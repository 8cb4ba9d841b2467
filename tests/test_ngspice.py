# ============================================================================
# test_ngspice.py   deck assembly and the stiff retry
# ============================================================================
import pytest

from measure import ngspice


def test_without_drops_named_and_repeated_subcircuits():
    text = ".subckt a x\nr1 x 0 1\n.ends a\n.subckt b y\nr2 y 0 1\n.ends b\n.subckt a x\nr3 x 0 2\n.ends a\n"
    kept = ngspice.without(text, {"b"})
    assert "r1" in kept and "r2" not in kept and "r3" not in kept


def test_retry_at_tighter_tolerance_only_on_a_time_step_failure(monkeypatch, tmp_path):
    bodies = []

    def fake(name, body, place, minutes):
        bodies.append(body)
        if len(bodies) == 1:
            raise ngspice.SimulationError("deck: ngspice failed (Timestep too small); see x.log")
        return {"settled": [1.0]}, ""

    monkeypatch.setattr(ngspice, "_run", fake)
    values, _ = ngspice.run("x", "t\n.control\ntran 1n 10n\n.endc\n", place=tmp_path)
    assert values == {"settled": [1.0]}
    assert ngspice.STIFF in bodies[1] and ngspice.STIFF not in bodies[0]


def test_other_failures_are_not_retried(monkeypatch):
    calls = []

    def fake(name, body, place, minutes):
        calls.append(body)
        raise ngspice.SimulationError("deck: ngspice failed (Error); see x.log")

    monkeypatch.setattr(ngspice, "_run", fake)
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("x", "t\n.control\n.endc\n")
    assert len(calls) == 1


def test_retry_is_announced_and_counted(monkeypatch, capsys, tmp_path):
    calls = []

    def fake(name, body, place, minutes):
        calls.append(body)
        if len(calls) == 1:
            raise ngspice.SimulationError("deck: ngspice failed (Timestep too small); see x.log")
        return {}, ""

    monkeypatch.setattr(ngspice, "_run", fake)
    monkeypatch.setattr(ngspice, "RETRIES", [])
    (tmp_path / "slow_deck.log").write_text("first attempt")
    ngspice.run("slow_deck", "t\n.control\n.endc\n", place=tmp_path)
    assert ngspice.RETRIES == ["slow_deck"]
    assert "stiff retry: slow_deck" in capsys.readouterr().err
    assert (tmp_path / "slow_deck_stiff.log").read_text() == "first attempt"


def test_options_come_from_the_signoff_configuration(monkeypatch, tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "hatvane.toml").write_text('[spice]\noptions = "method=trap klu"\n')
    monkeypatch.setattr(ngspice, "ROOT", tmp_path)
    assert ngspice.options() == "method=trap klu"


def test_missing_options_fail(monkeypatch, tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "hatvane.toml").write_text('[library]\ncells = []\n')
    monkeypatch.setattr(ngspice, "ROOT", tmp_path)
    with pytest.raises(ngspice.SimulationError):
        ngspice.options()


def test_hand_run_header_carries_the_options(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = ngspice.header()
    assert f".options {ngspice.options()}" in text and "mos_tt" in text


def test_a_deck_already_at_the_tight_tolerance_is_not_run_again(monkeypatch):
    calls = []

    def fake(name, body, place, minutes):
        calls.append(body)
        raise ngspice.SimulationError("deck: ngspice failed (Timestep too small); see x.log")

    monkeypatch.setattr(ngspice, "_run", fake)
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("x", "t\n.options method=trap reltol=1e-4\n.control\n.endc\n")
    assert len(calls) == 1
