"""The logic's simulation builds (tb/logic_build.py): a shared Verilator build is run only when it
is of today's sources and options, and a simulator that is not one of the two is refused."""

import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

from tb import logic_build  # noqa: E402


def test_runner_for_refuses_a_folder_without_a_build(tmp_path):
    """A training handed a build folder that holds no build never runs (no stale or missing model)."""
    with pytest.raises(logic_build.BenchError, match="holds no logic build"):
        logic_build.runner_for(tmp_path)


def test_runner_for_refuses_a_build_of_other_sources(tmp_path):
    """Guards against a shared build made before a source changed: its digest differs, so it is refused."""
    stamp = logic_build._stamp("verilator")
    (tmp_path / logic_build.STAMP).write_text(json.dumps(dict(stamp, sources_sha256="0" * 64)))
    with pytest.raises(logic_build.BenchError, match="not of today's sources and options"):
        logic_build.runner_for(tmp_path)


def test_runner_for_refuses_a_build_of_other_options(tmp_path):
    """A build without --x-initial-edge (the unreset start of the failure note "The trainings on
    Verilator") is not today's build."""
    stamp = logic_build._stamp("verilator")
    stamp["args"] = [a for a in stamp["args"] if a != "--x-initial-edge"]
    (tmp_path / logic_build.STAMP).write_text(json.dumps(stamp))
    with pytest.raises(logic_build.BenchError, match="not of today's sources and options"):
        logic_build.runner_for(tmp_path)


def test_runner_for_takes_todays_build(tmp_path):
    (tmp_path / logic_build.STAMP).write_text(json.dumps(logic_build._stamp("verilator")))
    assert logic_build.runner_for(tmp_path) is not None


def test_build_refuses_an_unknown_simulator(tmp_path):
    with pytest.raises(ValueError, match="not one of"):
        logic_build.build(tmp_path, simulator="nokit")


def test_the_verilator_build_resets_on_the_first_edge():
    """The options that make the Verilator record equal Icarus's: delays, and rst_n's first edge."""
    assert "--timing" in logic_build.VERILATOR_ARGS and "--x-initial-edge" in logic_build.VERILATOR_ARGS
