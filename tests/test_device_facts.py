# Device facts of the plan against the kit's models

import pytest

from verdrop.sizing import facts
from verdrop.sizing.facts import QUANTITIES, evaluate, measure, measure_all, pick, plan_facts, within
from verdrop.spice import ROOT, SimulationError

WORKDIR = ROOT / "build" / "test" / "facts"

# List plan misses as measured at VIN = 1.6 V
MISSES = {
    "nfet_03v3_nvt current at VGS = 0, 125 C, least":
        "measured 4.95 uA/um at fs, 125 C, plan 11 uA/um",
    "nfet_03v3_nvt current at VGS = 0, 125 C, greatest":
        "measured 15.89 uA/um at sf, 125 C, plan 18 uA/um",
}


def cases():
    params = []
    for fact in plan_facts():
        marks = [pytest.mark.xfail(strict=True, reason=MISSES[fact.text])] if fact.text in MISSES else []
        params.append(pytest.param(fact, id=fact.text, marks=marks))
    return params


@pytest.fixture(scope="module")
def results():
    measured = measure_all(WORKDIR)
    for process, rows in measured.items():
        for temp, row in rows.items():
            figures = ", ".join(f"{quantity} {value:.4f}" for quantity, value in row.items())
            print(f"{process} {temp} C: {figures}")
    return measured


@pytest.mark.parametrize("fact", cases())
def test_plan_figure(results, fact):
    key, value = evaluate(fact, results)
    print(f"{fact.text}: measured {value:.4f} {fact.unit} at {key[0]}, {key[1]} C, "
          f"plan {fact.figure:g} {fact.unit}")
    assert within(value, fact.figure, fact.tolerance)
    if fact.at:
        assert key == fact.at


def test_every_figure_is_measured(results):
    assert set(results) == set(facts.PROCESSES)
    for rows in results.values():
        assert set(rows) == set(facts.TEMPERATURES)
        for row in rows.values():
            assert set(row) == set(QUANTITIES)


def test_tolerance_edge():
    assert within(0.3199, 0.31)
    assert within(0.3001, 0.31)
    assert not within(0.3201, 0.31)
    assert not within(0.2999, 0.31)
    assert not within(12.0, 11.4, tolerance=0.5)


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_pick_in_either_order(order):
    pairs = [(("ff", 125), 0.58), (("ss", -40), 0.77)]
    if order == "high first":
        pairs.reverse()
    values = dict(pairs)
    assert pick(values, "least") == (("ff", 125), 0.58)
    assert pick(values, "greatest") == (("ss", -40), 0.77)


def test_unreached_target_fails(monkeypatch, tmp_path):
    # Stop the sweep below every 5 mA gate level, so those measurements find no crossing
    monkeypatch.setattr(facts, "SWEEP", (0.0, 0.5, 0.001))
    with pytest.raises(SimulationError):
        measure("tt", tmp_path)
