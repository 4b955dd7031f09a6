#!/usr/bin/env python3
# ============================================================================
# core_blocks.py : block benches of one kgf_core
# ============================================================================
"""Usage: core_blocks.py {flat,sweep,headroom,all}. Results in build/blocks/."""

import functools
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from measure import rawfile, tones  # noqa: E402

OUT = ROOT / "build" / "blocks"
NETLIST = ROOT / "build" / "netlist" / "kgf_core.spice"
BOLTZMANN = 1.380649e-23
NOMINAL_TAIL = 22.5e-6
INPUT_WL = 9.0                           # two 4.5/1 units a side
TRIODE_L = 2.0
RATIOS = (0.13, 0.1667, 0.2)            # (W/L) triode / (W/L) input

# the sign-off's own ngspice set-up
SPICE_ENV = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "benches" / "spiceinit"))


# Written once, because two benches run at a time and share the file.
@functools.lru_cache(maxsize=None)
def corner_header(corner):
    text = subprocess.run([sys.executable, str(ROOT / "benches" / "corner.py"), corner],
                          check=True, capture_output=True, text=True).stdout
    path = OUT / f"corner_{corner}.spice"
    path.write_text(text)
    return path


def core_variant(name, triode_w, series=False):
    """The netlisted core with other triode devices (parallel or series)."""
    text = NETLIST.read_text()
    pattern = re.compile(r"^(XM[34][AB] s[12] in[pn] s[12] vss sky130_fd_pr__nfet_01v8_lvt L=\S+ )W=\S+", re.M)
    # each device is two fingers
    width = (4 * triode_w if series else triode_w) / 2
    text, count = pattern.subn(lambda m: f"{m.group(1)}W={width:g}", text)
    if count != 4:
        raise SystemExit("core_blocks.py: triode fingers XM3A..XM4B not found in the core netlist")
    if series:
        # s1 - mid gated by inp, mid - s2 gated by inn: the slip of the design review
        text = re.sub(r"^(XM3[AB]) s1 inp s2 ", r"\1 s1 inp mid ", text, flags=re.M)
        text = re.sub(r"^(XM4[AB]) s2 inn s1 ", r"\1 mid inn s2 ", text, flags=re.M)
        if text.count(" mid ") != 4:
            raise SystemExit("core_blocks.py: could not rewire the triode devices in series")
    path = OUT / f"core_{name}.spice"
    path.write_text(text)
    return path


BENCH = """core bench {name}
.include {header}
.include {netlist}
.subckt tail_unit d g s
x1 d g s s sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
vdd vdd 0 {{vdd}}
vcm vcm 0 0.9
itail vdd vtail {tail_unit}
xdiode vtail vtail 0 tail_unit
ibias vdd vbias {tail_unit}
xdiodeb vbias vbias 0 tail_unit
vd vd 0 {vd} ac 1 sin({vd} {amplitude} 100k)
ein inp vcm vd 0 0.5
ein2 inn vcm vd 0 -0.5
eop outp_held vcm vx 0 0.5
eon outn_held vcm vx 0 -0.5
vsensep outp_held outp 0
vsensen outn_held outn 0
vx vx 0 0
* output current (I(outp) - I(outn))/2 as a voltage, for .noise
hsensep sense middle vsensep -0.5
hsensen middle 0 vsensen 0.5
xdut inp inn outp outn vcm vtail vbias cmo cmo vdd 0 kgf_core
.control
set num_threads=1
{control}
.endc
.end
"""


def run_bench(name, corner, netlist, control, tail=NOMINAL_TAIL, vd=0.0, amplitude=0.0):
    deck = OUT / f"{name}.sp"
    deck.write_text(BENCH.format(name=name, header=corner_header(corner), netlist=netlist,
                                 tail_unit=tail / 8, vd=vd, amplitude=amplitude,
                                 control=control.replace("{raw}", str(OUT / name))))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=OUT,
                            env=SPICE_ENV)
    log = OUT / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise SystemExit(f"core_blocks.py: ngspice failed in {name}, see {log}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# ---- flatness of Gm against the triode ratio and wiring
def flat():
    control = """dc vd -0.4 0.4 0.005
let icore = (i(eop) - i(eon))/2
write {raw}.raw icore
"""
    cases = [(wiring, ratio) for wiring in ("parallel", "series") for ratio in RATIOS]

    def one(case):
        wiring, ratio = case
        name = f"flat_{wiring}_{ratio:g}"
        netlist = core_variant(name, ratio * INPUT_WL * TRIODE_L, wiring == "series")
        run_bench(name, "tt", netlist, control)
        plot = rawfile.read(OUT / f"{name}.raw")[0]
        vd = plot.vector("v(v-sweep)").real if "v(v-sweep)" in plot.data else plot.data[plot.variables[0]].real
        current = plot.vector("icore").real
        gm = np.gradient(current, vd)
        g0 = gm[len(vd) // 2]
        # HD3 of the core at 0.2 V peak differential, from the static curve
        theta = np.linspace(0, 2 * math.pi, 1024, endpoint=False)
        spectrum = np.fft.rfft(np.interp(0.2 * np.sin(theta), vd, current))
        hd3 = 20 * math.log10(abs(spectrum[3]) / abs(spectrum[1]))
        return wiring, ratio, vd, gm / g0, g0, hd3

    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(one, cases))

    lines = ["wiring    ratio  G(0) uS  HD3 dBc  Gm/Gm0 at vd = 0.1  0.2  0.3  0.4 V"]
    for wiring, ratio, vd, shape, g0, hd3 in results:
        at = [np.interp(v, vd, shape) for v in (0.1, 0.2, 0.3, 0.4)]
        lines.append(f"{wiring:9s} {ratio:5.2f}  {g0 * 1e6:7.2f}  {hd3:7.1f}  "
                     + "  ".join(f"{x:5.3f}" for x in at))
    report("flat", lines)
    plot_flat(results)


def plot_flat(results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for wiring, ratio, vd, shape, _, _ in results:
        axes.plot(vd, shape, "-" if wiring == "parallel" else "--",
                  label=f"{wiring}, ratio {ratio:g}")
    axes.set_xlabel("differential input vd (V)")
    axes.set_ylabel("Gm(vd) / Gm(0)")
    axes.set_ylim(0, 1.3)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title("kgf_core at tt, schematic, make blocks", fontsize=9)
    figure.tight_layout()
    target = ROOT / "doc" / "figures" / "core_flatness.png"
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


# ---- G, go, noise factor and HD3 against tail current
def sweep():
    control = """op
dc vx -0.01 0.01 0.001
let ico = (i(eop) - i(eon))/2
let gov = deriv(ico)
let go_us = -gov[10]*1e6
print go_us
dc vd -0.01 0.01 0.001
let ic = (i(eop) - i(eon))/2
let gv = deriv(ic)
let g_us = gv[10]*1e6
print g_us
noise v(sense) vd dec 10 90k 110k
setplot previous
let input_density = mean(inoise_spectrum)^2
print input_density
tran 20n 40u 0 20n
write {raw}.raw i(eop) i(eon)
"""
    currents = (13e-6, 18e-6, 22.5e-6, 28e-6, 36e-6)

    def one(tail):
        name = f"sweep_{tail * 1e6:g}u"
        figures = run_bench(name, "tt", NETLIST, control, tail=tail, amplitude=0.2)
        plot = rawfile.read(OUT / f"{name}.raw")[0]
        time = plot.vector("time").real
        current = plot.vector("i(eop)").real - plot.vector("i(eon)").real
        hd3 = tones.hd3_dbc(time, current, 100e3, periods=3)
        g = figures["g_us"] * 1e-6
        factor = figures["input_density"] * g / (4 * BOLTZMANN * 300.15)
        return tail, figures["g_us"], figures["go_us"], factor, hd3

    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(one, currents))
    lines = ["tail uA   G uS   go/G %   F      HD3 dBc (0.2 V peak, output current)"]
    for tail, g, go, factor, hd3 in results:
        lines.append(f"{tail * 1e6:6.1f}  {g:6.2f}  {go / g * 100:6.2f}  {factor:5.2f}  {hd3:7.1f}")
    report("sweep", lines)


# ---- headroom at ss_cold, -200 mV peak
def headroom():
    devices = {
        "input": "xdut.xgm.xm1a", "triode": "xdut.xgm.xm3a", "tail": "xdut.xgm.xmt1",
        "load": "xdut.xgm.xml2", "cmfb_pair": "xdut.xcm.xm1", "cmfb_tail": "xdut.xcm.xm5",
    }
    prints = []
    for label, path in devices.items():
        model = "pfet_01v8" if label == "load" else ("nfet_01v8_lvt" if label in ("input", "triode", "cmfb_pair") else "nfet_01v8")
        device = f"@m.{path}.msky130_fd_pr__{model}"
        prints.append(f"let {label}_vds = abs({device}[vds])")
        prints.append(f"let {label}_vdsat = abs({device}[vdsat])")
        prints.append(f"print {label}_vds {label}_vdsat")
    control = "op\nlet s1 = v(xdut.xgm.s1)\nlet s2 = v(xdut.xgm.s2)\nprint s1 s2\n" + "\n".join(prints)
    figures = run_bench("headroom_ss_cold", "ss_cold", NETLIST, control, vd=-0.2)
    lines = ["device      Vds V   Vdsat V  margin mV   (ss_cold, vd = -0.2 V)"]
    for label in devices:
        vds, vdsat = figures[f"{label}_vds"], figures[f"{label}_vdsat"]
        lines.append(f"{label:10s} {vds:7.3f}  {vdsat:7.3f}  {(vds - vdsat) * 1e3:8.0f}")
    lines.append(f"source nodes s1 = {figures['s1']:.3f} V, s2 = {figures['s2']:.3f} V")
    report("headroom", lines)


def report(name, lines):
    text = "\n".join(lines) + "\n"
    (OUT / f"{name}.txt").write_text(text)
    print(text)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    if not NETLIST.exists():
        raise SystemExit(f"core_blocks.py: {NETLIST} missing, run `make netlist`")
    which = sys.argv[1] if len(sys.argv) > 1 else "all"
    steps = {"flat": flat, "sweep": sweep, "headroom": headroom}
    for name, step in steps.items():
        if which in (name, "all"):
            step()


if __name__ == "__main__":
    main()
