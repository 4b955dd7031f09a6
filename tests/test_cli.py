# ============================================================================
# test_cli.py : post script tests run as subprocesses
# ============================================================================

import numpy as np
import pytest

from conftest import NL_F, ROOT, nl_hd3_exact, run_cli, run_ngspice, write_raw
from test_response import ladder_h

# ---- decks -----------------------------------------------------------------

# Tones of 0.1 V peak per side at 100 kHz and 4 MHz drive a differential RC
# low-pass with its pole at 400 kHz. The 50 mV supply tone couples 1/20 into
# each of v(spp) and v(spn) in opposite senses, which gives 20 dB rejection.
FP_TONE = 400e3
R_T     = 1e3
C_T     = 1 / (2 * np.pi * R_T * FP_TONE)
TONE_DECK = f"""\
* tone and psrr bench
V1 inp m1 sin(0 0.1 100k)
V2 m1 0 sin(0 0.1 4meg)
Bn inn 0 V = -v(inp)
Rp inp outp {R_T}
Cp outp 0 {C_T}
Rn inn outn {R_T}
Cn outn 0 {C_T}
Vdd vdd 0 dc 1.8 sin(1.8 0.05 100k)
Bsp spp 0 V = 0.9 + 0.05*(v(vdd) - 1.8)
Bsn spn 0 V = 0.9 - 0.05*(v(vdd) - 1.8)
Bip ipp 0 V = 0.9 - 0.0005*(v(vdd) - 1.8)
Bin ipn 0 V = 0.9 + 0.0005*(v(vdd) - 1.8)
.control
set num_threads=1
tran 5n 100u 0 5n
write tones.raw v(inp) v(inn) v(outp) v(outn) v(vdd) v(spp) v(spn) v(ipp) v(ipn)
set filetype=ascii
write tones_ascii.raw v(inp) v(inn) v(outp) v(outn) v(vdd) v(spp) v(spn)
.endc
.end
"""


def db(x):
    return 20 * np.log10(abs(x))


PASS_DB  = db(1 / (1 + 1j * 100e3 / FP_TONE))     # -0.2633 dB
GAIN2_DB = db(1 / (1 + 1j * 4e6 / FP_TONE))       # -20.043 dB
STOP_DB  = PASS_DB - GAIN2_DB                     # +19.78 dB


@pytest.fixture(scope="session")
def tone_raws(tmp_path_factory):
    d = tmp_path_factory.mktemp("tones")
    run_ngspice(d, TONE_DECK)
    return d


@pytest.fixture(scope="session")
def cheb_raws(tmp_path_factory):
    """Differential 1 dB Chebyshev AC plots, 1 MHz edge, in both sweep orders."""
    d = tmp_path_factory.mktemp("cheb")
    f = np.logspace(4, 7.5, 3501)
    h = ladder_h(f, 2.023593, 0.994102, 2.023593, 1e6)
    vin = 0.5 + 0j
    for name, order in (("cheb_up.raw", slice(None)), ("cheb_down.raw", slice(None, None, -1))):
        write_raw(d / name, [{
            "name": "AC Analysis", "complex": True,
            "variables": [("frequency", "frequency"), ("v(inp)", "voltage"),
                          ("v(inn)", "voltage"), ("v(outp)", "voltage"), ("v(outn)", "voltage")],
            "data": [f[order], np.full(f.size, vin)[order], np.full(f.size, -vin)[order],
                     (0.9 + h * vin)[order], (0.9 - h * vin)[order]]}])
    return d


# ---- hd3 -------------------------------------------------------------------

@pytest.mark.parametrize("as_module", [True, False])
def test_hd3_cli(nl_raws, as_module):
    rc, fig, out, err = run_cli("hd3", [nl_raws / "nl.raw", "--plus", "v(outp)", "--minus",
                                        "v(outn)", "--f0", "100e3", "--periods", "4"],
                                as_module=as_module)
    assert rc == 0, err
    expect, a1 = nl_hd3_exact()
    assert set(fig) == {"hd3_dbc", "hd1_v"}
    assert fig["hd3_dbc"] == pytest.approx(expect, abs=0.02)
    assert fig["hd1_v"] == pytest.approx(a1, rel=1e-4)

    # %.6g output
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        assert value == f"{float(value):.6g}"


def test_hd3_cli_single_ended_name_and_ascii(nl_raws):
    rc, fig, _, err = run_cli("hd3", [nl_raws / "nl_ascii.raw", "--plus", "OUTP", "--f0",
                                      str(NL_F), "--periods", "3", "--name", "core_hd3"])
    assert rc == 0, err
    expect, a1 = nl_hd3_exact()
    assert fig["core_hd3"] == pytest.approx(expect, abs=0.02)
    assert fig["hd1_v"] == pytest.approx(a1 / 2, rel=1e-4)


def test_signoff_dir_relative_path(nl_raws, tmp_path):
    args = ["nl.raw", "--plus", "v(outp)", "--minus", "v(outn)", "--f0", "1e5", "--periods", "4"]
    rc, fig, _, err = run_cli("hd3", args, env_extra={"SIGNOFF_DIR": str(nl_raws)})
    assert rc == 0, err
    assert fig["hd3_dbc"] == pytest.approx(nl_hd3_exact()[0], abs=0.02)

    # script form from another directory
    rc, fig2, _, err = run_cli("hd3", args, env_extra={"SIGNOFF_DIR": str(nl_raws)},
                               as_module=False, cwd=tmp_path)
    assert rc == 0, err
    assert fig2 == fig

    # relative to the current directory without SIGNOFF_DIR
    rc, _, _, err = run_cli("hd3", args)
    assert rc != 0 and "nl.raw" in err and "not found" in err

    # absolute path ignores SIGNOFF_DIR
    rc, _, _, err = run_cli("hd3", [nl_raws / "nl.raw"] + args[1:],
                            env_extra={"SIGNOFF_DIR": str(tmp_path)})
    assert rc == 0, err


# ---- ac --------------------------------------------------------------------

def test_ac_cli_single_pole(rc_raws):
    rc, fig, _, err = run_cli("ac", [rc_raws / "rc_ac.raw", "--plus", "v(b)",
                                     "--target", "500"])
    assert rc == 0, err
    fc = 1000.0 * np.sqrt(10 ** 0.1 - 1)
    assert fig["fc_hz"] == pytest.approx(fc, rel=5e-3)
    assert fig["fc_err_pct"] == pytest.approx(100 * (fc - 500) / 500, abs=0.1)
    assert fig["ripple_db"] == pytest.approx(1.0, abs=1e-3)
    assert fig["dc_db"] == pytest.approx(0.0, abs=1e-3)


def test_ac_cli_error_pct_is_a_magnitude(rc_raws):
    rc, fig, _, err = run_cli("ac", [rc_raws / "rc_ac_ascii.raw", "--plus", "v(b)",
                                     "--ref-plus", "v(a)", "--target", "600", "--prefix", "rc"])
    assert rc == 0, err
    fc = 1000.0 * np.sqrt(10 ** 0.1 - 1)
    assert set(fig) == {"rc_fc_hz", "rc_fc_err_pct", "rc_ripple_db", "rc_dc_db"}
    assert fig["rc_fc_err_pct"] == pytest.approx(100 * (600 - fc) / 600, abs=0.1)
    assert fig["rc_fc_err_pct"] > 0


@pytest.mark.parametrize("name", ["cheb_up.raw", "cheb_down.raw"])
def test_ac_cli_chebyshev_differential(cheb_raws, name):
    rc, fig, _, err = run_cli("ac", [cheb_raws / name, "--plus", "v(outp)", "--minus", "v(outn)",
                                     "--ref-plus", "v(inp)", "--ref-minus", "v(inn)",
                                     "--prefix", "trim"], as_module=(name == "cheb_up.raw"))
    assert rc == 0, err
    assert fig["trim_fc_hz"] == pytest.approx(1e6, rel=5e-3)
    assert fig["trim_fc_err_pct"] < 0.5
    assert fig["trim_ripple_db"] == pytest.approx(1.0, abs=0.01)
    assert fig["trim_dc_db"] == pytest.approx(0.0, abs=2e-3)


def test_ac_cli_without_ref_is_plus_minus(cheb_raws):
    rc, fig, _, err = run_cli("ac", [cheb_raws / "cheb_up.raw", "--plus", "v(outp)",
                                     "--minus", "v(outn)"])
    assert rc == 0, err
    assert fig["fc_hz"] == pytest.approx(1e6, rel=5e-3)

    # 0.5 V per side gives 1 V differential
    assert fig["dc_db"] == pytest.approx(0.0, abs=2e-3)


def test_ac_cli_no_crossing_fails(rc_raws):
    rc, fig, out, err = run_cli("ac", [rc_raws / "rc_ac.raw", "--plus", "v(a)"])
    assert rc != 0 and out == ""
    assert "never falls" in err


def test_ac_cli_on_a_transient_file_fails(nl_raws):
    rc, _, _, err = run_cli("ac", [nl_raws / "nl.raw", "--plus", "v(outp)"])
    assert rc != 0 and "no plot is an AC plot" in err and "nl.raw" in err


def test_ac_cli_picks_the_ac_plot_of_several(rc_raws):
    rc, fig, _, err = run_cli("ac", [rc_raws / "multi.raw", "--plus", "v(b)"])
    assert rc == 0, err
    assert fig["fc_hz"] == pytest.approx(1000.0 * np.sqrt(10 ** 0.1 - 1), rel=5e-3)
    rc, _, _, err = run_cli("ac", [rc_raws / "multi.raw", "--plus", "v(b)", "--plot", "2"])
    assert rc != 0 and "not an AC" in err


# ---- tone ------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tones.raw", "tones_ascii.raw"])
def test_tone_cli_pass_and_stop(tone_raws, name):
    rc, fig, _, err = run_cli("tone", [tone_raws / name, "--out", "v(outp),v(outn)",
                                       "--in", "v(inp),v(inn)", "--freq", "100e3",
                                       "--freq2", "4e6", "--periods", "4"])
    assert rc == 0, err
    assert PASS_DB == pytest.approx(-0.2633, abs=1e-3)
    assert fig["pass_db"] == pytest.approx(PASS_DB, abs=0.01)
    assert fig["stop_db"] == pytest.approx(STOP_DB, abs=0.05)

    # positive when 4 MHz is attenuated
    assert fig["stop_db"] > 19


def test_tone_cli_in_amp_and_prefix(tone_raws):
    rc, fig, _, err = run_cli("tone", [tone_raws / "tones.raw", "--out", "v(outp),v(outn)",
                                       "--in-amp", "0.2", "--freq", "100e3", "--freq2", "4e6",
                                       "--periods", "4", "--prefix", "function"],
                              as_module=False)
    assert rc == 0, err
    assert fig["function_pass_db"] == pytest.approx(PASS_DB, abs=0.01)
    assert fig["function_stop_db"] == pytest.approx(STOP_DB, abs=0.05)

    # single tone
    rc, fig, _, err = run_cli("tone", [tone_raws / "tones.raw", "--out", "v(outp),v(outn)",
                                       "--in-amp", "0.2", "--freq", "100e3", "--periods", "4"])
    assert rc == 0, err
    assert set(fig) == {"pass_db"}


def test_tone_cli_stop_sign_with_gain_above_pass(tmp_path):
    """Gains of 0.5 and 0.005 give +40 dB stop, or -40 dB when swapped."""
    t = np.linspace(0, 45e-6, 45001)
    t = t + 1e-9 * np.sin(t * 7.1e5)
    f1, f2 = 100e3, 1e6
    vin = 0.1 * np.sin(2 * np.pi * f1 * t) + 0.1 * np.sin(2 * np.pi * f2 * t)
    out = 0.05 * np.sin(2 * np.pi * f1 * t + 0.3) - 0.0005 * np.sin(2 * np.pi * f2 * t)
    out2 = 0.0005 * np.sin(2 * np.pi * f1 * t) + 0.05 * np.sin(2 * np.pi * f2 * t)
    p = write_raw(tmp_path / "t.raw", [{
        "name": "Transient Analysis",
        "variables": [("time", "time"), ("v(in)", "voltage"), ("v(out)", "voltage"),
                      ("v(out2)", "voltage")],
        "data": [t, vin, out, out2]}])
    rc, fig, _, err = run_cli("tone", [p, "--out", "v(out)", "--in", "v(in)", "--freq", "1e5",
                                       "--freq2", "1e6", "--periods", "4"])
    assert rc == 0, err
    assert fig["pass_db"] == pytest.approx(db(0.5), abs=0.01)
    assert fig["stop_db"] == pytest.approx(40.0, abs=0.01)

    # swapped gains
    rc, fig, _, err = run_cli("tone", [p, "--out", "v(out2)", "--in", "v(in)", "--freq", "1e5",
                                       "--freq2", "1e6", "--periods", "4"])
    assert rc == 0, err
    assert fig["stop_db"] == pytest.approx(-40.0, abs=0.01)

    # 1.25 MHz makes 37.5 cycles in 3 periods of 100 kHz
    rc, _, _, err = run_cli("tone", [p, "--out", "v(out)", "--in", "v(in)", "--freq", "1e5",
                                     "--freq2", "1.25e6", "--periods", "3"])
    assert rc != 0 and "whole number of cycles" in err


def test_tone_cli_zero_output_gives_the_floor(tmp_path):
    t = np.linspace(0, 40e-6, 4001)
    p = write_raw(tmp_path / "z.raw", [{
        "name": "Transient Analysis",
        "variables": [("time", "time"), ("v(in)", "voltage"), ("v(out)", "voltage")],
        "data": [t, np.sin(2 * np.pi * 1e5 * t), np.full(t.size, 0.9)]}])
    rc, fig, _, err = run_cli("tone", [p, "--out", "v(out)", "--in", "v(in)", "--freq", "1e5",
                                       "--periods", "4"])
    assert rc == 0, err
    assert fig == {"pass_db": -200.0}


@pytest.fixture(scope="session")
def silent_raw(tmp_path_factory):
    """Live inputs at 100 kHz and 1 MHz, outputs with no tone or one of them."""
    t = np.linspace(0, 45e-6, 45001)
    t = t + 1e-9 * np.sin(t * 7.1e5)
    f1, f2 = 100e3, 1e6
    vin = 0.1 * np.sin(2 * np.pi * f1 * t) + 0.1 * np.sin(2 * np.pi * f2 * t)
    return write_raw(tmp_path_factory.mktemp("silent") / "s.raw", [{
        "name": "Transient Analysis",
        "variables": [("time", "time"), ("v(in)", "voltage"), ("v(flat)", "voltage"),
                      ("v(low)", "voltage"), ("v(pass)", "voltage"), ("v(dead_in)", "voltage"),
                      ("v(zero)", "voltage")],
        "data": [t, vin, np.full(t.size, 0.9),
                 0.9 + 1e-13 * np.sin(2 * np.pi * f1 * t),
                 0.9 + 0.05 * np.sin(2 * np.pi * f1 * t),
                 np.full(t.size, 0.9), np.zeros(t.size)]}])


@pytest.mark.parametrize("out", ["v(flat)", "v(low)", "v(zero)"])
def test_tone_cli_silent_output_floor_and_no_stop(silent_raw, out):
    rc, fig, _, err = run_cli("tone", [silent_raw, "--out", out, "--in", "v(in)", "--freq",
                                       "1e5", "--freq2", "1e6", "--periods", "4"])
    assert rc == 0, err
    assert fig == {"pass_db": -200.0, "stop_db": 0.0}


def test_tone_cli_unresolved_stop_tone_is_a_bound(silent_raw):
    """The 1 MHz tone is taken at 1e-10 of the 0.95 V peak, so the bound is 174.4 dB."""
    rc, fig, _, err = run_cli("tone", [silent_raw, "--out", "v(pass)", "--in", "v(in)",
                                       "--freq", "1e5", "--freq2", "1e6", "--periods", "4"])
    assert rc == 0, err
    assert fig["pass_db"] == pytest.approx(db(0.5), abs=0.01)
    assert fig["stop_db"] == pytest.approx(db(0.5) - db(0.95e-10 / 0.1), abs=0.05)


@pytest.mark.parametrize("args", [["--in", "v(dead_in)"], ["--in", "v(zero)"],
                                  ["--in-amp", "0"]])
def test_tone_cli_dead_input_fails(silent_raw, args):
    rc, fig, out, err = run_cli("tone", [silent_raw, "--out", "v(pass)"] + args
                                + ["--freq", "1e5", "--periods", "4"])
    assert rc != 0 and out == "" and fig == {}
    assert "no input tone" in err
    assert "Traceback" not in err


def test_psrr_cli_dead_output_fails(tmp_path):
    """Outputs stuck at 0.9 V fail instead of reading a 300 dB rejection."""
    t = np.linspace(0, 40e-6, 4001)
    vdd = 1.8 + 0.05 * np.sin(2 * np.pi * 1e5 * t)
    p = write_raw(tmp_path / "dead.raw", [{
        "name": "Transient Analysis",
        "variables": [("time", "time"), ("v(vdd)", "voltage"), ("v(outp)", "voltage"),
                      ("v(outn)", "voltage")],
        "data": [t, vdd, np.full(t.size, 0.9), np.full(t.size, 0.9) + 1e-16 * np.sin(t * 1e6)]}])
    rc, _, out, err = run_cli("psrr", [p, "--out", "v(outp),v(outn)", "--supply", "v(vdd)",
                                       "--freq", "1e5", "--periods", "4"])
    assert rc != 0 and out == ""
    assert "no output tone" in err


# ---- psrr ------------------------------------------------------------------

@pytest.mark.parametrize("outs,expect", [("v(spp),v(spn)", 20.0), ("v(ipp),v(ipn)", 60.0),
                                         ("v(spn),v(spp)", 20.0)])
def test_psrr_cli_sign(tone_raws, outs, expect):
    rc, fig, _, err = run_cli("psrr", [tone_raws / "tones.raw", "--out", outs,
                                       "--supply", "v(vdd)", "--freq", "100e3", "--periods", "4"])
    assert rc == 0, err
    assert fig["psrr_db"] == pytest.approx(expect, abs=0.01)


def test_psrr_cli_measures_the_supply_tone(tmp_path):
    """A measured 30 mV supply tone over a 3 mV output tone gives 20 dB."""
    t = np.cumsum(np.r_[0.0, np.random.default_rng(2).uniform(2e-9, 8e-9, 12000)])
    vdd = 1.8 + 0.03 * np.sin(2 * np.pi * 1e5 * t)
    outp = 0.9 - 0.0015 * np.sin(2 * np.pi * 1e5 * t + 0.4)
    outn = 0.9 + 0.0015 * np.sin(2 * np.pi * 1e5 * t + 0.4)
    p = write_raw(tmp_path / "s.raw", [{
        "name": "Transient Analysis",
        "variables": [("time", "time"), ("v(vdd)", "voltage"), ("v(outp)", "voltage"),
                      ("v(outn)", "voltage")],
        "data": [t, vdd, outp, outn]}], binary=False)
    rc, fig, _, err = run_cli("psrr", [p, "--out", "v(outp),v(outn)", "--supply", "v(vdd)",
                                       "--freq", "1e5", "--periods", "4", "--prefix", "psrr"],
                              as_module=False)
    assert rc == 0, err
    assert fig["psrr_psrr_db"] == pytest.approx(20.0, abs=0.01)


def test_psrr_cli_flat_supply_fails(tone_raws):
    rc, _, out, err = run_cli("psrr", [tone_raws / "tones.raw", "--out", "v(spp),v(spn)",
                                       "--supply", "v(inn),v(inn)", "--freq", "100e3",
                                       "--periods", "4"])
    assert rc != 0 and out == "" and "supply" in err


# ---- failures, every script ------------------------------------------------

def _args(script, raw):
    return {
        "hd3": [raw, "--plus", "v(outp)", "--minus", "v(outn)", "--f0", "1e5", "--periods", "4"],
        "ac": [raw, "--plus", "v(outp)", "--minus", "v(outn)"],
        "tone": [raw, "--out", "v(outp),v(outn)", "--in-amp", "0.2", "--freq", "1e5",
                 "--periods", "4"],
        "psrr": [raw, "--out", "v(outp),v(outn)", "--supply", "v(vdd)", "--freq", "1e5",
                 "--periods", "4"],
    }[script]


@pytest.fixture(scope="session")
def broken_raws(tmp_path_factory, tone_raws, cheb_raws):
    d = tmp_path_factory.mktemp("broken")
    tb = (tone_raws / "tones.raw").read_bytes()
    ta = (tone_raws / "tones_ascii.raw").read_bytes()
    out = {
        "empty": b"",
        "trunc_bin": tb[: len(tb) * 2 // 3],
        "trunc_ascii": ta[: len(ta) * 2 // 3],
        "garbled_header": tb.replace(b"No. Variables:", b"No. Variablez:", 1),
        "garbled_number": ta.replace(b"e-0", b"x-0", 1)[:],
    }
    paths = {}
    for k, v in out.items():
        paths[k] = d / f"{k}.raw"
        paths[k].write_bytes(v)
    paths["missing"] = d / "missing.raw"
    t = np.linspace(0, 40e-6, 401)
    paths["nan"] = write_raw(d / "nan.raw", [{
        "name": "Transient Analysis",
        "variables": [("time", "time"), ("v(outp)", "voltage"), ("v(outn)", "voltage"),
                      ("v(vdd)", "voltage")],
        "data": [t, np.where(t > 3e-5, np.nan, 0.1), np.zeros_like(t), np.ones_like(t)]}])
    return paths


@pytest.mark.parametrize("script", ["hd3", "ac", "tone", "psrr"])
@pytest.mark.parametrize("case", ["missing", "empty", "trunc_bin", "trunc_ascii",
                                  "garbled_header", "garbled_number", "nan"])
def test_cli_fails_on_bad_raw(broken_raws, script, case):
    path = broken_raws[case]
    rc, fig, out, err = run_cli(script, _args(script, path))
    assert rc != 0
    assert out == "" and fig == {}
    assert str(path) in err, err
    assert err.startswith(f"{script}: error:"), err
    assert "Traceback" not in err


@pytest.mark.parametrize("script", ["hd3", "tone", "psrr"])
def test_cli_fails_on_missing_vector(tone_raws, script):
    args = [str(a).replace("v(outp)", "v(nothere)") for a in _args(script, tone_raws / "tones.raw")]
    rc, _, out, err = run_cli(script, args)
    assert rc != 0 and out == ""
    assert "v(nothere)" in err and "tones.raw" in err
    assert "Traceback" not in err


def test_cli_bad_arguments_fail(tone_raws):
    rc, _, out, err = run_cli("hd3", [tone_raws / "tones.raw", "--plus", "v(outp)"])
    assert rc != 0 and out == ""

    # neither --in nor --in-amp
    rc, _, out, err = run_cli("tone", [tone_raws / "tones.raw", "--out", "v(outp)", "--freq",
                                       "1e5", "--periods", "4"])
    assert rc != 0 and out == ""


def test_cli_record_too_short_fails(nl_raws):
    rc, _, out, err = run_cli("hd3", [nl_raws / "nl.raw", "--plus", "v(outp)", "--f0", "1e5",
                                      "--periods", "7"])
    assert rc != 0 and out == "" and "shorter" in err


def test_scripts_exist_both_ways():
    for name in ("hd3", "ac", "tone", "psrr"):
        assert (ROOT / "measure" / f"{name}.py").is_file()
