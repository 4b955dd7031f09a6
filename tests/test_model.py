# ============================================================================
# test_model.py : cubic fit and model substitution of the model bench
# ============================================================================

import sys

import numpy as np
import pytest

from conftest import ROOT, write_raw

sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

G = 55e-6


def sweep_raw(path, currents, points=301, span=0.3):
    """DC sweep of vd with one differential current per role."""
    vd = np.linspace(-span, span, points)
    columns = [vd] + [current(vd) for current in currents]
    variables = [("v(vd)", "voltage")] + [(f"id_{role}", "current")
                                          for role in ("sig", "t1", "t3")]
    return write_raw(path, [{"name": "DC transfer characteristic",
                             "variables": variables, "data": columns}])


# ---- cubic term, known answers ----------------------------------------------

@pytest.mark.parametrize("g3", [2.5e-6, -56e-6, 0.0])
def test_cubic_returns_pure_cubic(tmp_path, g3):
    raw = sweep_raw(tmp_path / "c.raw", [lambda v, g3=g3: G * v + g3 * v ** 3,
                                         lambda v: 2 * G * v,
                                         lambda v: G * v - 1e-6 * v ** 3])
    fitted = model.cubic(raw)
    assert fitted["sig"] == pytest.approx(g3, abs=2e-9)
    assert fitted["t1"] == pytest.approx(0.0, abs=2e-9)
    assert fitted["t3"] == pytest.approx(-1e-6, rel=1e-3)


def test_cubic_matches_third_harmonic_with_fifth_order(tmp_path):
    # A fifth-order term adds 5 g5 A^2 / 4 to the equivalent cubic at A_PEAK.
    g3, g5 = -20e-6, 300e-6
    raw = sweep_raw(tmp_path / "f.raw", [lambda v: G * v + g3 * v ** 3 + g5 * v ** 5,
                                         lambda v: G * v, lambda v: G * v])
    expected = g3 + 5 * g5 * model.A_PEAK ** 2 / 4
    assert model.cubic(raw)["sig"] == pytest.approx(expected, rel=1e-3)


def test_cubic_ignores_even_order(tmp_path):
    raw = sweep_raw(tmp_path / "e.raw", [lambda v: G * v + 1e-5 * v ** 2 + 4e-6 * v ** 3,
                                         lambda v: G * v, lambda v: G * v])
    assert model.cubic(raw)["sig"] == pytest.approx(4e-6, rel=1e-3)


def test_cubic_refuses_a_short_sweep(tmp_path):
    raw = sweep_raw(tmp_path / "s.raw", [lambda v: G * v] * 3, span=0.1)
    with pytest.raises(SystemExit, match="does not sweep"):
        model.cubic(raw)


def test_cubic_refuses_a_missing_file(tmp_path):
    with pytest.raises(Exception, match="not found|No such file"):
        model.cubic(tmp_path / "none.raw")


# ---- model cores in place of kgf_core ---------------------------------------

def test_modelled_ladder_takes_each_role_from_its_tail():
    text = model.modelled(model.LADDER.read_text(), "kgf_ladder", "kgf_ladder_model")
    cores = {line.split()[0]: line.split()[-1] for line in text.splitlines()
             if line.split() and line.split()[-1].startswith("kgf_model_")}
    assert cores == {"xin1": "kgf_model_sig", "xin2": "kgf_model_sig",
                     "xt1": "kgf_model_t1", "x21": "kgf_model_sig",
                     "x12": "kgf_model_sig", "x32": "kgf_model_sig",
                     "x23": "kgf_model_sig", "xt3": "kgf_model_t3"}
    assert ".subckt kgf_ladder_model " in text
    assert ".ends kgf_ladder_model" in text
    assert " kgf_core" not in text


def test_modelled_refuses_an_unknown_tail():
    line = "xbad a b c d vcm vtail_x vbias cmo cmi vdd vss kgf_core\n"
    with pytest.raises(SystemExit, match="no model role"):
        model.modelled(line)


def test_modelled_refuses_text_without_cores():
    with pytest.raises(SystemExit, match="no kgf_core"):
        model.modelled("r1 a b 1k\n")
