import pytest

from dietune import sim


def simulator(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    return sim.Filter(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_noise_runs_keep_the_default_solver(tmp_path):
    deck = simulator(tmp_path).deck("noise", 87, 12, ".control\nnoise v(nbp) isrc dec 20 1k 10meg\n.endc")
    assert ".options klu" not in deck


def test_other_runs_take_klu(tmp_path):
    deck = simulator(tmp_path).deck("ac", 87, 12, ".control\nac dec 60 10k 10meg\n.endc")
    assert deck.index(".options klu") < deck.index(".control")
    assert "midshift=0" in deck


RECOVERED = """Warning: singular matrix:  check node n.x.xph7.nsg13_hv_pmos#SI

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

No. of Data Rows : 181
"""

UNRECOVERED = """Warning: singular matrix:  check node n.x.xmem.nsg13_hv_nmos#SI

Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded.
"""


def test_a_singular_matrix_that_gmin_stepping_settles_passes():
    assert sim.unrecovered_singular(RECOVERED) is None


def test_a_singular_matrix_that_no_stepping_settles_fails():
    assert sim.unrecovered_singular(UNRECOVERED) is not None
    assert sim.unrecovered_singular("Warning: singular matrix:  check node a\nNo. of Data Rows : 3\n") is not None
    assert sim.unrecovered_singular("singular matrix") is not None


def test_a_later_step_that_completes_recovers():
    log = UNRECOVERED.replace("Warning: True gmin stepping failed", "Note: True gmin stepping completed")
    assert sim.unrecovered_singular(log) is None


REVERSED = """Instance: a.xlogic.acore   Message: XSPICE time is behind vtime:
XSPICE 4.31381004627467e-06
Cosim  4.314322769452091e-06
Error: time reversal (4.314322e-06->4.313810046e-06) in Icarus Shim VPI!
No. of Data Rows : 10
"""


def test_time_reversals_are_read_and_taken_out():
    text, lags = sim.cosim_reversals(REVERSED)
    assert "Error" not in text and "Data Rows" in text
    assert lags == [pytest.approx(0.512e-9, rel=1e-3)]


def test_other_errors_stay():
    text, lags = sim.cosim_reversals(REVERSED + "Error: no such vector v(code0)\n")
    assert "no such vector" in text and len(lags) == 1


MISSING_IMAGE = """/run/tune_logic.vvp: Unable to open input file.
Instance: a.xlogic.acore   Message: Warning: mismatched XSPICE/co-simulator input counts: 5/0.
No. of Data Rows : 2541
"""


def test_a_logic_image_that_did_not_load_voids_the_run(tmp_path, monkeypatch):
    filter_ = simulator(tmp_path)

    def ngspice(command, cwd, **options):
        (cwd / "lock.log").write_text(MISSING_IMAGE)
        return sim.subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(sim.subprocess, "run", ngspice)
    with pytest.raises(sim.SimulationError, match="(?i)unable to open input file"):
        filter_.run("lock", "* deck\n", cosim_lag=2e-9)


OP_FAILURE = """Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
ac simulation(s) aborted
"""


def test_a_failed_operating_point_runs_once_more_with_the_shunt(tmp_path, monkeypatch):
    filter_ = simulator(tmp_path)
    decks = []

    def ngspice(command, cwd, **options):
        text = (cwd / "ac.sp").read_text()
        decks.append(text)
        (cwd / "ac.log").write_text("No. of Data Rows : 181\n" if sim.RSHUNT in text else OP_FAILURE)
        return sim.subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(sim.subprocess, "run", ngspice)
    log = filter_.run("ac", "* deck\n.control\nac dec 1 1 10\n.endc\n.end\n")
    assert len(decks) == 2 and sim.RSHUNT not in decks[0]
    assert decks[1].splitlines()[-2:] == [sim.RSHUNT, ".end"]
    assert sim.RSHUNT_NOTE in log and sim.RSHUNT_NOTE in (tmp_path / "ac.log").read_text()


def test_an_operating_point_that_fails_with_the_shunt_too_fails(tmp_path, monkeypatch):
    filter_ = simulator(tmp_path)

    def ngspice(command, cwd, **options):
        (cwd / "ac.log").write_text(OP_FAILURE)
        return sim.subprocess.CompletedProcess(command, 1, "", "")

    monkeypatch.setattr(sim.subprocess, "run", ngspice)
    with pytest.raises(sim.SimulationError):
        filter_.run("ac", "* deck\n.end\n")
