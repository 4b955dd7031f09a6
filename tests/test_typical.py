# ============================================================================
# test_typical.py : verdict of make's one signoff sim
# ============================================================================

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import typical  # noqa: E402
from config import load  # noqa: E402

CASES   = ROOT / "tests" / "cases"
CONFIG  = load("tests/cases/typical.toml")
BENCHES = [bench["name"] for bench in CONFIG["all"]["bench"]]
KEYS    = typical.pending_keys((CASES / "typical.pending").read_text())


def verdict_of(case, returncode, text=None):
    text = (CASES / f"{case}.out").read_text() if text is None else text
    return typical.judge(text, returncode, BENCHES, ["tt"], CONFIG["all"]["spec"], KEYS, CONFIG["name"])


def failures(verdict):
    return "\n".join(verdict.failures)


# ---- passes
def test_listed_miss_passes_and_is_shown():
    verdict = verdict_of("listed_miss", 1)
    assert verdict.passed, failures(verdict)
    assert len(verdict.listed) == 1
    assert verdict.listed[0].startswith("row model_track, missed")
    assert verdict.listed[0].endswith("[filter:spec:model_track]")


def test_stretch_miss_gates_nothing():
    verdict = verdict_of("listed_miss", 1)
    assert [line.split(",")[0] for line in verdict.stretch] == ["row power_target"]


def test_all_met_passes_and_names_the_stale_listing():
    verdict = verdict_of("all_met", 0)
    assert verdict.passed, failures(verdict)
    assert verdict.met == 5
    assert verdict.stale == ["model_track (filter:spec:model_track)"]


# ---- failures
def test_unlisted_miss_fails_and_names_the_row():
    verdict = verdict_of("unlisted_miss", 1)
    assert not verdict.passed
    assert verdict.failures == ["row power missed, not in signoff/pending: "
                                "1.084551 mW (at most 1) at tt"]


def test_crash_fails_and_names_the_run():
    verdict = verdict_of("crash", 1)
    assert not verdict.passed
    assert verdict.failures[0].startswith("run model tt failed: ngspice: Error:")
    assert any(line.startswith("row model_cutoff not measured") for line in verdict.failures)


def test_crash_fails_even_when_its_rows_are_listed():
    keys = KEYS + ["filter:spec:model_*"]
    text = (CASES / "crash.out").read_text()
    verdict = typical.judge(text, 1, BENCHES, ["tt"], CONFIG["all"]["spec"], keys, CONFIG["name"])
    assert [line.split(":")[0] for line in verdict.failures] == ["run model tt failed"]


def test_bench_without_a_figure_fails():
    verdict = verdict_of("silent", 1)
    assert "run power tt failed: no line 'name = number' was printed" in verdict.failures


def test_unparsed_output_fails():
    verdict = verdict_of("unparsed", 1)
    assert not verdict.passed
    text = failures(verdict)
    assert "unparsed line: Traceback (most recent call last):" in text
    assert "row model_track: not in the output" in text
    assert "run model tt: no result line" in text
    assert "cut short" in text


def test_signoff_error_fails():
    verdict = verdict_of("error", 2)
    assert not verdict.passed
    assert "unparsed line: SIGNOFF ERROR: there is no bench modle; there are: trim, power, model" \
        in verdict.failures
    assert "signoff sim exited with 2" in verdict.failures


def test_missing_row_fails():
    text = "".join(line for line in (CASES / "listed_miss.out").read_text().splitlines(keepends=True)
                   if not line.startswith("row cutoff,"))
    verdict = verdict_of("listed_miss", 1, text)
    assert verdict.failures == ["row cutoff: not in the output"]


def test_missing_corner_fails():
    text = (CASES / "all_met.out").read_text()
    verdict = typical.judge(text, 0, BENCHES, ["tt", "ss_cold"], CONFIG["all"]["spec"], KEYS, CONFIG["name"])
    assert "run trim ss_cold: no result line" in verdict.failures


@pytest.mark.parametrize("returncode", [1, 2, -9])
def test_unexplained_exit_fails(returncode):
    verdict = verdict_of("all_met", returncode)
    assert not verdict.passed
    assert verdict.failures[0].startswith(f"signoff sim exited with {returncode}")


# ---- pending keys
@pytest.mark.parametrize("key, row, covered", [
    ("filter:spec:model_track", "model_track", True),
    ("filter:spec:model_*", "model_track", True),
    ("filter:spec", "model_track", True),
    ("filter:spec:model_track", "model_cutoff", False),
    ("core:spec:model_track", "model_track", False),
    ("model_track", "model_track", False),
    ("noise_target", "noise_target", False),
])
def test_pending_key_covers_a_row(key, row, covered):
    assert (typical.listing([key], "filter", row) is not None) == covered
