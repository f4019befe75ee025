import shutil

import pytest

from measure import deck, drift, post, two_point
from measure.waveform import MeasureError

# ngspice-45's notes when gmin and source stepping fail and a transient start takes over
FALLBACK_LOG = """Warning: singular matrix:  check node 1
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""

CLEAN_LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Initial Transient Solution
"""

# a current source into a capacitor has no operating point, so ngspice falls back
SINGULAR_DECK = """no operating point
i1 0 1 1
c1 1 0 1n
r2 2 0 1k
v2 2 0 1
.tran 1n 10n
.control
run
.endc
.end
"""

RESISTOR_DECK = """plain divider
v1 1 0 1
r1 1 2 1k
r2 2 0 1k
.tran 1n 10n
.control
run
.endc
.end
"""


@pytest.mark.parametrize("line", ["Warning: source stepping failed", "Note: Transient op started"])
def test_each_fallback_line_fails(line):
    with pytest.raises(MeasureError, match="transient start"):
        deck.check_log(f"Circuit: x\n{line}\n", "run.log")


def test_completed_gmin_stepping_passes():
    deck.check_log(CLEAN_LOG, "run.log")


def test_error_line_fails():
    with pytest.raises(MeasureError, match="error"):
        deck.check_log("Error: no such vector v(fout)\n", "run.log")


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@needs_ngspice
def test_simulator_fallback_fails_a_command_bench(tmp_path):
    with pytest.raises(MeasureError, match="transient start"):
        deck.simulate(tmp_path / "singular", SINGULAR_DECK)
    assert "Transient op started" in (tmp_path / "singular" / "run.log").read_text()


@needs_ngspice
def test_clean_deck_runs(tmp_path):
    assert "Initial Transient Solution" in deck.simulate(tmp_path / "plain", RESISTOR_DECK)


def test_fallback_in_a_deck_log_fails_its_post(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / "run.log").write_text(FALLBACK_LOG)
    assert post.main(["log", str(tmp_path)]) == 1
    assert "transient start" in capsys.readouterr().err
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    assert post.main(["log", str(tmp_path)]) == 0


def test_missing_deck_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["log", str(tmp_path)]) == 1


def test_drift_fails_on_differing_mismatch_probes():
    drift.same_mismatch(-0.551743, -0.551743)
    with pytest.raises(MeasureError, match="mismatch probe"):
        drift.same_mismatch(-0.551743, 0.212)


def test_drift_probes_the_first_transistor_of_the_extracted_converter(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias ibias vss\nX0 x ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8\n.ends bias\n"
                       ".subckt converter vdd vss\nX12 a b vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1\n.ends converter\n")
    assert drift.probe(netlist) == "@m.xdut.x12.msky130_fd_pr__pfet_01v8[delvto]"
    netlist.write_text(".subckt converter vdd vss\n.ends converter\n")
    with pytest.raises(MeasureError, match="no transistor"):
        drift.probe(netlist)


def drift_environment(tmp_path, monkeypatch, temp, vdd):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(
        ".subckt converter vdd vss\nX0 a b vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=1 l=1\n.ends converter\n")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                        "SIGNOFF_TEMP": temp, "SIGNOFF_VDD": vdd}.items():
        monkeypatch.setenv(name, str(value))


def test_drift_bench_fails_when_its_runs_differ(tmp_path, monkeypatch, capsys):
    drift_environment(tmp_path, monkeypatch, "125", "1.62")
    line = two_point([2e-6, 200e-9], [0.5e-6 + 35e-9, 5e-6 + 35e-9])
    probes = iter([-0.551743, -0.60012])
    monkeypatch.setattr(drift, "run", lambda folder, text, vdd: (line, next(probes)))
    assert drift.main() == 1
    assert "mismatch probe" in capsys.readouterr().err


def test_drift_bench_prints_dead_time_at_the_point(tmp_path, monkeypatch, capsys):
    drift_environment(tmp_path, monkeypatch, "-40", "1.98")
    reference = two_point([2e-6, 200e-9], [0.5e-6 + 35e-9, 5e-6 + 35e-9])
    point = two_point([2e-6, 200e-9], [0.505e-6 + 31e-9, 5.05e-6 + 31e-9])
    lines = iter([(reference, -0.551743), (point, -0.551743)])
    monkeypatch.setattr(drift, "run", lambda folder, text, vdd: next(lines))
    assert drift.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["td_reference_ns"]) == pytest.approx(35, rel=1e-5)
    assert float(figures["td_ns"]) == pytest.approx(31, rel=1e-5)
    assert float(figures["gain_drift_pct"]) == pytest.approx(100 - 100 / 1.01, rel=1e-5)


@needs_ngspice
def test_model_bench_simulate_fails_on_fallback(tmp_path):
    from measure import model

    with pytest.raises(MeasureError, match="transient start"):
        model.simulate(tmp_path / "singular", SINGULAR_DECK)


def test_printed_reads_each_name_once():
    log = "c_pf = 2.0001\nother = 3\n  width_ns =  16.5\n"
    assert deck.printed(log, ["c_pf", "width_ns"], "log") == {"c_pf": 2.0001, "width_ns": 16.5}


@pytest.mark.parametrize("log", ["c_pf = 2\n", "c_pf = 2\nwidth_ns = 1\nwidth_ns = 2\n", "c_pf = 2\nwidth_ns = nan?\n"])
def test_printed_refuses_a_missing_repeated_or_garbled_value(log):
    with pytest.raises(MeasureError):
        deck.printed(log, ["c_pf", "width_ns"], "log")
