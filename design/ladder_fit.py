#!/usr/bin/env python3
# ============================================================================
# ladder_fit.py : capacitors and terminations of the lossy leapfrog
# ============================================================================
"""Fit of the lossy Gm-C ladder to the ideal 1 dB Chebyshev magnitude.

After "Design of lossy transconductance (OTA-C) ladder filters by
pre-distortion", section "Pre-Distorting Losses in Transconductance Filters".
"""

import argparse
import math
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

# ---- prototype: doubly terminated 1 dB Chebyshev, edge 1 rad/s
L1 = L3 = 2.023593
C2 = 0.994102
# Fitted 1.2% under the edge, so that at 27 C the fast corner lands between
# codes 1 and 2 and the slow corner on code 14 with equal room.
F_EDGE = 0.988e6

# ---- fixed parts of each node, per side
C_GROUNDED = (28e-12, 14e-12, 8e-12)       # CMFB compensation, counted differentially

# ---- wiring between the cores, per side
# The eight drawn cores (54.8 um wide, inputs on the left edge, outputs and
# cmo on the right, cmi on the left) stand in one row ordered by node. Each
# node is routed across its cores and on to its MIM bank, and each node's
# common-mode net runs across the cores that share it.
CORE_PITCH_UM = 56.0
WIRE_F_PER_UM = 0.12e-15                # metal 2 to substrate and neighbours
NODE_SPAN = (4, 3, 2)                   # core pitches each node spans
BANK_ROUTE_UM = (100.0, 100.0, 150.0)   # on to the bank, node 3 also to the pins
CM_SPAN = (4, 2, 2)
C_WIRE = tuple((span * CORE_PITCH_UM + route) * WIRE_F_PER_UM
               for span, route in zip(NODE_SPAN, BANK_ROUTE_UM))
C_CM_WIRE = tuple(span * CORE_PITCH_UM * WIRE_F_PER_UM for span in CM_SPAN)
C_LOAD = 1.0e-12                        # ADC sampling capacitor on each output
BOTTOM_PLATE = 0.02                     # MIM bottom plate to substrate, of its own value

# ---- MIM model
MIM_CA = 2.0e-15                        # F/um2
MIM_DW = 0.15                           # um added to each side by the model

TERMINATION_PULL = 2                   # dB of fit error per unit of relative termination change

# ---- core bench and the scaled terminations
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import corner as corners_of  # noqa: E402
from trim import run_deck  # noqa: E402

from measure import rawfile  # noqa: E402

WORK = ROOT / "build" / "fit"
BENCH = ROOT / "benches" / "core_fit.sp"
CROSSINGS = ROOT / "benches" / "crossings.toml"
SUPPORT = ("build/netlist/kgf_bias.spice", "build/netlist/kgf_trim_dac.spice")
TYPICAL = ("tt", 6)                     # corner and code of the fit itself
AGREEMENT = 0.005                       # Gt/G of a drawn termination against the fit
SPREAD = 0.02                           # Gt/G over the corners
STATIC_PEAK = 0.2                       # V, static HD3 of each core

# Cores driving each node (outputs) and cores reading it (inputs), by cell:
# node 1 holds xin1, xin2, x21 and t1, node 2 x12 and x32, node 3 x23 and t3.
DRIVERS = ({"sig": 3, "t1": 1}, {"sig": 2}, {"sig": 1, "t3": 1})
READERS = ({"sig": 1, "t1": 1}, {"sig": 2}, {"sig": 1, "t3": 1})
SUFFIX = {"sig": "", "t1": "_t1", "t3": "_t3"}


def all_corners():
    """Corners of the sign-off, then the crossings, by name."""
    table = corners_of.corners()
    with open(CROSSINGS, "rb") as handle:
        for item in tomllib.load(handle).get("corner", []):
            table.setdefault(item["name"], item)
    return table


def prepare_cells(netlists):
    """One file with the three cores, the bias and the DAC, read by every run."""
    WORK.mkdir(parents=True, exist_ok=True)
    text = "".join(Path(path).read_text() for path in (*netlists, *SUPPORT))
    (WORK / "cells.spice").write_text(text)


def run_core_bench(name, corner, code):
    """Figures of the core bench at one corner and trim code."""
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(corners_of.header(corner))
    (folder / "code.spice").write_text("".join(
        f"vtrim{bit} trim{bit} {'vdd' if (code >> bit) & 1 else '0'} 0\n" for bit in range(4)))
    shutil.copyfile(WORK / "cells.spice", folder / "cells.spice")
    relative = folder.relative_to(ROOT)
    text = BENCH.read_text().replace("build/fit/", f"{relative}/")
    needed = ["unit_ua", "g_us", "gt1_us", "gt3_us", "g_phase_deg"] + [
        f"{figure}{suffix}_{unit}" for suffix in SUFFIX.values()
        for figure, unit in (("go", "us"), ("cin", "ff"), ("cout", "ff"))]
    figures = run_deck(folder, "core_fit", text, needed, prog="ladder_fit.py")
    figures["code"] = code
    sweep = rawfile.read(folder / "core_sweep.raw")[0]
    vd = sweep.scale().real
    for role in SUFFIX:
        figures[f"hd3_{role}_dbc"] = static_hd3(vd, sweep.vector(f"id_{role}").real, STATIC_PEAK)
    return figures


def static_hd3(vd, current, peak):
    """HD3 in dBc of a static curve driven by a sine of the given peak."""
    theta = np.linspace(0, 2 * math.pi, 1024, endpoint=False)
    spectrum = np.fft.rfft(np.interp(peak * np.sin(theta), vd, current))
    return 20 * math.log10(abs(spectrum[3]) / abs(spectrum[1]))


def cores(figures):
    """G, go, cin and cout of each role, in S and F."""
    gains = {"sig": figures["g_us"], "t1": figures["gt1_us"], "t3": figures["gt3_us"]}
    return {role: dict(g=gains[role] * 1e-6,
                       go=figures[f"go{suffix}_us"] * 1e-6,
                       cin=figures[f"cin{suffix}_ff"] * 1e-15,
                       cout=figures[f"cout{suffix}_ff"] * 1e-15)
            for role, suffix in SUFFIX.items()}


def ideal_response(freq):
    s = 1j * freq / F_EDGE
    # chain matrix of series L1, shunt C2, series L3 into RL = 1, from Rs = 1
    v3 = 1.0
    i3 = v3
    v2 = v3 + s * L3 * i3
    i2 = i3 + s * C2 * v2
    v1 = v2 + s * L1 * i2
    vs = v1 + i2
    return 2.0 * v3 / vs


def node_losses(cells, gt1, gt3):
    """Conductance to ground of each node, per differential volt.

    A scaled termination's go scales with its G, so its share follows the
    fitted termination.
    """
    scale = {"sig": 1.0, "t1": gt1 / cells["t1"]["g"], "t3": gt3 / cells["t3"]["g"]}
    return [sum(count * cells[role]["go"] * scale[role] for role, count in drivers.items())
            for drivers in DRIVERS]


def ladder_response(freq, cells, tau, c1, c2, c3, gt1, gt3):
    s = 2j * math.pi * freq
    delay = np.exp(-s * tau)
    gs = cells["sig"]["g"] * delay
    loss = node_losses(cells, gt1, gt3)
    y1 = s * c1 + gt1 * delay + loss[0]
    y2 = s * c2 + loss[1]
    y3 = s * c3 + gt3 * delay + loss[2]
    # V3 from the node equations, eliminating V1 and V2
    # y1 V1 = 2 G Vin - G V2, y2 V2 = G V1 - G V3, y3 V3 = G V2
    v3 = 1.0
    v2 = y3 * v3 / gs
    v1 = (y2 * v2 + gs * v3) / gs
    vin = (y1 * v1 + gs * v2) / (2 * gs)
    return v3 / vin


def fit(cells, tau, offset_db=0.0):
    g = cells["sig"]["g"]
    omega = 2 * math.pi * F_EDGE
    start = np.array([L1 * g / omega, C2 * g / omega, L3 * g / omega,
                      cells["t1"]["g"], cells["t3"]["g"]])

    freq = np.logspace(4, math.log10(1.4e6), 160)
    target = 20 * np.log10(np.abs(ideal_response(freq))) + offset_db

    # The magnitude fixes only four of the five values, and the family holds
    # a mirror member with t1 and t3 swapped. A pull on the two terminations
    # towards the drawn cells picks the member nearest to them.
    def residual(x):
        scaled = x * start
        h = ladder_response(freq, cells, tau, *scaled)
        return np.concatenate((20 * np.log10(np.abs(h)) - target, TERMINATION_PULL * (x[3:] - 1)))

    result = least_squares(residual, np.ones(5), method="lm", xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise SystemExit(f"ladder_fit.py: fit did not converge ({result.message})")
    c1, c2, c3, gt1, gt3 = result.x * start
    return dict(g=g, tau=tau, c1=c1, c2=c2, c3=c3, gt1=gt1, gt3=gt3, offset_db=offset_db,
                error_db=float(np.max(np.abs(result.fun[:len(freq)]))))


def corner_gain(fitted, cells, typical):
    """100 kHz gain of the fitted ladder with one corner's cores.

    Each termination keeps the fitted Gt/G times its drift from the typical
    corner, and the capacitors scale with that corner's G, as the trim would
    set them, so only the ratios of the cores move the gain.
    """
    g = cells["sig"]["g"]
    drift = {role: (cells[role]["g"] / g) / (typical[role]["g"] / typical["sig"]["g"])
             for role in ("t1", "t3")}
    scale = g / fitted["g"]
    gt1 = fitted["gt1"] * scale * drift["t1"]
    gt3 = fitted["gt3"] * scale * drift["t3"]
    moved = dict(cells, t1=dict(cells["t1"], go=cells["t1"]["go"] * gt1 / cells["t1"]["g"], g=gt1),
                 t3=dict(cells["t3"], go=cells["t3"]["go"] * gt3 / cells["t3"]["g"], g=gt3))
    h = ladder_response(np.array([1e5]), moved, fitted["tau"],
                        fitted["c1"] * scale, fitted["c2"] * scale, fitted["c3"] * scale, gt1, gt3)
    return float(20 * np.log10(abs(h[0])))


def centred(cells, tau, spread_cells):
    """Fit whose 100 kHz gain is centred on the corners' spread."""
    fitted = fit(cells, tau)
    for _ in range(4):
        gains = [corner_gain(fitted, corner, cells) for corner in spread_cells]
        shift = (max(gains) + min(gains)) / 2
        if abs(shift) < 0.002:
            break
        fitted = fit(cells, tau, fitted["offset_db"] - shift)
    return fitted


def mim_side(capacitance):
    return math.sqrt(capacitance / MIM_CA) - MIM_DW


def node_banks(cells, fitted):
    banks = []
    for index, total in enumerate((fitted["c1"], fitted["c2"], fitted["c3"])):
        grounded = C_GROUNDED[index]
        parasitic = C_WIRE[index]
        parasitic += sum(count * cells[role]["cout"] for role, count in DRIVERS[index].items())
        parasitic += sum(count * cells[role]["cin"] for role, count in READERS[index].items())
        if index == 2:
            parasitic += C_LOAD
        # floating part, with its bottom plate shared out to both sides
        floating = (total - grounded / 2 - parasitic / 2) / (1 + BOTTOM_PLATE / 4)
        if floating <= 0:
            raise SystemExit(f"ladder_fit.py: node {index + 1} has no room for a floating capacitor")
        wire = C_WIRE[index] + BOTTOM_PLATE * floating / 2
        banks.append(dict(floating=floating, grounded=grounded, wire=wire))
    return banks


def corner_table(fitted, runs, typical):
    """Lines of Gt/G, go/G, static HD3 and predicted gain at each corner."""
    lines = ["corner          code  G uS   Gt1/G   Gt3/G   go/G %  HD3 sig  HD3 t3  gain dB"]
    for name, figures in runs.items():
        cells = cores(figures)
        g = cells["sig"]["g"]
        lines.append(f"{name:15s} {figures['code']:4d}  {g * 1e6:5.2f}  "
                     f"{cells['t1']['g'] / g:6.4f}  {cells['t3']['g'] / g:6.4f}  "
                     f"{cells['sig']['go'] / g * 100:6.2f}  {figures['hd3_sig_dbc']:7.1f}  "
                     f"{figures['hd3_t3_dbc']:6.1f}  {corner_gain(fitted, cells, typical):7.3f}")
    return lines


def write_params(path, sources, figures, fitted, banks, table):
    cells = cores(figures)
    g = cells["sig"]["g"]
    lines = [
        "* " + "=" * 76,
        "* kgf_ladder_params.spice : generated by design/ladder_fit.py",
        "* " + "=" * 76,
        f"* Generated from the core bench on {', '.join(sources)} at tt, code 6. "
        "Do not edit: rerun `make fit`.",
        f"* G = {g * 1e6:.2f} uS, go = {cells['sig']['go'] * 1e6:.3f} uS, "
        f"delay = {fitted['tau'] * 1e12:.1f} ps, worst fit error {fitted['error_db']:.4f} dB, "
        f"gain offset {fitted['offset_db']:+.3f} dB",
        f"* Cin = {cells['sig']['cin'] * 1e15:.1f} fF, Cout = {cells['sig']['cout'] * 1e15:.1f} fF "
        "a side for kgf_core",
        f"* C1 = {fitted['c1'] * 1e12:.3f} pF, C2 = {fitted['c2'] * 1e12:.3f} pF, "
        f"C3 = {fitted['c3'] * 1e12:.3f} pF differential, "
        f"Gt1/G = {fitted['gt1'] / g:.4f}, Gt3/G = {fitted['gt3'] / g:.4f} fitted",
        f"* measured on the drawn terminations: Gt1/G = {cells['t1']['g'] / g:.4f}, "
        f"Gt3/G = {cells['t3']['g'] / g:.4f}",
    ]
    # MIM area as drawn: two floating halves and two grounded plates a node
    area = sum(2 * mim_side(bank["floating"] / 2) ** 2 + 2 * mim_side(bank["grounded"]) ** 2
               for bank in banks)
    lines.append(f"* MIM area {area:.0f} um2, grounded "
                 + ", ".join(f"{bank['grounded'] * 1e12:g}" for bank in banks) + " pF a side")
    lines += ["* " + line for line in table]
    for index, bank in enumerate(banks, start=1):
        lines.append(f".param kgf_c{index}f_side = {mim_side(bank['floating'] / 2):.3f}"
                     f"   $ {bank['floating'] * 1e12:.3f} pF floating, two halves")
        lines.append(f".param kgf_c{index}g_side = {mim_side(bank['grounded']):.3f}"
                     f"   $ {bank['grounded'] * 1e12:.3f} pF a side to vss")
        lines.append(f".param kgf_cw{index} = {bank['wire']:.4g}")
        lines.append(f".param kgf_cwc{index} = {C_CM_WIRE[index - 1]:.4g}")
    lines.append(f".param kgf_unit_typ = {figures['unit_ua'] * 1e-6:.5g}"
                 "   $ tail unit current at the typical code, for the core bench")
    Path(path).write_text("\n".join(lines) + "\n")


def parse_codes(text):
    codes = {}
    for item in text.split(","):
        name, _, code = item.partition("=")
        if not code.strip().isdigit() or not 0 <= int(code) <= 15:
            raise SystemExit(f"ladder_fit.py: bad corner code {item!r}")
        codes[name.strip()] = int(code)
    return codes


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cores", nargs=3, metavar=("CORE", "CORE_T1", "CORE_T3"),
                        default=[f"build/extracted/{cell}.spice"
                                 for cell in ("kgf_core", "kgf_core_t1", "kgf_core_t3")],
                        help="netlists of kgf_core, kgf_core_t1 and kgf_core_t3")
    parser.add_argument("--codes", required=True,
                        help="trim code of each corner whose gain the fit centres, "
                             "as the trim bench picks it (tt=6,ss_cold=14,...)")
    parser.add_argument("--crossings", default="",
                        help="codes of crossings to tabulate without centring on them")
    parser.add_argument("-o", "--output", default="spice/kgf_ladder_params.spice")
    args = parser.parse_args()

    netlists = [(ROOT / path).resolve() for path in args.cores]
    for path in [*netlists, *(ROOT / support for support in SUPPORT)]:
        if not path.is_file():
            raise SystemExit(f"ladder_fit.py: no netlist {path}")
    codes = parse_codes(args.codes)
    crossings = parse_codes(args.crossings) if args.crossings else {}
    table = all_corners()
    unknown = [name for name in (*codes, *crossings) if name not in table]
    if unknown:
        raise SystemExit(f"ladder_fit.py: unknown corners {', '.join(unknown)}")
    prepare_cells(netlists)

    runs_wanted = {"typical": TYPICAL, **{name: (name, code)
                                          for name, code in {**codes, **crossings}.items()}}
    with ThreadPoolExecutor(2) as pool:
        results = pool.map(lambda item: (item[0], run_core_bench(item[0], table[item[1][0]],
                                                                 item[1][1])),
                           runs_wanted.items())
        runs = dict(results)
    figures = runs.pop("typical")
    cells = cores(figures)
    tau = -math.radians(figures["g_phase_deg"]) / (2 * math.pi * 1e6)

    fitted = centred(cells, tau, [cores(runs[name]) for name in codes])
    banks = node_banks(cells, fitted)
    lines = corner_table(fitted, runs, cells)
    write_params(ROOT / args.output, args.cores, figures, fitted, banks, lines)
    print((ROOT / args.output).read_text(), end="")

    # ---- the drawn terminations against the fit
    g = cells["sig"]["g"]
    errors = {role: cells[role]["g"] / g / (fitted[f"g{role}"] / g) - 1 for role in ("t1", "t3")}
    for role, error in errors.items():
        print(f"{role}: measured Gt/G {error * 100:+.2f} % from the fit, "
              f"widths of kgf_core_{role} x {1 / (1 + error):.4f} to agree")
    spreads = {role: [cores(run)[role]["g"] / cores(run)["sig"]["g"] for run in runs.values()]
               for role in ("t1", "t3")}
    for role, values in spreads.items():
        spread = max(values) / min(values) - 1
        print(f"{role}: Gt/G spread {spread * 100:.2f} % over {len(values)} corners"
              + (f", over the {SPREAD:.0%} budget" if spread > SPREAD else ""))
    if max(abs(error) for error in errors.values()) > AGREEMENT:
        raise SystemExit(f"ladder_fit.py: a drawn termination misses the fitted Gt/G by more "
                         f"than {AGREEMENT:.1%}; correct its widths and rerun")


if __name__ == "__main__":
    sys.exit(main())
