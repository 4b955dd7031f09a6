#!/usr/bin/env python3
# ============================================================================
# model.py : Verilog-A core model fitted and checked at one corner
# ============================================================================
"""Command bench of the model_cutoff, model_hd3 and model_track rows."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import hd3, rawfile, response  # noqa: E402
from trim import run_deck, searched_filter, tone_steps, with_sine  # noqa: E402

OSDI = ROOT / "build" / "model" / "kgf_gm.osdi"
LADDER = ROOT / "spice" / "kgf_ladder.spice"
CELLS = ROOT / "benches" / "include" / "core_cells.inc"

# Each core's role follows from its cell.
ROLES = {"kgf_core": "sig", "kgf_core_t1": "t1", "kgf_core_t3": "t3"}
FIGURE_SUFFIX = {"sig": "", "t1": "_t1", "t3": "_t3"}
CARD_KEYS = ("g", "gk", "g3", "g5", "go", "cin", "cout")

FIT_SPAN = 0.25                                # V, largest abs(vd) of the static fit
TERMS = {"g": 1, "gk": 2, "g3": 3, "g5": 5}    # static terms and their order in vd
F_TONE = 100e3
TONES = {400: 0.1, 100: 0.025}                 # mVpp and the peak of each side, as in hd3.sp
F_CHECK = 4e6                                  # second point of comparison
SELF_CHECK = 0.01                              # model cores refitted against their parameters


# ---- ngspice ----------------------------------------------------------------

def simulate(workdir, name, text, needed):
    return run_deck(workdir, name, text, needed, prog="model.py")


# ---- transistor filter: code at 27 C, cutoff and HD3 at the corner ----------

def tone_sources(lines):
    """Source lines with the 400 mVpp tone of hd3.sp added to the AC drive."""
    return with_sine(lines, TONES[400], F_TONE)


def transients(workdir, circuit):
    """One transient per amplitude, the tone set by alter between them."""
    return tone_steps(TONES, F_TONE, lambda mvpp: f"{workdir}/{circuit}_tran{mvpp}.raw")


def transistor_deck(header, netlist, workdir):
    return "\n".join([
        *tone_sources(searched_filter("model bench: transistor filter at the held code",
                                      header, netlist)),
        ".control",
        "ac dec 50 10k 5meg",
        ".include benches/include/cutoff.inc",
        'echo "fc_transistor_hz = $&cutoff"',
        f"write {workdir}/transistor.raw v(outp) v(outn)",
        *transients(workdir, "transistor"),
        ".endc",
        ".end",
    ]) + "\n"


# ---- cores through bias and DAC at the held code ------------------------------

def cores_deck(header, netlist, code, workdir):
    lines = [
        "* model bench: signal, t1 and t3 cores at the held code",
        f".include {header}",
        f".include {netlist}",
        ".include spice/kgf_ladder_params.spice",
        "vdd vdd 0 {vdd}",
        "vcm vcm 0 0.9",
    ]
    for bit in range(4):
        level = "vdd" if (code >> bit) & 1 else "0"
        lines.append(f"vtrim{bit} trim{bit} {level} 0")
    lines += [
        "xbias iref vdd 0 kgf_bias",
        "xdac iref trim0 trim1 trim2 trim3 vtail vbias vdd 0 kgf_trim_dac",
        ".control",
        f"setcs core_raw = {workdir}/cores.raw",
        ".endc",
        f".include {CELLS.relative_to(ROOT)}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def core_figures():
    names = []
    for suffix in FIGURE_SUFFIX.values():
        names += [f"go{suffix}_us", f"cin{suffix}_ff", f"cout{suffix}_ff"]
    return ["g_us", "gt1_us", "gt3_us"] + names


def basis(vd):
    return np.column_stack([vd * np.abs(vd) if name == "gk" else vd ** order
                            for name, order in TERMS.items()])


def static_fit(vd, current):
    """g, gk, g3 and g5 by least squares over abs(vd) up to FIT_SPAN."""
    # A small margin keeps the sweep's end points, which ngspice steps to
    # within rounding of FIT_SPAN.
    inside = np.abs(vd) <= FIT_SPAN + 1e-6
    solution = np.linalg.lstsq(basis(vd[inside]), current[inside], rcond=None)[0]
    return dict(zip(TERMS, solution))


def static_terms(raw):
    """Fitted coefficients of each role's static curve from the wide sweep."""
    plot = rawfile.read(raw)[0]
    sweep = plot.scale().real
    if sweep[0] > -FIT_SPAN + 1e-6 or sweep[-1] < FIT_SPAN - 1e-6:
        raise SystemExit(f"model.py: {raw} does not sweep to {FIT_SPAN} V")
    return {role: static_fit(sweep, plot.vector(f"id_{role}").real) for role in ROLES.values()}


def parameters(figures, terms):
    gains = {"sig": figures["g_us"], "t1": figures["gt1_us"], "t3": figures["gt3_us"]}
    fitted = {}
    for role, suffix in FIGURE_SUFFIX.items():
        # The card takes the measured small-signal G, not the fitted g. The
        # cutoff is set by the slope at vd = 0, which the 20 mV sweep reads
        # directly, whereas the fitted g trades against gk over the whole span
        # and moves with the core's higher-order terms. Swapping g adds only a
        # linear current, so the harmonics stay those of the fit.
        fitted[role] = dict(
            g=gains[role] * 1e-6,
            gk=terms[role]["gk"],
            g3=terms[role]["g3"],
            g5=terms[role]["g5"],
            go=figures[f"go{suffix}_us"] * 1e-6,
            cin=figures[f"cin{suffix}_ff"] * 1e-15,
            cout=figures[f"cout{suffix}_ff"] * 1e-15,
        )
    return fitted


def mismatch(fitted, refit):
    """Worst difference of two parameter sets, relative to each value.

    The static terms are compared by their current at FIT_SPAN against the
    linear term's, because one of them can lie near zero.
    """
    worst = 0.0
    for role, values in fitted.items():
        for key, value in values.items():
            if key in TERMS and key != "g":
                scale = values["g"] / FIT_SPAN ** (TERMS[key] - 1)
            else:
                scale = abs(value)
            if scale:
                worst = max(worst, abs(refit[role][key] - value) / scale)
    return worst


# ---- model cores in place of kgf_core -------------------------------------------

def modelled(text, old=None, new=None):
    """Text with each core instance replaced by the model core of its role."""
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) == 13 and words[0][0] in "xX" and words[-1].startswith("kgf_core"):
            if words[-1] not in ROLES:
                raise SystemExit(f"model.py: no model role for cell {words[-1]}")
            words[-1] = f"kgf_model_{ROLES[words[-1]]}"
            line, count = " ".join(words), count + 1
        lines.append(line)
    if count == 0:
        raise SystemExit("model.py: no core instance to replace")
    text = "\n".join(lines) + "\n"
    if old:
        text = re.sub(rf"^(\.(subckt|ends) ){old}\b", rf"\g<1>{new}", text, flags=re.M)
    return text


def model_cards(fitted):
    lines = [".control", f"pre_osdi {OSDI}", ".endc"]
    for role, values in fitted.items():
        lines.append(f".model kgf_gm_{role} kgf_gm "
                     + " ".join(f"{key}={values[key]:.6e}" for key in CARD_KEYS))
        # The model ignores the tail and common-mode pins, which only need a DC path.
        lines += [
            f".subckt kgf_model_{role} inp inn outp outn vcm vtail vbias cmo cmi vdd vss",
            f"ncore inp inn outp outn vcm kgf_gm_{role}",
            "rtail vtail vss 1g",
            "rbias vbias vss 1g",
            "rcmo cmo vss 1g",
            "rcmi cmi vss 1g",
            f".ends kgf_model_{role}",
        ]
    return lines


def ladder_harness(source_lines):
    """Supply, source, model ladder and ADC load, as the filter's harness."""
    return [
        "vdd vdd 0 {vdd}",
        "vcm vcm 0 0.9",
        *source_lines,
        "rsp sigp inp 1k",
        "rsn sign inn 1k",
        "xladder inp inn outp outn vcm vtail vbias",
        "+ cm1 cm1 cm2 cm2 cm3 cm3 vdd 0 kgf_ladder_model",
        "xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21",
        "xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21",
    ]


def model_ladder_deck(header, fitted, workdir):
    (workdir / "model_ladder.spice").write_text(
        modelled(LADDER.read_text(), "kgf_ladder", "kgf_ladder_model"))
    return "\n".join([
        "* model bench: ladder of model cores",
        *model_cards(fitted),
        f".include {header}",
        ".include spice/kgf_ladder_params.spice",
        f".include {workdir}/model_ladder.spice",
        *ladder_harness(tone_sources(["vsigp sigp 0 dc 0.9 ac 0.5",
                                      "vsign sign 0 dc 0.9 ac -0.5"])),
        ".control",
        "ac dec 50 10k 5meg",
        ".include benches/include/cutoff.inc",
        'echo "fc_model_hz = $&cutoff"',
        f"write {workdir}/model_ac.raw v(outp) v(outn)",
        *transients(workdir, "model"),
        ".endc",
        ".end",
    ]) + "\n"


def self_check_deck(fitted, workdir):
    (workdir / "model_cells.inc").write_text(modelled(CELLS.read_text()))
    return "\n".join([
        "* model bench: model cores on the core bench",
        *model_cards(fitted),
        "vdd vdd 0 1.8",
        "vcm vcm 0 0.9",
        ".control",
        f"setcs core_raw = {workdir}/model_cores.raw",
        ".endc",
        f".include {workdir}/model_cells.inc",
        ".end",
    ]) + "\n"


# ---- comparison -------------------------------------------------------------

def response_at(raw, freq):
    plot = rawfile.read(raw)[0]
    scale = plot.scale().real
    gain = response.mag_db(plot.vector("v(outp)") - plot.vector("v(outn)"))
    return float(np.interp(math.log(freq), np.log(scale), gain) - gain[0])


def third_harmonic(raw):
    figures = dict(hd3.figures([str(raw), "--plus", "v(outp)", "--minus", "v(outn)",
                                "--f0", f"{F_TONE:g}", "--periods", "3"]))
    return figures["hd3_dbc"]


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    if not OSDI.is_file():
        raise SystemExit(f"model.py: no compiled model {OSDI}, run make model")

    # transistors
    transistor = simulate(workdir, "transistor", transistor_deck(header, netlist, workdir),
                          ["trim_code", "fc_transistor_hz"])
    code = int(transistor["trim_code"])
    cores = simulate(workdir, "cores", cores_deck(header, netlist, code, workdir), core_figures())
    terms = static_terms(workdir / "cores.raw")
    fitted = parameters(cores, terms)

    # model cores refitted on the same bench
    check = simulate(workdir, "model_cores", self_check_deck(fitted, workdir), core_figures())
    refit = parameters(check, static_terms(workdir / "model_cores.raw"))
    worst = mismatch(fitted, refit)
    if worst > SELF_CHECK:
        raise SystemExit(f"model.py: model cores give their parameters back only within "
                         f"{worst:.2%}")

    # model ladder
    model = simulate(workdir, "model_ladder", model_ladder_deck(header, fitted, workdir),
                     ["fc_model_hz"])
    distortion = {(circuit, mvpp): third_harmonic(workdir / f"{circuit}_tran{mvpp}.raw")
                  for circuit in ("transistor", "model") for mvpp in TONES}

    # figures
    print(f"trim_code = {code}")
    for role, values in fitted.items():
        print(f"g_{role}_us = {values['g'] * 1e6:.5g}")
        print(f"g_fit_{role}_us = {terms[role]['g'] * 1e6:.5g}")
        print(f"gk_{role}_ua_per_v2 = {values['gk'] * 1e6:.5g}")
        print(f"g3_{role}_ua_per_v3 = {values['g3'] * 1e6:.5g}")
        print(f"g5_{role}_ua_per_v5 = {values['g5'] * 1e6:.5g}")
        print(f"go_{role}_us = {values['go'] * 1e6:.5g}")
        print(f"cin_{role}_ff = {values['cin'] * 1e15:.5g}")
        print(f"cout_{role}_ff = {values['cout'] * 1e15:.5g}")
    print(f"model_check_pct = {worst * 100:.3g}")
    fc_transistor = transistor["fc_transistor_hz"]
    fc_model = model["fc_model_hz"]
    print(f"fc_transistor_hz = {fc_transistor:.6g}")
    print(f"fc_model_hz = {fc_model:.6g}")
    print(f"fc_diff_pct = {abs(fc_model / fc_transistor - 1) * 100:.4g}")
    at_check = [response_at(workdir / name, F_CHECK) for name in ("transistor.raw", "model_ac.raw")]
    print(f"gain_4meg_transistor_db = {at_check[0]:.4g}")
    print(f"gain_4meg_model_db = {at_check[1]:.4g}")
    print(f"gain_4meg_diff_db = {abs(at_check[1] - at_check[0]):.4g}")
    for mvpp in TONES:
        for circuit in ("transistor", "model"):
            print(f"hd3_{circuit}_{mvpp}_dbc = {distortion[circuit, mvpp]:.4g}")
    track = max(abs(distortion["model", mvpp] - distortion["transistor", mvpp]) for mvpp in TONES)
    print(f"hd3_track_db = {track:.4g}")
    print(f"model_hd3_dbc = {distortion['model', 400]:.4g}")


if __name__ == "__main__":
    main()
