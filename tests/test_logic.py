"""Known answers and garbled logs for meas/logic.py, the reader of the logic bench's two Icarus
programs (bench/logic/). Each log in tests/cases/logic_*.log is written by hand in the forms
that the programs print."""
from pathlib import Path

import pytest

from meas.logic import LogicError, read_failures, read_unknowns

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


@pytest.mark.parametrize("name, answer", [
    ("logic_tb_pass.log", 0),
    ("logic_tb_fail.log", 2),
    ("logic_tb_missing_case.log", 1),  # a case that did not run is a failure
])
def test_failures_known_answers(name, answer):
    assert read_failures(text(name))[0] == answer


@pytest.mark.parametrize("name", [
    "logic_tb_garbled.log",
    "logic_tb_two_figures.log",
    "logic_tb_no_end.log",
    "logic_tb_miscount.log",
])
def test_garbled_bench_logs_raise(name):
    with pytest.raises(LogicError):
        read_failures(text(name))


def test_empty_log_raises():
    with pytest.raises(LogicError):
        read_failures("")


@pytest.mark.parametrize("name, unknowns, wrong", [
    ("logic_reset_pass.log", 0, 0),
    ("logic_reset_unknown.log", 1, 0),
    ("logic_reset_wrong.log", 1, 1),   # a copy that passed no window and ended with DONE x
])
def test_unknowns_known_answers(name, unknowns, wrong):
    assert read_unknowns(text(name))[:2] == (unknowns, wrong)


@pytest.mark.parametrize("name", [
    "logic_reset_short.log",
    "logic_reset_missing_result.log",
    "logic_reset_twice.log",
    "logic_reset_wrong_miscount.log",
])
def test_garbled_reset_logs_raise(name):
    with pytest.raises(LogicError):
        read_unknowns(text(name))


def test_reset_log_is_no_bench_log():
    with pytest.raises(LogicError):
        read_failures(text("logic_reset_pass.log"))


def test_bench_log_is_no_reset_log():
    with pytest.raises(LogicError):
        read_unknowns(text("logic_tb_pass.log"))
