# ---------------------------------------------------------------------------
# test_trim.py -- trim search and error figure
# ---------------------------------------------------------------------------

import pytest

from benches import sim, trim
from benches.measure import MeasureError, Pair, Phase


def linear(offset, slope=0.25):
    return lambda code: offset + slope * code


def test_exact_code_is_found():
    code, measured = trim.search_trim(linear(12.0))
    assert code == 16
    assert len(measured) <= 7


@pytest.mark.parametrize("offset, expected", [
    (12.1, 16),     # 15 gives 15.85, 16 gives 16.10: upper bracket nearer
    (12.18, 15),    # 15 gives 15.93, 16 gives 16.18: lower bracket nearer
])
def test_nearer_bracket_is_taken(offset, expected):
    code, _ = trim.search_trim(linear(offset))
    assert code == expected


def test_search_stops_at_the_range_ends():
    assert trim.search_trim(linear(20.0))[0] == 0
    assert trim.search_trim(linear(2.0))[0] == 31


def test_first_measurement_is_mid_code():
    calls = []
    trim.search_trim(lambda code: calls.append(code) or 12.0 + 0.25 * code)
    assert calls[0] == 16


def pair(cathodic, anodic, steps=7):
    return Pair(7, [Phase(0, 1, steps, cathodic, True), Phase(2, 3, steps, anodic, False)])


def test_worst_error_keeps_sign_in_both_orders():
    assert trim.worst_error_pct(pair(16.8, 15.9)) == pytest.approx(5.0)
    assert trim.worst_error_pct(pair(15.9, 16.8)) == pytest.approx(5.0)
    assert trim.worst_error_pct(pair(15.2, 16.1)) == pytest.approx(-5.0)


def test_search_reads_the_cathodic_phase():
    assert trim.cathodic_nc(pair(15.5, 16.5)) == pytest.approx(15.5)
    anodic_first = Pair(7, [Phase(0, 1, 7, 15.5, False)])
    with pytest.raises(MeasureError):
        trim.cathodic_nc(anodic_first)
    with pytest.raises(MeasureError):
        trim.cathodic_nc(Pair(7, []))


def test_wrong_step_count_is_no_measurement():
    with pytest.raises(MeasureError):
        trim.cathodic_nc(pair(16.0, 16.0, steps=6))
    with pytest.raises(MeasureError):
        trim.worst_error_pct(Pair(7, [Phase(0, 1, 7, 16.0, True)]))


# ---------------------------------------------------------------------------
# Bracket search against the binary search
# ---------------------------------------------------------------------------

def batched(function, stages):
    def charges_at(codes):
        stages.append(list(codes))
        return {code: function(code) for code in codes}
    return charges_at


@pytest.mark.parametrize("offset", [x / 20 for x in range(140, 420, 3)])
@pytest.mark.parametrize("slope", [0.25, 0.4, 0.6])
def test_bracket_search_lands_where_the_binary_search_does(offset, slope):
    function = lambda code: offset / 2 + slope * code + 0.002 * code ** 2
    stages = []
    code, _, count = trim.bracket_search(batched(function, stages))
    assert code == trim.search_trim(function)[0]
    assert count == len(stages)


def test_bracket_search_takes_two_stages_when_the_prediction_holds():
    # charge proportional to node capacitance, as the prediction assumes
    function = lambda code: 15.0 * (trim.UNITS_AT_MID + code - 16) / trim.UNITS_AT_MID
    stages = []
    code, _, count = trim.bracket_search(batched(function, stages))
    assert code == trim.search_trim(function)[0]
    assert stages[0] == [16]
    assert count == 2


def test_bracket_search_stops_at_the_range_ends():
    assert trim.bracket_search(batched(linear(20.0), []))[0] == 0
    assert trim.bracket_search(batched(linear(2.0), []))[0] == 31


def test_prediction_stays_inside_the_range():
    assert trim.predicted_code(1.0) == 30
    assert trim.predicted_code(1000.0) == 0


def test_predicted_nearest_rounds_and_stays_in_range():
    charge = 16.0 / (1 + 2.6 / trim.UNITS_AT_MID)   # target lies 2.6 codes above mid
    assert trim.predicted_nearest(charge) == 19
    assert trim.predicted_code(charge) == 18
    assert trim.predicted_nearest(1.0) == 31
    assert trim.predicted_nearest(1000.0) == 0


# ---------------------------------------------------------------------------
# Stages of the bench at the production corner
# ---------------------------------------------------------------------------

def _fake_pairs(monkeypatch, charge_of_trim):
    stages = []

    def run_pairs(jobs):
        stages.append(sorted(jobs))
        results = {}
        for key, job in jobs.items():
            charge = charge_of_trim(job["trim"])
            phases = [Phase(0.0, 1.0, 7, charge, True)]
            if job.get("until", "busy") == "busy":
                phases.append(Phase(2.0, 3.0, 7, charge, False))
            results[key] = (Pair(7, phases), None)
        return results

    def run_pair(*arguments, **keywords):
        raise AssertionError("a third serial stage was run")

    monkeypatch.setattr(trim.sim, "corner_conditions", lambda: trim.PRODUCTION)
    monkeypatch.setattr(trim.sim, "mismatch_drawn", lambda: False)
    monkeypatch.setattr(trim.sim, "run_pairs", run_pairs)
    monkeypatch.setattr(trim.sim, "run_pair", run_pair)
    return stages


def test_search_ending_on_mid_code_at_tt_takes_two_stages(monkeypatch, capsys):
    # 16 gives 16.25 nC and 15 gives 15.73 nC, so 16 is nearer and was the
    # mid-code run itself
    stages = _fake_pairs(monkeypatch, lambda code: 16.2525 + 0.5234 * (code - 16))
    assert trim.main([]) == 0
    assert stages == [[("held", 16)], [("held", 15)]]
    output = capsys.readouterr().out
    assert "trim_code = 16" in output
    assert "serial stages 2" in output


def test_mid_code_at_ss_cold_is_a_search_run(monkeypatch, capsys):
    charges = {16: 18.8438, 11: 15.6781, 12: 16.3260}
    stages = _fake_pairs(monkeypatch, charges.__getitem__)
    monkeypatch.setattr(trim.sim, "corner_conditions",
                        lambda: trim.sim.Conditions(vdd=1.45, vstore=3.5, temp=0.0))
    assert trim.main([]) == 0
    assert stages == [[("search", 16)], [("held", 11), ("search", 11), ("search", 12)]]
    assert "trim_code = 11" in capsys.readouterr().out


def test_listed_trim_follows_the_process(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert trim.listed_trim() == trim.LISTED_TRIM["ss"]
    assert trim.listed_trim("ff") == trim.LISTED_TRIM["ff"]


def test_unlisted_process_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "nokit")
    with pytest.raises(sim.SimulationError):
        trim.listed_trim()
