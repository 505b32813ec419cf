from pathlib import Path

import pytest

from measure.logic import LISTED_MISSES, BenchError, bench_failures


def result(name, failures):
    return {"name": name, "failures": failures}


def test_listed_miss_kept_apart_and_others_counted():
    results = {"planned": ["a", "b", "c"],
               "results": [result("a", ["K off"]), result("b", []), result("c", ["no lock", "K off"])]}
    lines, misses = bench_failures(results, listed={"a": "known"})
    assert lines == ["c: no lock", "c: K off"]
    assert misses == ["a: K off"]


def test_listed_case_without_result_still_counts():
    results = {"planned": ["a", "b"], "results": [result("b", [])]}
    lines, misses = bench_failures(results, listed={"a": "known"})
    assert lines == ["a: no result (the simulation ended before it)"]
    assert misses == []


def test_no_plan_fails():
    with pytest.raises(BenchError):
        bench_failures({"planned": [], "results": []})


def test_listed_misses_name_planned_cases(monkeypatch):
    monkeypatch.syspath_prepend(str(Path(__file__).resolve().parents[1] / "rtl" / "tb"))
    monkeypatch.delenv("LOGIC_CASES", raising=False)
    from test_logic import plan

    names = {name for name, _, _ in plan()}
    assert LISTED_MISSES and set(LISTED_MISSES) <= names
