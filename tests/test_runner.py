# ---------------------------------------------------------------------------
# test_runner.py   tests of the ngspice runner and its log parser
# ---------------------------------------------------------------------------

import pytest

from wimtherm import kit
from wimtherm.spice import runner

GOOD = [
    "",
    "Circuit: supply bench",
    "Doing analysis at TEMP = 35.000000 and TNOM = 27.000000",
    "result_vbe1_0 = 0.612345",
    "result_vbe2_0 = 6.65e-01",
    "result_idd_0 = -4.2e-06",
    "result_end_of_run = 1",
    "Note: Simulation executed from .control section",
]


def with_line(line, before="result_end_of_run = 1"):
    lines = list(GOOD)
    lines.insert(lines.index(before), line)
    return lines


def divider(control_end=()):
    return "\n".join([
        "resistor divider",
        "V1 in 0 1.2",
        "R1 in out 3k",
        "R2 out 0 1k",
        ".control",
        "op",
        runner.echo("out", "v(out)"),
        *control_end,
        runner.end_line(),
        ".endc",
        ".end",
        "",
    ])


# ---------------------------------------------------------------------------
# Good logs
# ---------------------------------------------------------------------------

def test_good_log_parses_to_floats():
    values = runner.parse(GOOD)
    assert values == {"vbe1_0": 0.612345, "vbe2_0": 0.665, "idd_0": -4.2e-06}
    assert all(type(value) is float for value in values.values())


def test_huge_value_parses():
    # Left for the readout, which refuses anything outside 0.3 V to 0.9 V
    values = runner.parse(with_line("result_vbe2_1 = 1e32"))
    assert values["vbe2_1"] == 1e32


def test_singular_matrix_warning_alone_passes():
    values = runner.parse(with_line("Warning: singular matrix:  check node vbe1"))
    assert values["vbe1_0"] == 0.612345


# The operating point of a settling run at tt, 20 C (sample 28 of the second sizing round)
# found after dynamic gmin stepping failed, as ngspice 45 printed it.
RESCUED = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
           "Note: Starting true gmin stepping", "Note: True gmin stepping completed"]

# An operating point that no method finds, as ngspice 45 printed it for a deck without one.
LOST = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
        "Note: Starting true gmin stepping", "Warning: True gmin stepping failed",
        "Note: Starting source stepping", "Warning: source stepping failed",
        "Note: Transient op started", "Error: Transient op failed, timestep too small",
        "Error: The operating point could not be simulated successfully.",
        'doAnalyses: OP:  Timestep too small; trouble with node "x"', "op simulation(s) aborted"]


def test_operating_point_found_after_a_failed_step_passes():
    lines = list(GOOD)
    lines[2:2] = RESCUED
    assert runner.parse(lines)["vbe1_0"] == 0.612345


# ---------------------------------------------------------------------------
# Failed logs
# ---------------------------------------------------------------------------

FAILED = {
    "truncated":           [line for line in GOOD if "end_of_run" not in line],
    "end marker 0":        [line.replace("end_of_run = 1", "end_of_run = 0") for line in GOOD],
    "aborted":             with_line("simulation(s) aborted"),
    "error":               with_line("Error: circuit not parsed."),
    "no such variable":    with_line("Error: &v(nosuch): no such variable."),
    "checkvalid":          with_line("Warning from checkvalid: vector nosuch is not available "
                                     "or has zero length."),
    "timestep":            with_line("doAnalyses: TRAN:  Timestep too small"),
    "transient op":        with_line("Note: Transient op started"),
    "no operating point":  GOOD[:3] + LOST + GOOD[3:],
    "text value":          with_line("result_x = abc"),
    "empty value":         with_line("result_x = "),
    "nan":                 with_line("result_x = nan"),
    "printed twice":       with_line("result_vbe1_0 = 0.612345"),
    "unparsed label":      with_line("result_x 1.0"),
    "indented unparsed label": with_line("  result_x 1.0"),
}


@pytest.mark.parametrize("log", FAILED.values(), ids=FAILED.keys())
def test_failed_log_is_refused(log):
    with pytest.raises(runner.SimulationError) as caught:
        runner.parse(log, "bench")
    assert caught.value.lines[-len(log):] == log


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

def test_run_without_ngspice_by_name(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "NGSPICE", "nongspice")
    with pytest.raises(runner.SimulationError, match="not on PATH"):
        runner.run(divider(), tmp_path, "divider")


def test_run_without_ngspice_on_path(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(runner.SimulationError, match="not on PATH"):
        runner.run(divider(), tmp_path / "run", "divider")


def test_run_of_a_divider(tmp_path):
    values = runner.run(divider(), tmp_path, "divider")

    # 1.2 V * 1k / (3k + 1k)
    assert values == {"out": pytest.approx(0.3, abs=1e-9)}

    written = (tmp_path / ".spiceinit").read_text()
    own = (kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    assert written.startswith(own.rstrip())
    assert written.splitlines()[-2:] == ["set numdgt=12", "set num_threads=1"]


def test_run_that_quits_early_is_truncated(tmp_path):
    with pytest.raises(runner.SimulationError, match="truncated"):
        runner.run(divider(control_end=["quit"]), tmp_path, "quits")


# ---------------------------------------------------------------------------
# Fake ngspice: exit code, missing log, hung run
# ---------------------------------------------------------------------------

GOOD_LOG = "\n".join(GOOD) + "\n"


def fake_ngspice(tmp_path, monkeypatch, body):
    """An ngspice on PATH that runs the shell body with the log file as $LOG."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / runner.NGSPICE
    script.write_text("#!/bin/sh\n"
                      "# the log follows -o\n"
                      'while [ "$#" -gt 0 ]; do [ "$1" = "-o" ] && LOG="$2"; shift; done\n'
                      + body + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{runner.os.environ['PATH']}")
    (tmp_path / "good.log").write_text(GOOD_LOG)
    return tmp_path / "good.log"


def test_fake_ngspice_with_a_good_log_passes(tmp_path, monkeypatch):
    good = fake_ngspice(tmp_path, monkeypatch, 'cp "$GOOD" "$LOG"; exit 0')
    monkeypatch.setenv("GOOD", str(good))
    assert runner.run("* deck", tmp_path / "run")["vbe1_0"] == 0.612345


@pytest.mark.parametrize("code", [1, 139])
def test_non_zero_exit_with_a_good_log_fails(tmp_path, monkeypatch, code):
    good = fake_ngspice(tmp_path, monkeypatch, f'cp "$GOOD" "$LOG"; exit {code}')
    monkeypatch.setenv("GOOD", str(good))
    with pytest.raises(runner.SimulationError, match=f"exited with {code}"):
        runner.run("* deck", tmp_path / "run")


def test_missing_log_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo simulated; exit 0")
    with pytest.raises(runner.SimulationError, match="wrote no log"):
        runner.run("* deck", tmp_path / "run")


def test_hung_run_fails_at_the_bound(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'cp "$GOOD" "$LOG"; exec sleep 30')
    monkeypatch.setenv("GOOD", str(tmp_path / "good.log"))
    monkeypatch.setattr(runner, "TIMEOUT_S", 1)
    with pytest.raises(runner.SimulationError, match="did not finish within 1 s"):
        runner.run("* deck", tmp_path / "run")
