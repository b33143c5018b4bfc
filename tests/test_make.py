# The Makefile's goals with and without the kit

import os
import subprocess

import pytest


def _make(*goals, kit=True):
    environment = {name: value for name, value in os.environ.items() if kit or name != "PDK_ROOT"}
    return subprocess.run(["make", "-n", *goals], capture_output=True, text=True, env=environment)


@pytest.mark.parametrize("goals", [(), ("reports",), ("designs",)])
def test_the_main_job_needs_no_kit(goals):
    done = _make(*goals, kit=False)
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("goal", ["extract", "library", "drivers", "liberty", "held-out", "rebuilt", "test",
                                  "characterise", "liberty/plain/wuqrit_plain_tt.lib"])
def test_a_target_that_reads_the_kit_names_pdk_root_when_it_is_missing(goal):
    done = _make(goal, kit=False)
    assert done.returncode != 0 and "PDK_ROOT is not set" in done.stderr
    assert _make(goal).returncode == 0
