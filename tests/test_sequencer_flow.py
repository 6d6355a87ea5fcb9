import os
import subprocess
import sys
from importlib.machinery import SourceFileLoader
from importlib.util import module_from_spec, spec_from_loader
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "run"


def load_script():
    loader = SourceFileLoader("sequencer_flow_run", str(SCRIPT))
    module = module_from_spec(spec_from_loader(loader.name, loader))
    loader.exec_module(module)
    return module


flow = load_script()
FlowError = flow.FlowError


def case(name):
    return (CASES / f"sequencer_flow_{name}").read_text()


@pytest.fixture
def timing():
    return {"slow": case("timing_slow.log"), "fast": case("timing_fast.log")}


# figures of whole runs

def test_clean_run(timing):
    assert flow.figures(case("route.log"), "", timing) == (0, 17.965, 0.1058)


def test_corners_read_apart(timing):
    assert flow.timing_figures(timing["slow"]) == (17.965, 0.5889, 0)
    assert flow.timing_figures(timing["fast"]) == (19.3784, 0.1058, 0)


def test_route_shorts_counted(timing):
    violations, _, _ = flow.figures(case("route_shorts.log"), case("shorts.rpt"), timing)
    assert violations == 7


def test_antenna_nets_counted(timing):
    route = case("route.log").replace("Found 0 net violations", "Found 2 net violations")
    timing = {corner: text.replace("Found 0 net violations", "Found 2 net violations") for corner, text in timing.items()}
    assert flow.figures(route, "", timing)[0] == 2


# route and DRC reports

def test_last_route_iteration_counts():
    assert flow.route_figures(case("route_shorts.log")) == (7, 0)


def test_drc_report_against_route_log(timing):
    with pytest.raises(FlowError, match="DRC report lists 7"):
        flow.figures(case("route.log"), case("shorts.rpt"), timing)


def test_garbled_drc_report():
    with pytest.raises(FlowError, match="no violation"):
        flow.drc_entries("Short on met1 at (22.24, 42.26)\n")


def test_route_log_without_count():
    text = "\n".join(line for line in case("route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(FlowError, match="detailed-route violation count"):
        flow.route_figures(text)


def test_route_log_without_antenna_check():
    text = "\n".join(line for line in case("route.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(FlowError, match="antenna check"):
        flow.route_figures(text)


def test_antenna_counts_disagree(timing):
    timing["fast"] = timing["fast"].replace("Found 0 net violations", "Found 1 net violations")
    with pytest.raises(FlowError, match="antenna nets on the final database at fast"):
        flow.figures(case("route.log"), "", timing)


def test_missing_report(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        flow.read_report(tmp_path / "5_route_drc.rpt")


# timing reports

def test_truncated_timing_report(timing):
    text = timing["slow"].split("worst slack min")[0]
    with pytest.raises(FlowError, match="ends early"):
        flow.timing_figures(text)


def test_missing_hold_slack(timing):
    text = "\n".join(line for line in timing["slow"].splitlines() if not line.startswith("worst slack min"))
    with pytest.raises(FlowError, match="no worst min slack"):
        flow.timing_figures(text)


@pytest.mark.parametrize("value", ["INF", "-INF", "nan"])
def test_untimed_slack(timing, value):
    text = timing["fast"].replace("worst slack max 19.3784", f"worst slack max {value}")
    with pytest.raises(FlowError, match="nothing is timed"):
        flow.timing_figures(text)


def test_unreadable_slack(timing):
    text = timing["fast"].replace("worst slack min 0.1058", "worst slack min 0.1O58")
    with pytest.raises(FlowError, match="unreadable worst min slack"):
        flow.timing_figures(text)


def test_slack_reported_twice(timing):
    text = timing["fast"].replace("timing done", "worst slack max 3.0\ntiming done")
    with pytest.raises(FlowError, match="reported twice"):
        flow.timing_figures(text)


def test_check_setup_finding(timing):
    finding = "Warning: There are 2 unconstrained endpoints."
    text = timing["slow"].replace("check_setup end", f"{finding}\ncheck_setup end")
    with pytest.raises(FlowError, match="unconstrained endpoints"):
        flow.timing_figures(text)


def test_missing_check_setup(timing):
    text = timing["slow"].replace("check_setup begin\n", "")
    with pytest.raises(FlowError, match="no check_setup section"):
        flow.timing_figures(text)


def test_no_corner_timed():
    with pytest.raises(FlowError, match="no corner"):
        flow.figures(case("route.log"), "", {})


# whole script, stopped before the flow

def run_script(tmp_path, **changes):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    for name, value in changes.items():
        if value is None:
            environment.pop(name, None)
        else:
            environment[name] = value
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True, timeout=60)


def test_missing_tools_print_no_figure(tmp_path):
    result = run_script(tmp_path, PATH=str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not installed" in result.stderr


def fake_flow(tmp_path, step):
    # a stand-in for the flow's Makefile: it answers print-NAME and runs one recipe as its whole flow
    home = tmp_path / "home"
    home.mkdir()
    library = tmp_path / "slow.lib"
    library.write_text("library (slow) { }\n")
    (home / "Makefile").write_text(
        f"CORNERS = slow\nSLOW_LIB_FILES = {library}\n"
        f"RESULTS_DIR = {tmp_path}/results\nREPORTS_DIR = {tmp_path}/reports\nLOG_DIR = {tmp_path}/logs\n"
        "all:\n\t" + step + "\n"
        "print-%:\n\t@echo '$*: $($*)'\n"
    )
    return home


def test_failed_step_prints_no_figure(tmp_path):
    result = run_script(tmp_path, FLOW_HOME=str(fake_flow(tmp_path, "@echo '[ERROR GPL-0302] placement failed'; exit 2")))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "make failed with exit 2" in result.stderr


def test_missing_database_prints_no_figure(tmp_path):
    result = run_script(tmp_path, FLOW_HOME=str(fake_flow(tmp_path, "@true")))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "left no 6_final.odb" in result.stderr


def test_missing_flow_prints_no_figure(tmp_path):
    result = run_script(tmp_path, FLOW_HOME=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert not (tmp_path / "flow").exists()
