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
import os
import re
import shutil
import subprocess
import sys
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

# ---- core bench and the termination loop
ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "fit"
BENCH = ROOT / "benches" / "core_fit.sp"
SPICE_ENV = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "benches" / "spiceinit"))
AGREEMENT = 0.003                       # Gt measured against Gt fitted
ROUNDS = 8
RATIO_RANGE = (0.11, 5.0)                # DAC output of 0.44 um at least

# Cores driving each node (outputs) and cores reading it (inputs).
DRIVERS = (4, 2, 2)
READERS = (2, 2, 2)


def prepare_core_bench(core):
    """Corner header and core netlist that every round of the core bench reads."""
    WORK.mkdir(parents=True, exist_ok=True)
    header = subprocess.run([sys.executable, str(ROOT / "benches" / "corner.py"), "tt"],
                            check=True, capture_output=True, text=True).stdout
    (WORK / "corner.spice").write_text(header)
    shutil.copyfile(core, WORK / "core.spice")


def run_core_bench(ratios):
    """Figures of the core bench at tt with the termination tails at ratios."""
    (WORK / "terminations.spice").write_text(
        f".param kgf_rt1={ratios[0]:.6f} kgf_rt3={ratios[1]:.6f}\n")
    result = subprocess.run(["ngspice", "-b", str(BENCH)], cwd=ROOT, env=SPICE_ENV,
                            capture_output=True, text=True)
    log = WORK / "core_fit.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        raise SystemExit(f"ladder_fit.py: the core bench failed, see {log}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    needed = ("g_us", "gt1_us", "gt3_us", "go_us", "cin_ff", "cout_ff", "g_phase_deg",
              "unit_ua", "unit_cm_ua")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise SystemExit(f"ladder_fit.py: {log} lacks {', '.join(missing)}")
    return figures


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


def ladder_response(freq, g, go, tau, c1, c2, c3, gt1, gt3):
    s = 2j * math.pi * freq
    gs = g * np.exp(-s * tau)
    gt1s = gt1 * np.exp(-s * tau)
    gt3s = gt3 * np.exp(-s * tau)
    y1 = s * c1 + gt1s + DRIVERS[0] * go
    y2 = s * c2 + DRIVERS[1] * go
    y3 = s * c3 + gt3s + DRIVERS[2] * go
    # V3 from the node equations, eliminating V1 and V2
    # y1 V1 = 2 G Vin - G V2, y2 V2 = G V1 - G V3, y3 V3 = G V2
    v3 = 1.0
    v2 = y3 * v3 / gs
    v1 = (y2 * v2 + gs * v3) / gs
    vin = (y1 * v1 + gs * v2) / (2 * gs)
    return v3 / vin


def fit(figures):
    g = figures["g_us"] * 1e-6
    go = figures["go_us"] * 1e-6
    # excess phase of G at 1 MHz taken as a delay
    tau = -math.radians(figures["g_phase_deg"]) / (2 * math.pi * 1e6)
    omega = 2 * math.pi * F_EDGE
    start = np.array([L1 * g / omega, C2 * g / omega, L3 * g / omega,
                      g - DRIVERS[0] * go, g - DRIVERS[2] * go])

    freq = np.logspace(4, math.log10(1.4e6), 160)
    target = 20 * np.log10(np.abs(ideal_response(freq)))

    # The magnitude fixes only four of the five values. A pull on the two
    # terminations towards full loss absorption picks the member of that
    # family nearest to the equal-termination ladder.
    def residual(x):
        scaled = x * start
        h = ladder_response(freq, g, go, tau, *scaled)
        return np.concatenate((20 * np.log10(np.abs(h)) - target, TERMINATION_PULL * (x[3:] - 1)))

    result = least_squares(residual, np.ones(5), method="lm", xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise SystemExit(f"ladder_fit.py: fit did not converge ({result.message})")
    c1, c2, c3, gt1, gt3 = result.x * start
    return dict(g=g, go=go, tau=tau, c1=c1, c2=c2, c3=c3, gt1=gt1, gt3=gt3,
                error_db=float(np.max(np.abs(result.fun[:len(freq)]))))


def mim_side(capacitance):
    return math.sqrt(capacitance / MIM_CA) - MIM_DW


def node_banks(figures, fitted):
    cin = figures["cin_ff"] * 1e-15
    cout = figures["cout_ff"] * 1e-15
    banks = []
    for index, total in enumerate((fitted["c1"], fitted["c2"], fitted["c3"])):
        grounded = C_GROUNDED[index]
        parasitic = DRIVERS[index] * cout + READERS[index] * cin + C_WIRE[index]
        if index == 2:
            parasitic += C_LOAD
        # floating part, with its bottom plate shared out to both sides
        floating = (total - grounded / 2 - parasitic / 2) / (1 + BOTTOM_PLATE / 4)
        if floating <= 0:
            raise SystemExit(f"ladder_fit.py: node {index + 1} has no room for a floating capacitor")
        wire = C_WIRE[index] + BOTTOM_PLATE * floating / 2
        banks.append(dict(floating=floating, grounded=grounded, wire=wire))
    return banks


def terminations(fitted, exponent):
    """Termination tail ratios whose measured Gt meet the fitted ones."""
    targets = (fitted["gt1"] / fitted["g"], fitted["gt3"] / fitted["g"])
    # G follows the tail current as I^exponent, which gives the first guess
    ratios = [target ** (1 / exponent) for target in targets]
    history = []
    for _ in range(ROUNDS):
        # A ratio far out sizes a DAC output under the kit's smallest device,
        # which ngspice reports only as a missing model.
        if not all(RATIO_RANGE[0] <= ratio <= RATIO_RANGE[1] for ratio in ratios):
            raise SystemExit(f"ladder_fit.py: termination tails {ratios} of the signal tail lie "
                             f"outside {RATIO_RANGE}; the core's go or G is out of reach of the fit")
        figures = run_core_bench(ratios)
        measured = (figures["gt1_us"] / figures["g_us"], figures["gt3_us"] / figures["g_us"])
        history.append((tuple(ratios), measured))
        errors = [m / target - 1 for m, target in zip(measured, targets)]
        if max(abs(error) for error in errors) <= AGREEMENT:
            return ratios, figures, history
        ratios = [ratio * (1 + error) ** (-1 / exponent) for ratio, error in zip(ratios, errors)]
    raise SystemExit(f"ladder_fit.py: Gt1 and Gt3 did not meet the fit within "
                     f"{AGREEMENT:.1%} in {ROUNDS} rounds ({history})")


def write_params(path, source, figures, fitted, banks, ratios, history):
    lines = [
        "* " + "=" * 76,
        "* kgf_ladder_params.spice : generated by design/ladder_fit.py",
        "* " + "=" * 76,
        f"* Generated from the core bench on {source} at tt. Do not edit: rerun `make fit`.",
        f"* G = {fitted['g'] * 1e6:.2f} uS, go = {fitted['go'] * 1e6:.3f} uS, "
        f"delay = {fitted['tau'] * 1e12:.1f} ps, worst fit error {fitted['error_db']:.4f} dB",
        f"* Cin = {figures['cin_ff']:.1f} fF, Cout = {figures['cout_ff']:.1f} fF a side",
        f"* C1 = {fitted['c1'] * 1e12:.3f} pF, C2 = {fitted['c2'] * 1e12:.3f} pF, "
        f"C3 = {fitted['c3'] * 1e12:.3f} pF differential, "
        f"Gt1/G = {fitted['gt1'] / fitted['g']:.4f}, Gt3/G = {fitted['gt3'] / fitted['g']:.4f}",
    ]
    # MIM area as drawn: two floating halves and two grounded plates a node
    area = sum(2 * mim_side(bank["floating"] / 2) ** 2 + 2 * mim_side(bank["grounded"]) ** 2
               for bank in banks)
    lines.append(f"* MIM area {area:.0f} um2, grounded "
                 + ", ".join(f"{bank['grounded'] * 1e12:g}" for bank in banks) + " pF a side")
    for index, (tried, measured) in enumerate(history, start=1):
        lines.append(f"* round {index}: tails {tried[0]:.4f} and {tried[1]:.4f} of the signal "
                     f"tail gave Gt1/G = {measured[0]:.4f}, Gt3/G = {measured[1]:.4f}")
    for index, bank in enumerate(banks, start=1):
        lines.append(f".param kgf_c{index}f_side = {mim_side(bank['floating'] / 2):.3f}"
                     f"   $ {bank['floating'] * 1e12:.3f} pF floating, two halves")
        lines.append(f".param kgf_c{index}g_side = {mim_side(bank['grounded']):.3f}"
                     f"   $ {bank['grounded'] * 1e12:.3f} pF a side to vss")
        lines.append(f".param kgf_cw{index} = {bank['wire']:.4g}")
        lines.append(f".param kgf_cwc{index} = {C_CM_WIRE[index - 1]:.4g}")
    lines.append(f".param kgf_rt1 = {ratios[0]:.4f}")
    lines.append(f".param kgf_rt3 = {ratios[1]:.4f}")
    lines.append(f".param kgf_unit_typ = {figures['unit_ua'] * 1e-6:.5g}"
                 "   $ tail unit current at the typical code, for the core bench")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--core", default="build/netlist/kgf_core.spice",
                        help="netlist of kgf_core, schematic or extracted")
    parser.add_argument("-o", "--output", default="spice/kgf_ladder_params.spice")
    parser.add_argument("--exponent", type=float, default=0.55,
                        help="G against tail current, G ~ I^exponent, for the first guess")
    args = parser.parse_args()

    core = (ROOT / args.core).resolve()
    if not core.is_file():
        raise SystemExit(f"ladder_fit.py: no core netlist {core}")
    prepare_core_bench(core)
    figures = run_core_bench((1.0, 1.0))
    fitted = fit(figures)
    banks = node_banks(figures, fitted)
    ratios, final, history = terminations(fitted, args.exponent)
    if abs(final["g_us"] / figures["g_us"] - 1) > 1e-4:
        raise SystemExit("ladder_fit.py: G moved with the termination tails")
    write_params(ROOT / args.output, args.core, figures, fitted, banks, ratios, history)
    print((ROOT / args.output).read_text(), end="")


if __name__ == "__main__":
    sys.exit(main())
