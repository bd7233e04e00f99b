"""Figures read by the load-step study runner from a run log."""

import importlib.util

import pytest

from verdrop.spice import ROOT

SPEC = importlib.util.spec_from_file_location("step_study", ROOT / "scripts" / "step_study.py")
step_study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(step_study)


def test_numbers_are_read_and_a_missing_figure_is_left_out():
    text = "Doing analysis at TEMP = 27\npm_deg = \nugf_hz = 1.23e+05\ndrop_r1_mv = 386.6\n"
    figures = step_study.read_figures(text)
    print(f"read {figures}")
    assert figures == {"ugf_hz": 1.23e5, "drop_r1_mv": 386.6}


@pytest.mark.parametrize("line", ["drop_r1_mv = 3.8.6", "rise_f1_mv = 1e"])
def test_a_garbled_number_fails(line):
    with pytest.raises(RuntimeError):
        step_study.read_figures(line + "\n")


def test_a_run_without_its_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(step_study, "ROOT", tmp_path)
    monkeypatch.setattr(step_study, "STUDY", tmp_path / "build" / "study")
    monkeypatch.setattr(step_study.subprocess, "run", lambda *args, **kwargs: None)
    folder = tmp_path / "build" / "study" / "none"
    folder.mkdir(parents=True)
    try:
        step_study.run_point("none", folder, "step", "tt", [("cload", "50p")], None)
    except RuntimeError as error:
        print(f"refused: {error}")
    else:
        raise AssertionError("a run without a log must fail")
