#!/usr/bin/env python3
# ============================================================================
# core_blocks.py : block benches of one kgf_core
# ============================================================================
"""Usage: core_blocks.py {flat,sweep,headroom,overdrive,kink,kink_core,noise,loads,fingers,all}. Results in build/blocks/."""

import functools
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from time import monotonic

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import corner as corners_of  # noqa: E402
from config import corner_names  # noqa: E402
from measure import rawfile, tones  # noqa: E402

OUT = ROOT / "build" / "blocks"
NETLIST = ROOT / "build" / "netlist" / "kgf_core.spice"
BOLTZMANN = 1.380649e-23
NOMINAL_TAIL = 27e-6                     # nine units of 3 uA a side
RATIOS = (0.12, 0.14, 0.16)              # (W/L) triode / (W/L) input
CORNERS = corner_names()
NAME_WIDTH = max(8, *map(len, CORNERS))
GATE = 0.9                               # vcm, the triode gate at vd = 0
KINK_GATE_SOURCE = (0.45, 0.6, 0.7, 0.8)
KINK_AMPLITUDES = (0.0125, 0.025, 0.05, 0.1, 0.2)
FIT_WINDOW = (0.001, 0.020)
FIT_DEGREE = 5
NOISE_SPOT = 100e3
TERMINATIONS = (1.32, 0.39)              # Gt1/G and Gt3/G of the scaled cells
OUTPUT_PEAK = 0.2                        # differential peak at the output

# the sign-off's own ngspice set-up
SPICE_ENV = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "benches" / "spiceinit"))


# Written once, because two benches run at a time and share the file.
@functools.lru_cache(maxsize=None)
def corner_header(corner):
    path = OUT / f"corner_{corner}.spice"
    path.write_text(corners_of.header(corners_of.corners()[corner]))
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


# ---- devices of the netlisted core
@dataclass(frozen=True)
class Device:
    name: str            # instance as netlisted (XM1A)
    path: str            # below the bench's xdut, lower case (xgm.xm1a)
    cell: str            # subcircuit that holds it
    nodes: tuple         # drain, gate, source, bulk in that subcircuit's own names
    model: str           # without the sky130_fd_pr__ prefix
    params: str

    @property
    def vector(self):
        return f"@m.xdut.{self.path}.msky130_fd_pr__{self.model}"

    def size(self, key):
        return dict(word.split("=", 1) for word in self.params.split())[key]

    def net(self, node):
        return f"xdut.{self.path.rsplit('.', 1)[0]}.{node}"


@functools.lru_cache(maxsize=None)
def core_devices(netlist=NETLIST, top="kgf_core"):
    cells, cards = {}, None
    for line in netlist.read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            cards = cells.setdefault(words[1], [])
        elif keyword == ".ends":
            cards = None
        elif cards is not None and keyword.startswith("x"):
            cards.append(line.strip())

    devices = []

    def walk(cell, prefix):
        for card in cells[cell]:
            words = card.split()
            nodes = [word for word in words[1:] if "=" not in word]
            params = " ".join(word for word in words[1:] if "=" in word)
            target, path = nodes[-1], prefix + words[0].lower()
            if target in cells:
                walk(target, path + ".")
            elif target.startswith("sky130_fd_pr__"):
                devices.append(Device(words[0], path, cell, tuple(nodes[:-1]),
                                      target[len("sky130_fd_pr__"):], params))

    if top not in cells:
        raise SystemExit(f"core_blocks.py: no .subckt {top} in {netlist}")
    walk(top, "")
    if not devices:
        raise SystemExit(f"core_blocks.py: no kit devices under {top} in {netlist}")
    return devices


def role(device):
    drain, gate = device.nodes[:2]
    if device.cell == "kgf_transconductor":
        if gate in ("inp", "inn"):
            return "input" if drain in ("outp", "outn") else "triode"
        return {"vtail": "tail", "cmi": "load"}.get(gate, "other")
    if device.cell == "kgf_cmfb":
        if gate == drain:
            return "cmfb diode"
        if gate in ("outp", "outn"):
            return "cmfb pair"
        return {"vcm": "cmfb vcm", "vbias": "cmfb tail"}.get(gate, "cmfb other")
    return "other"


def triode_device():
    return next(device for device in core_devices() if role(device) == "triode")


BENCH = """core bench {name}
.include {header}
.include {netlist}
.subckt tail_unit d g s
x1 d g s s sky130_fd_pr__nfet_01v8 {tail_size}
.ends
.subckt cmfb_unit d g s
x1 d g s s sky130_fd_pr__nfet_01v8 {cmfb_size}
.ends
vdd vdd 0 {{vdd}}
vcm vcm 0 0.9
itail vdd vtail {tail_unit}
xdiode vtail vtail 0 tail_unit
ibias vdd vbias {tail_unit}
xdiodeb vbias vbias 0 cmfb_unit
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


def run_deck(name, deck_text):
    deck = OUT / f"{name}.sp"
    deck.write_text(deck_text)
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


def unit_size(device):
    """One finger of a netlisted device, as the DAC's diode for that line is drawn."""
    width = float(device.size("W")) / int(device.size("nf"))
    return f"W={width:g} L={device.size('L')} nf=1"


def tail_fingers():
    return int(next(device for device in core_devices() if role(device) == "tail").size("nf"))


def input_wl():
    """(W/L) of the input devices on one side."""
    return sum(float(device.size("W")) / float(device.size("L")) for device in core_devices()
               if role(device) == "input" and device.nodes[1] == "inp")


def run_bench(name, corner, netlist, control, tail=NOMINAL_TAIL, vd=0.0, amplitude=0.0):
    devices = core_devices()
    tail_size = unit_size(next(device for device in devices if role(device) == "tail"))
    cmfb_size = unit_size(next(device for device in devices if role(device) == "cmfb tail"))
    return run_deck(name, BENCH.format(name=name, header=corner_header(corner), netlist=netlist,
                                       tail_size=tail_size, cmfb_size=cmfb_size,
                                       tail_unit=tail / tail_fingers(), vd=vd, amplitude=amplitude,
                                       control=control.replace("{raw}", str(OUT / name))))


def static_hd3(vd, current, peak):
    """HD3 in dBc of a static curve driven by a sine of the given peak."""
    theta = np.linspace(0, 2 * math.pi, 1024, endpoint=False)
    spectrum = np.fft.rfft(np.interp(peak * np.sin(theta), vd, current))
    return 20 * math.log10(abs(spectrum[3]) / abs(spectrum[1]))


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
        netlist = core_variant(name, ratio * input_wl() * float(triode_device().size("L")),
                               wiring == "series")
        run_bench(name, "tt", netlist, control)
        plot = rawfile.read(OUT / f"{name}.raw")[0]
        vd = plot.vector("v(v-sweep)").real if "v(v-sweep)" in plot.data else plot.data[plot.variables[0]].real
        current = plot.vector("icore").real
        gm = np.gradient(current, vd)
        g0 = gm[len(vd) // 2]
        # HD3 of the core at 0.2 V peak differential, from the static curve
        return wiring, ratio, vd, gm / g0, g0, static_hd3(vd, current, 0.2)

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
noise v(sense) vd lin 3 90k 110k
setplot previous
let input_density = inoise_spectrum[1]^2
print input_density
tran 20n 40u 0 20n
write {raw}.raw i(eop) i(eon)
"""
    currents = (18e-6, 22.5e-6, 27e-6, 31.5e-6, 36e-6)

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
    devices = core_devices()
    prints = []
    for index, device in enumerate(devices):
        prints.append(f"let vds_{index} = abs({device.vector}[vds])")
        prints.append(f"let vdsat_{index} = abs({device.vector}[vdsat])")
        prints.append(f"print vds_{index} vdsat_{index}")
    control = "op\nlet s1 = v(xdut.xgm.s1)\nlet s2 = v(xdut.xgm.s2)\nprint s1 s2\n" + "\n".join(prints)
    figures = run_bench("headroom_ss_cold", "ss_cold", NETLIST, control, vd=-0.2)
    lines = [f"{'role':11s} {'device':10s} {'model':14s} {'Vds V':>7s}  {'Vdsat V':>7s}  {'margin mV':>9s}"
             "   (ss_cold, vd = -0.2 V)"]
    for index, device in enumerate(devices):
        vds, vdsat = figures[f"vds_{index}"], figures[f"vdsat_{index}"]
        lines.append(f"{role(device):11s} {device.path:10s} {device.model:14s} {vds:7.3f}  {vdsat:7.3f}"
                     f"  {(vds - vdsat) * 1e3:9.0f}")
    lines.append(f"source nodes s1 = {figures['s1']:.3f} V, s2 = {figures['s2']:.3f} V")
    report("headroom", lines)


# ---- Gummel symmetry of one triode device
DEVICE_BENCH = """triode device kink {name}
.include {header}
vg g 0 {gate}
vc c 0 {centre}
vx x 0 0
ed d c x 0 0.5
es s c x 0 -0.5
xdev d g s 0 sky130_fd_pr__{model} {params}
.control
set num_threads=1
op
let vth = @m.xdev.msky130_fd_pr__{model}[vth]
print vth
dc vx -0.06 0.06 0.0005
let drain = -i(ed)
write {raw}.raw drain
.endc
.end
"""


def kink_fit(x, y):
    """Slope at 0 and the jump of the second derivative across 0 (right minus left)."""
    # Each side of 0 gets its own quintic over 1 to 20 mV, read at 0. Near
    # weak inversion the curve bends on the scale of kT/q, and a wider window
    # or a lower order moves kappa there by 10 to 15 %.
    low, high = FIT_WINDOW
    slopes, curvatures = [], []
    for sign in (-1, 1):
        mask = (sign * x > low - 1e-9) & (sign * x < high + 1e-9)
        coefficients = np.polynomial.polynomial.polyfit(x[mask], y[mask], FIT_DEGREE)
        slopes.append(coefficients[1])
        curvatures.append(2 * coefficients[2])
    return sum(slopes) / 2, curvatures[1] - curvatures[0]


def sweep_curve(path):
    plot = rawfile.read(path)[0]
    return plot.scale().real, plot.data[plot.variables[1]].real


@functools.lru_cache(maxsize=None)
def triode_centre(corner):
    """Source-node voltage of the core at vd = 0."""
    triode = triode_device()
    nets = [triode.net(triode.nodes[0]), triode.net(triode.nodes[2])]
    control = "op\n" + "".join(f"let centre_{index} = v({net})\nprint centre_{index}\n"
                                for index, net in enumerate(nets))
    figures = run_bench(f"kink_centre_{corner}", corner, NETLIST, control)
    return (figures["centre_0"] + figures["centre_1"]) / 2


def kink():
    triode = triode_device()
    centres = {corner: triode_centre(corner) for corner in CORNERS}
    cases = []
    for corner in CORNERS:
        for centre in sorted({GATE - vgs for vgs in KINK_GATE_SOURCE} | {centres[corner]}, reverse=True):
            cases.append((corner, centre))

    def one(case):
        corner, centre = case
        name = f"kink_{corner}_{centre * 1e3:.0f}m"
        figures = run_deck(name, DEVICE_BENCH.format(
            name=name, header=corner_header(corner), gate=GATE, centre=centre,
            model=triode.model, params=triode.params, raw=OUT / name))
        vds, current = sweep_curve(OUT / f"{name}.raw")
        g0, jump = kink_fit(vds, current)
        # A positive kappa is a conductance that rises away from Vds = 0,
        # which is what the kit's model gives up to about 0.4 V of overdrive.
        return corner, centre, figures["vth"], g0, jump / (2 * g0)

    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(one, cases))
    lines = [f"{triode.name} alone, {triode.model} W = {triode.size('W')} L = {triode.size('L')} "
             f"nf = {triode.size('nf')}, gate {GATE} V, bulk 0, vds +-60 mV in 0.5 mV",
             f"{'corner':{NAME_WIDTH}s} {'Vc V':>6s}  {'Vgs V':>6s}  {'Vov V':>6s}  {'g0 uS':>7s}  {'kappa 1/V':>9s}"]
    for corner, centre, vth, g0, kappa in results:
        mark = "  core" if centre == centres[corner] else ""
        lines.append(f"{corner:{NAME_WIDTH}s} {centre:6.3f}  {GATE - centre:6.3f}  {GATE - centre - vth:6.3f}"
                     f"  {g0 * 1e6:7.3f}  {kappa:9.3f}{mark}")
    report("kink", lines)


# ---- kink of the core static curve
def kink_core():
    control = """dc vd -0.3 0.3 0.0005
let icore = (i(eop) - i(eon))/2
write {raw}.raw icore
"""

    def one(corner):
        name = f"kink_core_{corner}"
        run_bench(name, corner, NETLIST, control)
        vd, current = sweep_curve(OUT / f"{name}.raw")
        g, jump = kink_fit(vd, current)
        hd3 = [static_hd3(vd, current, amplitude) for amplitude in KINK_AMPLITUDES]
        return corner, g, jump / g, hd3

    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(one, CORNERS))
    lines = [f"{'':{NAME_WIDTH + 31}s}HD3 dBc at a peak vd (mV) of",
             f"{'corner':{NAME_WIDTH}s} {'G uS':>6s}  {'jump/G 1/V':>10s}  {'half 1/V':>8s}"
             + "".join(f"  {amplitude * 1e3:6g}" for amplitude in KINK_AMPLITUDES)]
    for corner, g, jump, hd3 in results:
        lines.append(f"{corner:{NAME_WIDTH}s} {g * 1e6:6.2f}  {jump:10.3f}  {jump / 2:8.3f}"
                     + "".join(f"  {value:6.1f}" for value in hd3))
    report("kink_core", lines)


# ---- noise budget of one core at tt
def noise():
    control = """noise v(sense) vd dec 20 10k 1meg 1
setplot noise1
write {raw}_density.raw all
setplot noise2
write {raw}_total.raw all
"""
    run_bench("noise_tt", "tt", NETLIST, control)
    density = rawfile.read(OUT / "noise_tt_density.raw")[0]
    total = rawfile.read(OUT / "noise_tt_total.raw")[0]
    frequency = density.vector("frequency").real
    spot = int(np.argmin(abs(frequency - NOISE_SPOT)))

    # ngspice lists each device and then each of its generators below it, so
    # only names that extend no other are taken.
    names = [variable[len("onoise."):] for variable in density.variables if variable.startswith("onoise.")]
    sources = [name for name in names if not any(name.startswith(other + ".") for other in names)]
    groups = {f"m.xdut.{device.path}.msky130_fd_pr__{device.model}": role(device).split()[0]
              for device in core_devices()}
    order = ["input", "triode", "tail", "load", "cmfb", "other", "bias"]
    spot_power = dict.fromkeys(order, 0.0)
    band_power = dict.fromkeys(order, 0.0)
    count = dict.fromkeys(order, 0)
    for name in sources:
        group = groups.get(name, "other" if ".xdut." in f".{name}" else "bias")
        spot_power[group] += density.vector(f"onoise.{name}").real[spot] ** 2
        band_power[group] += total.vector(f"onoise_total.{name}").real[0] ** 2
        count[group] += 1

    output_spot = density.vector("onoise_spectrum").real[spot] ** 2
    output_band = total.vector("onoise_total").real[0] ** 2
    input_spot = density.vector("inoise_spectrum").real[spot]
    g = math.sqrt(output_spot) / input_spot
    factor = input_spot ** 2 * g / (4 * BOLTZMANN * 300.15)

    spot_label = f"{frequency[spot] / 1e3:.0f} kHz %"
    lines = [f"{'group':12s}  {'devices':>7s}  {spot_label:>9s}  {'band %':>7s}  {'F part':>6s}"
             "   (share of the output noise power, band 10 kHz to 1 MHz)"]
    for group in order:
        if count[group] == 0:
            continue
        label = "bias (bench)" if group == "bias" else group
        lines.append(f"{label:12s}  {count[group]:7d}  {spot_power[group] / output_spot * 100:9.2f}"
                     f"  {band_power[group] / output_band * 100:7.2f}  {factor * spot_power[group] / output_spot:6.2f}")
    closure = (sum(spot_power.values()) / output_spot, sum(band_power.values()) / output_band)
    if max(abs(value - 1) for value in closure) > 1e-3:
        raise SystemExit(f"core_blocks.py: noise parts add up to {closure[0]:.4f} and {closure[1]:.4f} of the total")
    lines.append(f"sum of parts / total: {closure[0]:.4f} at "
                 f"{frequency[spot] / 1e3:.0f} kHz, {closure[1]:.4f} over the band")
    lines.append(f"input {input_spot * 1e9:.1f} nV/rtHz at {frequency[spot] / 1e3:.0f} kHz, "
                 f"{total.vector('inoise_total').real[0] * 1e6:.1f} uVrms over 10 kHz to 1 MHz, "
                 f"G = {g * 1e6:.2f} uS, F = {factor:.2f}")
    report("noise", lines)


# ---- overdrive of the pair and triode devices at one tail current
# Narrower input devices at the same tail current raise the overdrive that
# the triode devices share. The triode width follows, so the ratio holds.
def overdrive():
    widths = (2.5, 3.0, 3.5, 4.5)
    devices = core_devices()
    pair = next(device for device in devices if role(device) == "input")
    triode = triode_device()
    base = float(pair.size("W"))
    ratio_width = float(triode.size("W")) / base

    def variant(width):
        text = NETLIST.read_text()
        text, pairs = re.subn(r"^(XM[12][AB] out[np] in[pn] s[12] vss sky130_fd_pr__nfet_01v8_lvt L=\S+ )W=\S+",
                              lambda m: f"{m.group(1)}W={width:g}", text, flags=re.M)
        text, triodes = re.subn(r"^(XM[34][AB] s[12] in[pn] s[12] vss sky130_fd_pr__nfet_01v8_lvt L=\S+ )W=\S+",
                                lambda m: f"{m.group(1)}W={width * ratio_width:.4g}", text, flags=re.M)
        if (pairs, triodes) != (4, 4):
            raise SystemExit("core_blocks.py: input or triode fingers not found in the core netlist")
        path = OUT / f"core_overdrive_{width:g}.spice"
        path.write_text(text)
        return path

    tail_device = next(device for device in devices if role(device) == "tail")
    static = f"""op
let vov = {pair.vector}[vgs] - {pair.vector}[vth]
let core_uw = -i(vdd)*v(vdd)*1e6
print vov core_uw
noise v(sense) vd lin 3 90k 110k
setplot previous
let input_density = inoise_spectrum[1]^2
print input_density
dc vd -0.3 0.3 0.0005
let icore = (i(eop) - i(eon))/2
write {{raw}}.raw icore
"""
    tail = f"let tail_margin = ({tail_device.vector}[vds] - {tail_device.vector}[vdsat])*1000"

    def one(width):
        netlist = variant(width)
        name = f"overdrive_{width:g}"
        figures = run_bench(name, "tt", netlist, static)
        plot = rawfile.read(OUT / f"{name}.raw")[0]
        vd, current = plot.scale().real, plot.vector("icore").real
        middle = int(np.argmin(abs(vd)))
        g = (current[middle + 1] - current[middle - 1]) / (vd[middle + 1] - vd[middle - 1])
        worst = max(static_hd3(vd, current, peak) for peak in (0.025, 0.05, 0.1, 0.2))
        factor = figures["input_density"] * g / (4 * BOLTZMANN * 300.15)
        margin = run_bench(f"{name}_ss_cold", "ss_cold", netlist, f"op\n{tail}\nprint tail_margin", vd=-0.2)
        return width, figures["vov"], g, worst, factor, figures["core_uw"], margin["tail_margin"]

    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(one, widths))
    lines = [f"input W um  Vov V   G uS   worst HD3 dBc  F      core uW  tail margin mV"
             f"   (tt, tail {NOMINAL_TAIL * 1e6:g} uA, ratio held; HD3 of the static curve at 25 to 200 mV peak;"
             " margin at ss_cold, vd = -0.2 V)"]
    for width, vov, g, worst, factor, power, margin in results:
        mark = "  as drawn" if abs(width - base) < 1e-9 else ""
        lines.append(f"{width:10.2f}  {vov:6.3f}  {g * 1e6:6.2f}  {worst:13.1f}  {factor:5.2f}  {power:7.1f}  {margin:14.0f}{mark}")
    report("overdrive", lines)


# ---- output conductance and load headroom at every corner of the lock
LOADS_BENCH = """loads at {corner}, code {code}
.include {header}
.include {netlists}/kgf_core.spice
.include {netlists}/kgf_core_t1.spice
.include {netlists}/kgf_core_t3.spice
.include {netlists}/kgf_bias.spice
.include {netlists}/kgf_trim_dac.spice
vdd vdd 0 {{vdd}}
vcm vcm 0 0.9
{pins}
xbias iref vdd 0 kgf_bias
xdac iref trim0 trim1 trim2 trim3 vtail vbias vdd 0 kgf_trim_dac
.control
set num_threads=1
setcs core_raw = {raw}.raw
op
{rest}
alter vx dc = {peak}
op
{peak_prints}
alter vx dc = 0
.endc
.include {include}
.end
"""


# ---- multi-finger devices against single fingers
# The schematic's device has nf fingers, and the extracted layout simulates
# nf single fingers of W/nf. The kit's pfet_01v8_lvt picks a wrong or broken
# model bin at some (W, nf), and its corner shift of Vth is scaled by the
# instance's total width, so each multi-finger device of the three cells is
# simulated alone against both at every corner.
FINGER_CELLS = ("kgf_core", "kgf_core_t1", "kgf_core_t3")
FINGER_BIAS  = 0.9                       # Vgs and Vds, magnitudes
FINGER_RAIL  = 1.8                       # source and bulk of a PMOS
# nf device over nf single fingers. A wrong bin moves the current by tens of
# percent or stops ngspice. Off the typical process the kit scales its corner
# Vth shift (delvto) by the instance's total W, so a multi-finger device and
# its single fingers differ by a few percent there without any bin fault.
FINGER_RATIO = {"tt": (0.98, 1.02)}
FINGER_RATIO_CORNER = (0.95, 1.05)
DIFFUSION    = 0.29                      # source and drain length, as the kit's symbols

FINGER_BENCH = """finger check {name}
.include {header}
vg g 0 {gate}
vd d 0 {drain}
vs s 0 {source}
{devices}
.control
set num_threads=1
op
let id = abs(i(vd))
print id
.endc
.end
"""


def trimmed_codes(corners):
    """Codes that the trim bench picks at 27 C, on the schematics."""
    result = subprocess.run(["signoff", "sim", "signoff/filter.toml", "trim", "--schematic", "-j", "2",
                             "--corner", ",".join(corners), "--out", str(OUT / "loads_trim")],
                            cwd=ROOT, capture_output=True, text=True)
    codes = {corner: int(code) for corner, code in
             re.findall(r"^trim (\w+):.*?\btrim_code=(\d+)", result.stdout, re.M)}
    missing = [corner for corner in corners if corner not in codes]
    if result.returncode != 0 or missing:
        raise SystemExit(f"core_blocks.py: the trim bench gave no code at {', '.join(missing) or 'some corner'}"
                         f"\n{result.stdout}{result.stderr}")
    return codes


def lossy_dc_gain_db(go_ratio):
    """DC gain of the lossy leapfrog with every core at go/G and scaled terminations."""
    t1, t3 = TERMINATIONS
    y1 = t1 + 3 * go_ratio + t1 * go_ratio
    y2 = 2 * go_ratio
    y3 = t3 + go_ratio + t3 * go_ratio
    v2 = y3
    v1 = y2 * v2 + 1
    return -20 * math.log10((y1 * v1 + v2) / 2)


def loads():
    sys.path.insert(0, str(ROOT / "benches"))
    import corner as lock

    corners = lock.corners()
    codes = trimmed_codes(list(corners))
    load = next(device for device in core_devices()
                if role(device) == "load" and device.nodes[0] == "outp")
    vector = f"@m.xsig.{load.path}.msky130_fd_pr__{load.model}"

    def one(name):
        code, vdd = codes[name], corners[name]["vdd"]
        pins = "\n".join(f"vtrim{bit} trim{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4))
        rest = (f"let load_ua = abs({vector}[id])*1e6\nlet vsd_rest = abs({vector}[vds])\n"
                f"let vsdsat_rest = abs({vector}[vdsat])\nprint load_ua vsd_rest vsdsat_rest")
        peak = (f"let vsd_peak = abs({vector}[vds])\nlet vsdsat_peak = abs({vector}[vdsat])\n"
                "print vsd_peak vsdsat_peak")
        figures = run_deck(f"loads_{name}", LOADS_BENCH.format(
            corner=name, code=code, header=corner_header(name), netlists=ROOT / "build" / "netlist",
            pins=pins, raw=OUT / f"loads_{name}", rest=rest, peak=OUTPUT_PEAK, peak_prints=peak,
            include=ROOT / "benches" / "include" / "core_cells.inc"))
        return name, code, figures

    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(one, corners))

    # The outputs are held at vcm, so the load carries what the CMFB diode
    # mirrors, not exactly the tail current. The filter's loop closes that gap.
    lines = [f"{load.name} {load.model} W = {load.size('W')} nf = {load.size('nf')} L = {load.size('L')}, "
             f"outp held {OUTPUT_PEAK / 2 * 1e3:g} mV over vcm for the peak; DC gain from the lossy node "
             f"equations with Gt1/G = {TERMINATIONS[0]}, Gt3/G = {TERMINATIONS[1]}",
             f"{'corner':14s} {'code':>4s}  {'G uS':>6s}  {'go/G %':>6s}  {'Gt1/G':>6s}  {'Gt3/G':>6s}"
             f"  {'load uA':>7s}  {'Vsd V':>5s}  {'Vsdsat V':>8s}  {'peak Vsd V':>10s}  {'Vsdsat V':>8s}"
             f"  {'margin mV':>9s}  {'gain dB':>7s}"]
    reference = None
    ratios = []
    for name, code, figures in results:
        g = figures["g_us"]
        ratio = figures["go_us"] / g
        gain = lossy_dc_gain_db(ratio)
        reference = gain if reference is None else reference
        ratios.append(ratio)
        margin = (figures["vsd_peak"] - figures["vsdsat_peak"]) * 1e3
        lines.append(f"{name:14s} {code:4d}  {g:6.2f}  {ratio * 100:6.3f}  {figures['gt1_us'] / g:6.4f}"
                     f"  {figures['gt3_us'] / g:6.4f}  {figures['load_ua']:7.1f}  {figures['vsd_rest']:5.3f}"
                     f"  {figures['vsdsat_rest']:8.3f}  {figures['vsd_peak']:10.3f}  {figures['vsdsat_peak']:8.3f}"
                     f"  {margin:9.0f}  {gain - reference:+7.3f}")
    lines.append(f"go/G spread {(max(ratios) - min(ratios)) * 100:.3f} % (max minus min); "
                 f"gain relative to {results[0][0]}")
    report("loads", lines)


# The reference devices keep the netlisted nrd, nrs, sa, sb and sd, so that
# only the fingering differs. Extracted cards carry none of them, which moves
# a pfet_01v8_lvt finger's current by about 0.5% at ss_cold.
def finger_size(device, width, count):
    """The netlisted device's parameters at another width and finger count, junctions as xschem writes them."""
    params = dict(word.split("=", 1) for word in device.params.split() if not word.startswith(("mult=", "m=")))
    finger = width / count
    pairs = int((count + 1) / 2)
    area, perimeter = pairs * finger * DIFFUSION, 2 * pairs * (finger + DIFFUSION)
    params.update(W=f"{width:g}", nf=str(count), ad=f"{area:.4g}", pd=f"{perimeter:.4g}")
    params["as"], params["ps"] = params["ad"], params["pd"]
    return " ".join(f"{key}={value}" for key, value in params.items())


def finger_variants(device):
    width, count = float(device.size("W")), int(device.size("nf"))
    return {"nf": [finger_size(device, width, count)],
            "single": [finger_size(device, width, 1)],
            "split": [finger_size(device, width / count, 1)] * count}


def fingers():
    groups = {}
    for cell in FINGER_CELLS:
        for device in core_devices(ROOT / "build" / "netlist" / f"{cell}.spice", cell):
            if int(device.size("nf")) > 1:
                key = (device.model, float(device.size("W")), device.size("L"), int(device.size("nf")))
                groups.setdefault(key, []).append((cell, device))
    if not groups:
        raise SystemExit("core_blocks.py: no device with nf > 1 in " + ", ".join(FINGER_CELLS))

    def one(case):
        key, corner, variant = case
        model, width, length, count = key
        device = groups[key][0][1]
        pmos = model.startswith("pfet")
        source = FINGER_RAIL if pmos else 0.0
        gate = source - FINGER_BIAS if pmos else FINGER_BIAS
        cards = [f"x{index} d g s s sky130_fd_pr__{model} {params}"
                 for index, params in enumerate(finger_variants(device)[variant])]
        name = f"fingers_{model}_{width:g}_{length}_{count}_{corner}_{variant}"
        deck = FINGER_BENCH.format(name=name, header=corner_header(corner), gate=gate, drain=gate,
                                   source=source, devices="\n".join(cards))
        # a broken bin stops ngspice, and that must land in the table, not end the step
        try:
            return case, run_deck(name, deck).get("id"), None
        except SystemExit as error:
            log = (OUT / f"{name}.log").read_text()
            cause = next((line.strip() for line in log.splitlines()
                          if re.search(r"not positive|could not find|^Error:", line)), "")
            return case, None, f"{error}: {cause}" if cause else str(error)

    variants = ("nf", "single", "split")
    cases = [(key, corner, variant) for key in groups for corner in CORNERS for variant in variants]
    with ThreadPoolExecutor(2) as pool:
        results = {case: (current, error) for case, current, error in pool.map(one, cases)}

    low, high = FINGER_RATIO["tt"]
    lines = [f"Vgs = Vds = {FINGER_BIAS} V, PMOS source and bulk at {FINGER_RAIL} V, currents in uA,"
             f" ratio = nf device / nf fingers of W/nf, within {low} to {high} at tt and"
             f" {FINGER_RATIO_CORNER[0]} to {FINGER_RATIO_CORNER[1]} elsewhere",
             f"{'model':14s} {'W um':>6s} {'L um':>4s} {'nf':>3s}  {'corner':{NAME_WIDTH}s}"
             f"  {'nf device':>9s}  {'W nf=1':>9s}  {'nf x W/nf':>9s}  {'ratio':>6s}"]
    failures = []
    for key in groups:
        model, width, length, count = key
        for corner in CORNERS:
            currents, errors = [], []
            for variant in variants:
                current, error = results[(key, corner, variant)]
                currents.append(current)
                if error or current is None:
                    errors.append(f"{variant}: {error or 'no current printed'}")
            low, high = FINGER_RATIO.get(corner, FINGER_RATIO_CORNER)
            ratio = currents[0] / currents[2] if not errors and currents[2] > 0 else None
            failed = ratio is None or not low <= ratio <= high
            if failed:
                reading = f"ratio {ratio:.4f}" if ratio is not None else "no current in the fingers"
                failures.append(f"{model} W={width:g} L={length} nf={count} at {corner}: "
                                + ("; ".join(errors) or reading))
            cells = [f"{current * 1e6:9.3f}" if current is not None else f"{'error':>9s}"
                     for current in currents]
            lines.append(f"{model:14s} {width:6g} {length:>4s} {count:3d}  {corner:{NAME_WIDTH}s}  "
                         + "  ".join(cells) + (f"  {ratio:6.3f}" if ratio is not None else f"  {'-':>6s}")
                         + ("  FAIL" if failed else ""))
    lines.append("")
    for (model, width, length, count), places in groups.items():
        names = ", ".join(f"{cell} {device.path}" for cell, device in places)
        lines.append(f"{model} W={width:g} L={length} nf={count}: {names}")
    report("fingers", lines)
    if failures:
        raise SystemExit("core_blocks.py: finger check failed\n  " + "\n  ".join(failures))


def report(name, lines):
    text = "\n".join(lines) + "\n"
    (OUT / f"{name}.txt").write_text(text)
    print(text)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    if not NETLIST.exists():
        raise SystemExit(f"core_blocks.py: {NETLIST} missing, run `make netlist`")
    which = sys.argv[1] if len(sys.argv) > 1 else "all"
    steps = {"flat": flat, "sweep": sweep, "headroom": headroom, "overdrive": overdrive, "kink": kink,
             "kink_core": kink_core, "noise": noise, "loads": loads, "fingers": fingers}
    if which not in steps and which != "all":
        raise SystemExit(__doc__)

    # corner headers first, before two benches at a time race to write them
    for corner in CORNERS:
        corner_header(corner)

    for name, step in steps.items():
        if which in (name, "all"):
            start = monotonic()
            step()
            print(f"{name}: {monotonic() - start:.1f} s\n")


if __name__ == "__main__":
    main()
