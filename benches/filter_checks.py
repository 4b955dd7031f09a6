#!/usr/bin/env python3
# ============================================================================
# filter_checks.py : recorded checks of the whole filter, outside CI
# ============================================================================
"""Usage: filter_checks.py {swing,cmstep,tail,psrr_path,all} [--corner tt] [--seed 20].
Results in build/checks/."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import corner as corners_of  # noqa: E402
from config import corner_names  # noqa: E402
from measure import rawfile, tones  # noqa: E402
from trim import tone_steps  # noqa: E402

OUT = ROOT / "build" / "checks"
# the drawn cores as extracted, the other cells as netlisted
CELLS = ("build/extracted/kgf_core.spice", "build/extracted/kgf_core_t1.spice",
         "build/extracted/kgf_core_t3.spice", "build/netlist/kgf_bias.spice",
         "build/netlist/kgf_trim_dac.spice")


def corner_header(corner):
    return corners_of.header(corners_of.corners()[corner])


def need_cells():
    missing = [cell for cell in CELLS if not (ROOT / cell).is_file()]
    if missing:
        raise SystemExit(f"filter_checks.py: {', '.join(missing)} missing, run `make fit` first")


def run(name, corner, body, harness=None):
    header = corner_header(corner)
    need_cells()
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


# ---- supply path under mismatch
# The kit draws each device's mismatch (AGAUSS) once per instance, in netlist
# order, from the seed. A group is matched by scaling its draw by mmk = 0 in
# a copy of the kit's subcircuits, so every other device keeps the draw of the
# sign-off's sample of the same seed.
MISMATCHED = {"fet": ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"),
              "capacitors": ("cap_mim_m3_1",),
              "resistors": ("res_high_po",)}
GROUPS = ("load", "diode", "pair", "triode", "tail", "cmpair", "cmsink", "dummy")
CORES = ("kgf_core", "kgf_core_t1", "kgf_core_t3")
INSTANCES = {"xin1": 1, "xin2": 1, "xt1": 1, "x21": 1, "x12": 2, "x32": 2, "x23": 3, "xt3": 3}
PROBES = (("vtail", ("xdut.vtail",)), ("vbias", ("xdut.vbias",)), ("cmi1", ("xdut.cm1",)),
          ("node1", ("xdut.xladder.n1p", "xdut.xladder.n1n")),
          ("node2", ("xdut.xladder.n2p", "xdut.xladder.n2n")), ("node3", ("outp", "outn")))


def scaled_models(folder):
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    for part, names in MISMATCHED.items():
        lines = (lib / f"models_{part}.spice").read_text().splitlines()
        inside = None
        for index, line in enumerate(lines):
            words = line.split()
            if words[:1] == [".subckt"] and words[1].removeprefix("sky130_fd_pr__") in names:
                inside = words[1]
                lines[index] = line + " mmk=1"
            elif words[:1] == [".ends"]:
                inside = None
            elif inside and not line.startswith("*"):
                lines[index] = re.sub(r"MC_MM_SWITCH\s*\*\s*AGAUSS", "MC_MM_SWITCH*mmk*AGAUSS", line)
        text = "\n".join(lines) + "\n"
        if text.count("mmk*AGAUSS") < len(names):
            raise SystemExit(f"filter_checks.py: mismatch terms of models_{part}.spice not found")
        (folder / f"models_{part}.spice").write_text(text)


def core_group(words):
    drain, gate, source = words[1:4]
    model = words[5].removeprefix("sky130_fd_pr__")
    length = float(re.search(r"\bl=([\d.]+)", " ".join(words)).group(1))
    if drain == gate == source:
        return "dummy"
    if model == "pfet_01v8_lvt":
        return {"cmi": "load", "cmo": "diode"}[gate]
    if model == "nfet_01v8":
        return {"vtail": "tail", "vbias": "cmsink"}[gate]
    return {1.0: "pair", 4.0: "triode", 2.0: "cmpair"}[length]


def tagged_cells(folder):
    """Cells with each device's draw scaled by a parameter of its group.

    The copies cells_pfet and cells_cmfb move the cores' PMOS devices, or the
    drains of the CMFB pairs, to a quiet supply vddq.
    """
    for quiet in (None, "pfet", "cmfb"):
        text = [".global vddq"] if quiet else []
        for cell in CELLS:
            name = Path(cell).stem
            for line in (ROOT / cell).read_text().splitlines():
                words = line.split()
                if words[:1] == [".subckt"] and words[1] in CORES:
                    line += " " + " ".join(f"mm_{group}=1" for group in GROUPS)
                elif words[:1] == [".subckt"]:
                    line += " mm_cell=1"
                elif line[:1] in "Xx" and any(word.startswith("sky130_fd_pr__") for word in words):
                    group = core_group(words) if name in CORES else "cell"
                    moved = (quiet == "pfet" and name in CORES and "pfet" in words[5]
                             or quiet == "cmfb" and group == "cmpair")
                    if moved:
                        ends = 5 if quiet == "pfet" else 4
                        words[1:ends] = ["vddq" if word == "vdd" else word for word in words[1:ends]]
                        line = " ".join(words)
                    line += f" mmk={{mm_{group}}}"
                text.append(line)
        (folder / f"cells{'_' + quiet if quiet else ''}.spice").write_text("\n".join(text) + "\n")


def variant_netlist(matched):
    """Ladder, top cell and harness with the given parts matched."""
    def patched(path, edit):
        return "\n".join(edit(line, line.split()) for line in (ROOT / path).read_text().splitlines())

    def ladder(line, words):
        if words[:1] and words[0] in INSTANCES:
            zero = [group for group in GROUPS
                    if (words[0], "all") in matched or (words[-1], group) in matched]
            return line + "".join(f" mm_{group}=0" for group in zero)
        if "sky130_fd_pr__cap_mim_m3_1" in words and ("ladder", "mim") in matched:
            return line + " mmk=0"
        return line

    def top(line, words):
        if words[:1] and words[-1] in ("kgf_bias", "kgf_trim_dac") and (words[-1], "all") in matched:
            return line + " mm_cell=0"
        if words[:1] == [".ends"] and ("filter", "held") in matched:
            return "cheldt vtail vss 1u\ncheldb vbias vss 1u\n" + line
        return line

    def harness(line, words):
        if words[:1] == [".include"] and words[1].startswith("spice/"):
            return ""
        if words[:1] and words[0].startswith("xload") and ("bench", "mim") in matched:
            return line + " mmk=0"
        return line

    return "\n".join((patched("spice/kgf_ladder.spice", ladder), patched("spice/kgf_filter.spice", top),
                      patched("benches/include/harness.inc", harness)))


def supply_rejection(folder, header, corner, seed, label, matched, analysis, differential=0.0):
    switch = "0" if ("mismatch", "off") in matched else "1"
    header = header.replace(".param MC_MM_SWITCH=0", f".param MC_MM_SWITCH={switch}")
    header = re.sub(r"\.include \S+/continuous/models_(fet|capacitors|resistors)\.spice",
                    lambda found: f".include {folder}/models_{found.group(1)}.spice", header)
    stem = folder / f"{corner}_seed{seed}_{label}"
    quiet = [part for kind, part in matched if kind == "quiet"]
    cells = f"cells_{quiet[0]}.spice" if quiet else "cells.spice"
    probes = " ".join(f"v({node})" for _, nodes in PROBES for node in nodes)
    averages = [" + ".join(f"v({node})" for node in nodes) + f") / {len(nodes)}" for _, nodes in PROBES]
    if analysis == "ac":
        source = "vdd vdd 0 dc {vdd} ac 1"
        run_lines = f"""ac lin 1 100k 100k
let dr = real(v(outp)-v(outn))
let di = imag(v(outp)-v(outn))
print dr di
{chr(10).join(f"let p{index} = mag(({average})" + chr(10) + f"print p{index}" for index, average in enumerate(averages))}"""
    else:
        source = "vdd vdd 0 dc {vdd} sin({vdd} 0.05 100k)"
        run_lines = f"""tran 25n 50u 0 25n
write {stem}.raw v(outp) v(outn) v(vdd) {probes}"""
    deck = Path(f"{stem}.sp")
    deck.write_text(f"""* supply path at {corner}, seed {seed}, {label}
{header}.option seed={seed}
.include {folder}/{cells}
.include {ROOT}/spice/kgf_ladder_params.spice
{variant_netlist(matched)}
{source}
{"vquiet vddq 0 dc {vdd}" if quiet else ""}
vsigp sigp 0 dc {0.9 + differential / 2}
vsign sign 0 dc {0.9 - differential / 2}
.control
set num_threads=1
alter etrim3 gain = 1
op
let o1 = v(xdut.xladder.n1p)-v(xdut.xladder.n1n)
let o2 = v(xdut.xladder.n2p)-v(xdut.xladder.n2n)
let o3 = v(outp)-v(outn)
print o1 o2 o3
{run_lines}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "benches" / "spiceinit")))
    Path(f"{stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout, re.M):
        raise SystemExit(f"filter_checks.py: ngspice failed in psrr_path, see {stem}.log")
    if analysis == "ac":
        values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M))
        output = complex(float(values["dr"]), float(values["di"]))
        probed = [float(values[f"p{index}"]) for index in range(len(PROBES))]
    else:
        plot = rawfile.read(Path(f"{stem}.raw"))[0]
        time = plot.vector("time").real
        supply = tones.tone(time, plot.vector("v(vdd)").real, 100e3, periods=3)[0]
        amplitude, phase = tones.tone(time, plot.vector("v(outp)").real - plot.vector("v(outn)").real,
                                      100e3, periods=3)
        output = amplitude / supply * np.exp(1j * phase)
        probed = [tones.tone(time, sum(plot.vector(f"v({node})").real for node in nodes) / len(nodes),
                             100e3, periods=3)[0] / supply for _, nodes in PROBES]
    offsets = [float(value) for value in re.findall(r"^o\d\s*=\s*(\S+)", result.stdout, re.M)]
    return output, probed, offsets


def psrr_variants():
    """(label, matched parts, DC differential input in V)."""
    variants = [("sample", (), 0.0), ("none", (("mismatch", "off"),), 0.0)]
    for cell in CORES:
        for group in GROUPS[:-1]:
            variants.append((f"{cell}.{group}", ((cell, group),), 0.0))
    variants += [("kgf_bias", (("kgf_bias", "all"),), 0.0),
                 ("kgf_trim_dac", (("kgf_trim_dac", "all"),), 0.0),
                 ("ladder_mim", (("ladder", "mim"),), 0.0), ("adc_load_mim", (("bench", "mim"),), 0.0)]
    for instance, node in INSTANCES.items():
        variants.append((f"node{node}.{instance}", ((instance, "all"),), 0.0))
    variants.append(("every_core", tuple((instance, "all") for instance in INSTANCES), 0.0))

    # vtail and vbias held by 1 uF, to tell the tails' path from the loads'
    variants.append(("vtail_vbias_held", (("filter", "held"),), 0.0))

    # the sample with part of the cores on a quiet supply
    variants.append(("sample_pfets_quiet", (("quiet", "pfet"),), 0.0))
    variants.append(("sample_cmfb_quiet", (("quiet", "cmfb"),), 0.0))

    # no mismatch, the nodes offset by a DC input instead
    for millivolts in (10, 30, 100):
        variants.append((f"none_dc{millivolts}mV", (("mismatch", "off"),), millivolts * 1e-3))
    variants.append(("none_dc30mV_pfets_quiet", (("mismatch", "off"), ("quiet", "pfet")), 0.03))
    return variants


def psrr_path(corner, seed=20, analysis="ac", jobs=2):
    need_cells()
    header = corner_header(corner)
    folder = OUT / "psrr_path"
    folder.mkdir(parents=True, exist_ok=True)
    scaled_models(folder)
    tagged_cells(folder)
    variants = psrr_variants()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda item: supply_rejection(folder, header, corner, seed, item[0],
                                                              item[1], analysis, item[2]), variants))

    # A part's share is the output phasor it removes, over the sample's.
    sample = results[0][0]
    lines = [f"supply rejection at 100 kHz, code 8, {corner}, mismatch seed {seed}, {analysis},",
             "with the named part matched (its mismatch off):",
             f"{'matched':24s} {'psrr dB':>8s} {'share':>6s}  "
             + "  ".join(f"{label:>6s}" for label, _ in PROBES)
             + "  " + "  ".join(f"{'dc ' + str(node):>7s}" for node in (1, 2, 3))]
    for (label, _, _), (output, probed, offsets) in zip(variants, results):
        share = abs(sample - output) / abs(sample)
        lines.append(f"{label:24s} {-20 * np.log10(abs(output)):8.2f} {share:6.2f}  "
                     + "  ".join(f"{value:6.4f}" for value in probed)
                     + "  " + "  ".join(f"{value * 1e3:7.2f}" for value in offsets))
    lines.append("share: |sample - matched| / |sample| of the differential output phasor")
    lines.append("probes: ripple of the line or of the node's common mode over the supply ripple")
    lines.append("dc N: DC differential voltage of node N, mV")
    report(f"psrr_path_seed{seed}_{analysis}", corner, lines)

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
    lines = []
    if code is not None:
        lines += [f"alter etrim{bit} gain = {(code >> bit) & 1}" for bit in range(4)]
    return lines + tone_steps(TAIL_TONES, 100e3, raw,
                              "v(outp) v(outn) v(xdut.vtail) v(xdut.vbias)")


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
    parser.add_argument("check", choices=("swing", "cmstep", "tail", "psrr_path", "all"))
    parser.add_argument("--corner", default="tt", choices=corner_names())
    parser.add_argument("--seed", type=int, default=20, help="mismatch sample of psrr_path")
    parser.add_argument("--tran", action="store_true", help="psrr_path on the bench's transient")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    for name, check in (("swing", swing), ("cmstep", cmstep), ("tail", tail)):
        if args.check in (name, "all"):
            check(args.corner)
    if args.check in ("psrr_path", "all"):
        psrr_path(args.corner, args.seed, "tran" if args.tran else "ac", args.jobs)


if __name__ == "__main__":
    main()
