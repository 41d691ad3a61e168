# ----------------------------------------------------------------------------
#  test_blocks.py    stages of the blocks bench
# ----------------------------------------------------------------------------

import pathlib
import threading
import time
import types

import pytest

import blocks
import sim


def part(name, value, needs=(), seen=None, gate=None):
    def run(ctx):
        missing = [key for key in needs if key not in ctx.figures]
        if missing:
            raise sim.SimError("%s misses %s" % (name, missing))
        if seen is not None:
            seen[name] = ctx.workdir.name
        if gate is not None:
            gate.wait(timeout=5)
        return {name: value}
    return types.SimpleNamespace(run=run)


def context(tmp_path):
    return types.SimpleNamespace(workdir=pathlib.Path(tmp_path), figures={})


@pytest.fixture
def ctx(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks.dataclasses, "replace",
                        lambda ctx, workdir, figures: types.SimpleNamespace(workdir=workdir,
                                                                            figures=figures))
    return context(tmp_path)


def test_chain_passes_figures_on(ctx, capsys):
    seen = {}
    chain = (("first", part("a", 1.0, seen=seen)), ("second", part("b", 2.0, ("a",), seen)))
    assert blocks.run_chain(ctx, chain, {}) == {"a": 1.0, "b": 2.0}
    assert seen == {"a": "first", "b": "second"}
    assert capsys.readouterr().out.splitlines() == ["a = 1", "b = 2"]


def test_stage_runs_chains_side_by_side(ctx, capsys, monkeypatch):
    # each chain waits for the other, so the stage ends only if both run at once
    monkeypatch.setenv("SNIB_JOBS", "2")
    gate = threading.Barrier(2)
    stage = ((("left", part("l", 3.0, ("v",), gate=gate)),),
             (("right", part("r", 4.0, ("v",), gate=gate)),))
    assert blocks.run_stage(ctx, stage, {"v": 0.0}) == {"l": 3.0, "r": 4.0}
    assert sorted(capsys.readouterr().out.splitlines()) == ["l = 3", "r = 4"]


def test_stage_runs_one_chain_at_a_time_by_default(ctx, monkeypatch):
    monkeypatch.delenv("SNIB_JOBS", raising=False)
    running, most = [], []

    def counted(name, value):
        def run(context):
            running.append(name)
            most.append(len(running))
            time.sleep(0.02)
            running.remove(name)
            return {name: value}
        return types.SimpleNamespace(run=run)

    stage = ((("a", counted("a", 1.0)),), (("b", counted("b", 2.0)),),
             (("c", counted("c", 3.0)),))
    assert blocks.run_stage(ctx, stage, {}) == {"a": 1.0, "b": 2.0, "c": 3.0}
    assert max(most) == 1


def test_stage_failure_stops_the_bench(ctx):
    stage = ((("good", part("g", 1.0)),), (("bad", part("b", 2.0, ("absent",))),))
    with pytest.raises(sim.SimError):
        blocks.run_stage(ctx, stage, {})


def test_later_chain_does_not_see_its_neighbours(ctx):
    stage = ((("one", part("x", 1.0)),), (("two", part("y", 2.0, ("x",))),))
    with pytest.raises(sim.SimError):
        blocks.run_stage(ctx, stage, {})


def test_every_part_in_one_stage_only():
    names = []
    for stage in blocks.STAGES:
        chains = (stage,) if isinstance(stage[0][0], str) else stage
        for chain in chains:
            names += [name for name, _ in chain]
    assert sorted(names) == sorted(["reference", "support", "vco", "pushing", "amplitude",
                                    "varactor", "dividers", "pump", "model", "noise"])
