#!/usr/bin/env python3
# ============================================================================
# filter_checks.py : recorded checks of the whole filter, outside CI
# ============================================================================
"""Usage: filter_checks.py {swing,cmstep,tail,all} [--corner tt]. Results in build/checks/."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from config import corner_names  # noqa: E402
from measure import rawfile, tones  # noqa: E402

OUT = ROOT / "build" / "checks"
# the drawn cores as extracted, the other cells as netlisted
CELLS = ("build/extracted/kgf_core.spice", "build/extracted/kgf_core_t1.spice",
         "build/extracted/kgf_core_t3.spice", "build/netlist/kgf_bias.spice",
         "build/netlist/kgf_trim_dac.spice")


def run(name, corner, body, harness=None):
    header = subprocess.run([sys.executable, str(ROOT / "benches" / "corner.py"), corner],
                            check=True, capture_output=True, text=True).stdout
    missing = [cell for cell in CELLS if not (ROOT / cell).is_file()]
    if missing:
        raise SystemExit(f"filter_checks.py: {', '.join(missing)} missing, run `make fit` first")
    includes = "\n".join(f".include {ROOT}/{cell}" for cell in CELLS)
    if harness is None:
        harness = f".include {ROOT}/benches/include/harness.inc"
    deck = OUT / f"{name}_{corner}.sp"
    deck.write_text(f"* {name} at {corner}\n{header}{includes}\n{harness}\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "benches" / "spiceinit")))
    log = OUT / f"{name}_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout, re.M):
        raise SystemExit(f"filter_checks.py: ngspice failed in {name}, see {log}")
    return result.stdout


# ---- node swings at 0.9 of the cutoff
def swing(corner):
    raw = OUT / f"swing_{corner}.raw"
    body = f""".include {ROOT}/benches/include/trim_search.inc
vdd vdd 0 {{vdd}}
vsigp sigp 0 dc 0.9 ac 0.5 sin(0.9 0.1 900k)
vsign sign 0 dc 0.9 ac -0.5 sin(0.9 -0.1 900k)
.control
set num_threads=1
tran 5n 30u 0 5n
write {raw} v(sigp) v(sign) v(xdut.xladder.n1p) v(xdut.xladder.n1n) v(xdut.xladder.n2p) v(xdut.xladder.n2n) v(outp) v(outn)
.endc"""
    run("swing", corner, body)
    plot = rawfile.read(raw)[0]
    time = plot.vector("time").real

    def amplitude(plus, minus):
        signal = plot.vector(plus).real - plot.vector(minus).real
        return tones.tone(time, signal, 900e3, periods=9)[0]

    source = amplitude("v(sigp)", "v(sign)")
    lines = [f"400 mVpp differential at 900 kHz, {corner}, peak differential swing:"]
    for label, plus, minus in (("node 1", "v(xdut.xladder.n1p)", "v(xdut.xladder.n1n)"),
                               ("node 2", "v(xdut.xladder.n2p)", "v(xdut.xladder.n2n)"),
                               ("output", "v(outp)", "v(outn)")):
        value = amplitude(plus, minus)
        lines.append(f"{label:8s} {value * 1e3:7.1f} mV  ({value / source:.2f} of the input)")
    output = plot.vector("v(outp)").real - plot.vector("v(outn)").real
    lines.append(f"output HD3 {tones.hd3_dbc(time, output, 900e3, periods=9):.1f} dBc")
    report("swing", corner, lines)


# ---- common-mode step on node 3
def cmstep(corner):
    raw = OUT / f"cmstep_{corner}.raw"
    body = f"""vdd vdd 0 {{vdd}}
vsigp sigp 0 dc 0.9
vsign sign 0 dc 0.9
istepp 0 outp dc 0 pulse(0 1u 2u 1n 1n 10u 20u)
istepn 0 outn dc 0 pulse(0 1u 2u 1n 1n 10u 20u)
.control
set num_threads=1
alter etrim3 gain = 1
tran 1n 8u 0 1n
write {raw} v(outp) v(outn)
.endc"""
    run("cmstep", corner, body)
    plot = rawfile.read(raw)[0]
    time = plot.vector("time").real
    common = (plot.vector("v(outp)").real + plot.vector("v(outn)").real) / 2
    before = np.mean(common[(time > 1.5e-6) & (time < 2e-6)])
    after = np.mean(common[(time > 7e-6) & (time < 8e-6)])
    window = (time > 2e-6) & (time < 7e-6)
    step = after - before
    overshoot = (np.max(common[window]) - after) / step if step > 0 else (np.min(common[window]) - after) / step
    zeta = -np.log(overshoot) / np.sqrt(np.pi ** 2 + np.log(overshoot) ** 2) if overshoot > 0 else 1.0
    lines = [f"1 uA common-mode current step into each output, code 8, {corner}:",
             f"settled step {step * 1e3:.2f} mV, overshoot {max(overshoot, 0) * 100:.1f} %",
             f"second-order estimate: damping {zeta:.2f}, phase margin about {100 * zeta:.0f} deg"]
    report("cmstep", corner, lines)


# ---- tail line ripple, DAC against held lines
TAIL_TONES = {400: 0.1, 100: 0.025}    # mVpp and the peak a side, as in hd3.sp
TAIL_LINES = ("vtail", "vbias")


def variant_harness(name, dac_lines, extra):
    """The harness around a copy of kgf_filter with its DAC outputs and extra lines changed."""
    harness = (ROOT / "benches" / "include" / "harness.inc").read_text()
    instance = "xdut inp inn outp outn vcm trim0 trim1 trim2 trim3 vdd 0 kgf_filter"
    if instance not in harness:
        raise SystemExit("filter_checks.py: no kgf_filter instance in harness.inc")
    cell = "\n".join([
        f".subckt {name} inp inn outp outn vcm trim0 trim1 trim2 trim3 vdd vss",
        "xbias iref vdd vss kgf_bias",
        f"xdac iref trim0 trim1 trim2 trim3 {dac_lines} vdd vss kgf_trim_dac",
        *extra,
        "xladder inp inn outp outn vcm vtail vbias",
        "+ cm1 cm1 cm2 cm2 cm3 cm3 vdd vss kgf_ladder",
        f".ends {name}",
    ])
    return harness.replace(instance, instance.replace("kgf_filter", name)) + "\n" + cell


def held_harness(levels):
    """Tail and CMFB lines on ideal sources at their quiescent levels."""
    # The DAC stays in, on its own diode outputs, so the bias and its current
    # draw are those of the filter. Only the lines change hands.
    return variant_harness("kgf_filter_held", "vtail_dac vbias_dac",
                           [f"vholdtail vtail vss {levels['vtail']:.9g}",
                            f"vholdbias vbias vss {levels['vbias']:.9g}"])


def probe_harness():
    """A 1 A AC current into each line, switched by the AC magnitudes."""
    return variant_harness("kgf_filter_probe", "vtail vbias",
                           ["iprobetail vss vtail dc 0 ac 1", "iprobebias vss vbias dc 0 ac 0"])


def tail_transients(raw, code=None):
    lines = ["save v(outp) v(outn) v(xdut.vtail) v(xdut.vbias)"]
    if code is not None:
        lines += [f"alter etrim{bit} gain = {(code >> bit) & 1}" for bit in range(4)]
    for mvpp, peak in TAIL_TONES.items():
        lines += [
            f"alter @vsigp[sin] = [ 0.9 {peak:g} 100k ]",
            f"alter @vsign[sin] = [ 0.9 {-peak:g} 100k ]",
            "tran 10n 50u 0 10n",
            f"write {raw(mvpp)} v(outp) v(outn) v(xdut.vtail) v(xdut.vbias)",
        ]
    return lines


def tail_figures(raw):
    plot = rawfile.read(raw)[0]
    time = plot.vector("time").real
    output = plot.vector("v(outp)").real - plot.vector("v(outn)").real
    figures = {"hd3": tones.hd3_dbc(time, output, 100e3, periods=3)}
    for line in TAIL_LINES:
        level = plot.vector(f"v(xdut.{line})").real
        figures[line] = tones.components(time, level, [200e3], f_base=100e3, periods=3)[0]
    return figures


def tail(corner):
    sources = """vdd vdd 0 {vdd}
vsigp sigp 0 dc 0.9 ac 0.5 sin(0.9 0.1 100k)
vsign sign 0 dc 0.9 ac -0.5 sin(0.9 -0.1 100k)"""

    # code, quiescent lines and transients on the DAC
    body = "\n".join([
        f".include {ROOT}/benches/include/trim_search.inc",
        sources,
        ".control",
        "set num_threads=1",
        "op",
        "let vtail_q = v(xdut.vtail)",
        "let vbias_q = v(xdut.vbias)",
        'echo "vtail_q = $&vtail_q"',
        'echo "vbias_q = $&vbias_q"',
        *tail_transients(lambda mvpp: OUT / f"tail_dac{mvpp}_{corner}.raw"),
        ".endc",
    ])
    log = run("tail_dac", corner, body)
    found = dict(re.findall(r"^(trim_code|vtail_q|vbias_q) = (\S+)", log, re.M))
    if len(found) != 3:
        raise SystemExit("filter_checks.py: tail_dac printed no code or quiescent lines")
    code = int(found["trim_code"])
    levels = {"vtail": float(found["vtail_q"]), "vbias": float(found["vbias_q"])}

    # same code, lines held at their quiescent values
    body = "\n".join([
        sources,
        ".control",
        "set num_threads=1",
        *tail_transients(lambda mvpp: OUT / f"tail_held{mvpp}_{corner}.raw", code),
        ".endc",
    ])
    run("tail_held", corner, body, held_harness(levels))

    # impedance of each line at 200 kHz, same code, no input
    body = "\n".join([
        sources.replace("ac 0.5", "ac 0").replace("ac -0.5", "ac 0"),
        ".control",
        "set num_threads=1",
        *[f"alter etrim{bit} gain = {(code >> bit) & 1}" for bit in range(4)],
        "ac lin 1 200k 200k",
        "let ztail = v(xdut.vtail)",
        "alter @i.xdut.iprobetail[acmag] = 0",
        "alter @i.xdut.iprobebias[acmag] = 1",
        "ac lin 1 200k 200k",
        "let zbias = v(xdut.vbias)",
        "let ztail_ohm = mag(ac1.ztail)",
        "let ztail_deg = ph(ac1.ztail)*180/pi",
        "let zbias_ohm = mag(zbias)",
        "let zbias_deg = ph(zbias)*180/pi",
        *[f'echo "{name} = $&{name}"' for name in ("ztail_ohm", "ztail_deg", "zbias_ohm", "zbias_deg")],
        ".endc",
    ])
    log = run("tail_line", corner, body, probe_harness())
    if re.search(r"^Error", (OUT / f"tail_line_{corner}.log").read_text(), re.M):
        raise SystemExit(f"filter_checks.py: tail_line failed, see build/checks/tail_line_{corner}.log")
    line = {key: float(value) for key, value in
            re.findall(r"^(z\w+) = (\S+)", log, re.M)}

    lines = [f"tail line at {corner}, code {code}, 100 kHz tone, cores extracted",
             f"quiescent vtail {levels['vtail']:.4f} V, vbias {levels['vbias']:.4f} V",
             f"impedance at 200 kHz, vtail {line['ztail_ohm'] / 1e3:.2f} kOhm at "
             f"{line['ztail_deg']:.1f} deg, vbias {line['zbias_ohm'] / 1e3:.2f} kOhm at "
             f"{line['zbias_deg']:.1f} deg"]
    lines.append(f"{'mVpp':>5s}  {'vtail 2f uV':>11s}  {'vbias 2f uV':>11s}  "
                 f"{'HD3 DAC dBc':>11s}  {'HD3 held dBc':>12s}  {'shift dB':>8s}")
    for mvpp in TAIL_TONES:
        dac = tail_figures(OUT / f"tail_dac{mvpp}_{corner}.raw")
        held = tail_figures(OUT / f"tail_held{mvpp}_{corner}.raw")
        lines.append(f"{mvpp:5d}  {abs(dac['vtail']) * 1e6:11.1f}  {abs(dac['vbias']) * 1e6:11.1f}  "
                     f"{dac['hd3']:11.2f}  {held['hd3']:12.2f}  {held['hd3'] - dac['hd3']:8.2f}")
        for line in TAIL_LINES:
            if abs(held[line]) > 1e-9:
                raise SystemExit(f"filter_checks.py: held {line} moves by {abs(held[line]):.3g} V")
    report("tail", corner, lines)


def report(name, corner, lines):
    text = "\n".join(lines) + "\n"
    (OUT / f"{name}_{corner}.txt").write_text(text)
    print(text)


def main():
    parser = argparse.ArgumentParser(description="recorded checks of the whole filter")
    parser.add_argument("check", choices=("swing", "cmstep", "tail", "all"))
    parser.add_argument("--corner", default="tt", choices=corner_names())
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    for name, check in (("swing", swing), ("cmstep", cmstep), ("tail", tail)):
        if args.check in (name, "all"):
            check(args.corner)


if __name__ == "__main__":
    main()
