# ============================================================================
# test_model.py : static fit and model substitution of the model bench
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


def curve(g=G, gk=0.0, g3=0.0, g5=0.0):
    return lambda v: g * v + gk * v * np.abs(v) + g3 * v ** 3 + g5 * v ** 5


def figures(gain=G):
    values = {"g_us": gain * 1e6, "gt1_us": 68.0, "gt3_us": 33.0}
    for suffix in model.FIGURE_SUFFIX.values():
        values.update({f"go{suffix}_us": 1.2, f"cin{suffix}_ff": 50.0, f"cout{suffix}_ff": 51.0})
    return values


# ---- static fit, known answers ----------------------------------------------

def test_static_fit_returns_a_pure_kink():
    vd = np.linspace(-0.3, 0.3, 301)
    fitted = model.static_fit(vd, 16e-6 * vd * np.abs(vd))
    assert fitted["gk"] == pytest.approx(16e-6, rel=1e-9)
    for key in ("g", "g3", "g5"):
        assert fitted[key] == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("terms", [
    dict(g=55.6e-6, gk=15.9e-6, g3=-57.2e-6, g5=116.7e-6),
    dict(g=33.2e-6, gk=-13.0e-6, g3=20.6e-6, g5=-497.4e-6),
])
def test_static_fit_returns_every_term_of_a_mix(terms):
    vd = np.linspace(-0.3, 0.3, 301)
    fitted = model.static_fit(vd, curve(**terms)(vd))
    for key, value in terms.items():
        assert fitted[key] == pytest.approx(value, rel=1e-9)


def test_static_fit_ignores_even_order():
    vd = np.linspace(-0.3, 0.3, 301)
    current = curve(gk=5e-6, g3=4e-6)(vd) + 1e-5 * vd ** 2 + 2e-7
    fitted = model.static_fit(vd, current)
    assert fitted["g"] == pytest.approx(G, rel=1e-9)
    assert fitted["gk"] == pytest.approx(5e-6, rel=1e-9)
    assert fitted["g3"] == pytest.approx(4e-6, rel=1e-9)


def test_static_fit_stops_at_its_span():
    # A steep term beyond the span must not reach the coefficients.
    vd = np.linspace(-0.3, 0.3, 301)
    outside = np.where(np.abs(vd) > model.FIT_SPAN + 1e-6,
                       -1e-3 * np.sign(vd) * (np.abs(vd) - model.FIT_SPAN) ** 2, 0.0)
    fitted = model.static_fit(vd, curve(gk=15e-6)(vd) + outside)
    assert fitted["g"] == pytest.approx(G, rel=1e-9)
    assert fitted["gk"] == pytest.approx(15e-6, rel=1e-9)


def test_static_terms_fit_each_role(tmp_path):
    raw = sweep_raw(tmp_path / "r.raw", [curve(gk=16e-6, g3=-57e-6, g5=117e-6),
                                         curve(g=68e-6, gk=15e-6),
                                         curve(g=33e-6, g5=-497e-6)])
    terms = model.static_terms(raw)
    assert terms["sig"]["g5"] == pytest.approx(117e-6, rel=1e-6)
    assert terms["t1"]["gk"] == pytest.approx(15e-6, rel=1e-6)
    assert terms["t1"]["g3"] == pytest.approx(0.0, abs=1e-12)
    assert terms["t3"]["g"] == pytest.approx(33e-6, rel=1e-6)


def test_static_terms_refuse_a_short_sweep(tmp_path):
    raw = sweep_raw(tmp_path / "s.raw", [curve()] * 3, span=0.2)
    with pytest.raises(SystemExit, match="does not sweep"):
        model.static_terms(raw)


def test_static_terms_refuse_a_missing_file(tmp_path):
    with pytest.raises(Exception, match="not found|No such file"):
        model.static_terms(tmp_path / "none.raw")


# ---- parameters and self-check ----------------------------------------------

def test_parameters_take_the_measured_g_and_the_fitted_terms():
    fit = dict(g=54.9e-6, gk=16e-6, g3=-57e-6, g5=117e-6)
    terms = {role: fit for role in model.ROLES.values()}
    fitted = model.parameters(figures(gain=55.6e-6), terms)
    assert fitted["sig"]["g"] == pytest.approx(55.6e-6)
    assert fitted["t3"]["g"] == pytest.approx(33e-6)
    for key in ("gk", "g3", "g5"):
        assert fitted["sig"][key] == fit[key]
    assert fitted["t1"]["cout"] == pytest.approx(51e-15)


def test_mismatch_scales_static_terms_by_the_span():
    fitted = model.parameters(figures(), {role: dict(g=G, gk=16e-6, g3=1e-9, g5=117e-6)
                                          for role in model.ROLES.values()})
    refit = {role: dict(values) for role, values in fitted.items()}
    # g3 doubled while near zero moves the curve by almost nothing
    refit["sig"]["g3"] = 2e-9
    assert model.mismatch(fitted, refit) < 1e-5
    refit["t1"]["gk"] += 0.02 * fitted["t1"]["g"] / model.FIT_SPAN
    assert model.mismatch(fitted, refit) == pytest.approx(0.02)
    refit["t3"]["cin"] *= 1.05
    assert model.mismatch(fitted, refit) == pytest.approx(0.05)


# ---- model cores in place of kgf_core ---------------------------------------

def test_model_cards_carry_every_term_and_read_back():
    fitted = model.parameters(figures(), {role: dict(g=G, gk=16e-6, g3=-57e-6, g5=117e-6)
                                          for role in model.ROLES.values()})
    cards = [line for line in model.model_cards(fitted) if line.startswith(".model")]
    assert len(cards) == 3
    for line in cards:
        words = line.split()
        values = {key: float(value) for key, value in (word.split("=") for word in words[3:])}
        assert list(values) == list(model.CARD_KEYS)
        assert values == pytest.approx(fitted[words[1][len("kgf_gm_"):]], rel=1e-6)


def test_tone_sources_match_the_hd3_bench():
    bench = [line.replace("100k)", "100000)") for line in
             (ROOT / "benches" / "hd3.sp").read_text().splitlines()
             if line.startswith(("vsigp", "vsign"))]
    lines = model.tone_sources(["vsigp sigp 0 dc 0.9 ac 0.5", "r1 a b 1k",
                                "vsign sign 0 dc 0.9 ac -0.5"])
    assert [lines[0], lines[2]] == bench
    assert lines[1] == "r1 a b 1k"


def test_transients_run_each_amplitude_in_antiphase(tmp_path):
    lines = model.transients(tmp_path, "model")
    assert lines.count("tran 10n 50u 0 10n") == len(model.TONES)
    for mvpp, peak in model.TONES.items():
        assert peak == pytest.approx(mvpp * 1e-3 / 4)
        assert f"alter @vsigp[sin] = [ 0.9 {peak:g} 100000 ]" in lines
        assert f"alter @vsign[sin] = [ 0.9 {-peak:g} 100000 ]" in lines
        assert f"write {tmp_path}/model_tran{mvpp}.raw v(outp) v(outn)" in lines


def test_modelled_ladder_takes_each_role_from_its_cell():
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


def test_modelled_refuses_an_unknown_core_cell():
    line = "xbad a b c d vcm vtail vbias cmo cmi vdd vss kgf_core_t2\n"
    with pytest.raises(SystemExit, match="no model role"):
        model.modelled(line)


def test_modelled_refuses_text_without_cores():
    with pytest.raises(SystemExit, match="no core instance"):
        model.modelled("r1 a b 1k\n")
