import json
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def test_met_run_read():
    assert flow.figures(CASES / "met") == {"route_violations": 0, "setup_slack_ns": 0.510319,
                                           "hold_slack_ns": 0.0606366, "cells": 1491}


def test_missed_run_keeps_signs_and_count():
    figures = flow.figures(CASES / "missed")
    assert figures["setup_slack_ns"] == -0.237
    assert figures["hold_slack_ns"] == -0.0125
    assert figures["route_violations"] == 7


def test_setup_and_hold_not_swapped(tmp_path):
    shutil.copy(CASES / "met" / "5_2_route.json", tmp_path)
    (tmp_path / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": 0.3, "finish__timing__hold__ws": 0.7,
        "finish__design__instance__count__stdcell": 10}))
    figures = flow.figures(tmp_path)
    assert (figures["setup_slack_ns"], figures["hold_slack_ns"]) == (0.3, 0.7)


def test_missing_report_fails(tmp_path):
    shutil.copy(CASES / "met" / "6_report.json", tmp_path)
    with pytest.raises(flow.FlowError, match="5_2_route.json is missing"):
        flow.figures(tmp_path)


def test_missing_key_fails():
    with pytest.raises(flow.FlowError, match="finish__timing__hold__ws"):
        flow.figures(CASES / "no_hold")


def test_garbled_report_fails():
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.figures(CASES / "garbled")


@pytest.mark.parametrize("value", ["N/A", None, True, float("nan")])
def test_value_that_is_no_number_fails(tmp_path, value):
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps({"finish__timing__setup__ws": value}))
    with pytest.raises(flow.FlowError):
        flow.metric(path, "finish__timing__setup__ws")


@pytest.mark.parametrize("count", [-1, 2.5])
def test_violations_that_are_no_count_fail(tmp_path, count):
    shutil.copy(CASES / "met" / "6_report.json", tmp_path)
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": count}))
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)
