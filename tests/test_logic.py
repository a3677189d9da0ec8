# ---------------------------------------------------------------------------
# test_logic.py -- parsing of the logic benches and flow figures
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from benches import logic
from benches.logic import LogicError

PASSED = """\
case code_3 pass
checks_failed = 0
bench.sv:570: $finish called at 583334275 (1ps)
"""

MISSED = """\
check failed at 910.001 us: anodic phase lasted 91.000 clocks, 90 expected
check failed at 912.000 us: FAULT not set
case anodic_dead MISS
checks_failed = 2
"""

RESET = """\
unknown register step_toggle
unknown register target
unknown output busy
unknown_outputs = 1
unknown_registers = 2
"""


def test_passed_case_has_no_failures():
    assert logic.parse_case(PASSED, "code_3") == 0


def test_missed_case_counts_its_failed_checks():
    assert logic.parse_case(MISSED, "anodic_dead") == 2


def test_verdict_of_another_case_is_not_taken():
    with pytest.raises(LogicError):
        logic.parse_case(PASSED, "code_4")


def test_case_name_is_matched_whole():
    with pytest.raises(LogicError):
        logic.parse_case(PASSED.replace("code_3", "code_33"), "code_3")


def test_pass_with_failed_checks_is_refused():
    with pytest.raises(LogicError):
        logic.parse_case(PASSED.replace("checks_failed = 0", "checks_failed = 1"), "code_3")


def test_miss_without_failed_checks_is_refused():
    with pytest.raises(LogicError):
        logic.parse_case(MISSED.replace("checks_failed = 2", "checks_failed = 0"), "anodic_dead")


def test_case_cut_short_is_refused():
    with pytest.raises(LogicError):
        logic.parse_case("check failed at 1.000 us: x\n", "code_3")
    with pytest.raises(LogicError):
        logic.parse_case("case code_3 pass\n", "code_3")


def test_count_printed_twice_is_refused():
    with pytest.raises(LogicError):
        logic.parse_case(PASSED + "checks_failed = 0\n", "code_3")


def test_reset_counts_and_names():
    (outputs, output_names), (registers, register_names) = logic.parse_reset(RESET)
    assert (outputs, output_names) == (1, ["busy"])
    assert (registers, register_names) == (2, ["step_toggle", "target"])


def test_reset_count_must_match_names():
    with pytest.raises(LogicError):
        logic.parse_reset(RESET.replace("unknown_outputs = 1", "unknown_outputs = 0"))
    with pytest.raises(LogicError):
        logic.parse_reset(RESET.replace("unknown_registers = 2", "unknown_registers = 3"))


def test_reset_without_figures_is_refused():
    with pytest.raises(LogicError):
        logic.parse_reset("unknown output busy\n")
    with pytest.raises(LogicError):
        logic.parse_reset("")


def test_every_case_of_the_bench_is_run():
    bench = logic.BENCH.read_text()
    for name in logic.CASES:
        assert f'case_name == "{name}"' in bench
    assert bench.count('case_name == "') == len(logic.CASES)


# ---------------------------------------------------------------------------
# Flow figures
# ---------------------------------------------------------------------------

def load_flow():
    specification = importlib.util.spec_from_file_location("flow_run", Path("flow/run.py"))
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


flow = load_flow()

SLOW = {"setup_slack_ns": 3329.5, "hold_slack_ns": 1.04, "antenna_nets": 0, "unrouted_nets": 2}
FAST = {"setup_slack_ns": 3332.4, "hold_slack_ns": 0.28, "antenna_nets": 1, "unrouted_nets": 0}


@pytest.mark.parametrize("corners", [{"slow": SLOW, "fast": FAST}, {"fast": FAST, "slow": SLOW}])
def test_worst_takes_each_figure_from_its_own_corner(corners):
    summary = flow.worst(corners)
    assert summary == {"setup_slack_ns": 3329.5, "hold_slack_ns": 0.28,
                       "antenna_nets": 1, "unrouted_nets": 2}


def test_worst_of_no_corner_is_refused():
    with pytest.raises(flow.FlowError):
        flow.worst({})


def write_route(folder, listed, counts):
    (folder / flow.REPORTS).mkdir(parents=True)
    (folder / flow.LOGS).mkdir(parents=True)
    violation = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
    (folder / flow.REPORTS / "5_route_drc.rpt").write_text(violation * listed)
    (folder / flow.LOGS / "5_2_route.log").write_text(
        "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts))


def test_route_drc_counts_the_listed_violations(tmp_path):
    write_route(tmp_path, 2, [33, 17, 2])
    assert flow.route_drc(tmp_path) == 2


def test_route_drc_clean(tmp_path):
    write_route(tmp_path, 0, [5, 0])
    assert flow.route_drc(tmp_path) == 0


def test_route_drc_report_against_log_mismatch_fails(tmp_path):
    write_route(tmp_path, 0, [3])
    with pytest.raises(flow.FlowError):
        flow.route_drc(tmp_path)


def test_route_drc_without_log_count_fails(tmp_path):
    write_route(tmp_path, 0, [])
    with pytest.raises(flow.FlowError):
        flow.route_drc(tmp_path)


def test_route_drc_without_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_drc(tmp_path)
