#!/usr/bin/env python3
# ============================================================================
# figures.py : datasheet curves from the transistor-level runs
# ============================================================================

import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

from config import corner_names  # noqa: E402
from design.ladder_fit import ideal_response  # noqa: E402
from trim import run_deck  # noqa: E402
from measure import rawfile, response, tones  # noqa: E402

# ---- runs
CONFIG   = "signoff/filter.toml"
WORK     = ROOT / "build" / "figures"
CORNERS  = tuple(corner_names())
RUNS     = {"trim": CORNERS, "noise": ("tt",), "hd3": ("tt",)}
DENSITY  = WORK / "noise_density"
EXTRACTED = "kgf_core, extracted by Magic"

# ---- specification and bench settings
TARGET_HZ      = 1.0e6
CUTOFF_BAND    = 0.04                   # trimmed cutoff error, either way
NOISE_BAND_HZ  = (10e3, 1e6)
HD3_F0         = 100e3
HD3_PERIODS    = 3
SPECTRUM_BINS  = 60                     # f0 / 3 apart, up to 2 MHz

# ---- agreement with the benches' own figures
# ngspice integrates each noise source on its own over the bench's 20 points
# per decade, which reads about 0.6 % above a sweep of 200 points per decade
# at tt. The noise check therefore allows 1 %.
CUTOFF_AGREEMENT = 1e-3
NOISE_AGREEMENT  = 0.01
HD3_AGREEMENT_DB = 0.01

# ---- output
FIGURES   = ROOT / "doc" / "figures"
SIZE      = (6.4, 4.0)
DPI       = 120
MAX_BYTES = 300_000
PALETTE   = ("tab:blue", "tab:green", "tab:red", "tab:purple", "tab:brown")
COLORS    = {name: PALETTE[index % len(PALETTE)] for index, name in enumerate(CORNERS)}


# ============================================================================
# Runs
# ============================================================================

def run_dir(bench, corner):
    return WORK / bench / "spec" / bench / corner


def signoff_command(bench):
    return ["signoff", "sim", CONFIG, bench, "--corner", ",".join(RUNS[bench]),
            "-j", str(len(RUNS[bench])), "--out", f"build/figures/{bench}"]


def signoff_label(bench):
    return f"signoff sim {CONFIG} {bench} --corner {','.join(RUNS[bench])}"


def check_inputs():
    missing = [path for path in ("build/netlist/kgf_core.spice", "build/netlist/kgf_bias.spice",
                                 "build/netlist/kgf_trim_dac.spice", "build/layout/kgf_core.gds")
               if not (ROOT / path).is_file()]
    if missing:
        raise SystemExit(f"figures.py: {', '.join(missing)} missing, run make netlist layout")


def record(command, seconds):
    with open(WORK / "runs.txt", "a") as handle:
        handle.write(f"{seconds:8.1f} s  {command}\n")
    print(f"{seconds:8.1f} s  {command}", flush=True)


def run_signoff(bench):
    command = signoff_command(bench)
    log = WORK / f"{bench}.log"
    start = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    record(" ".join(command), time.monotonic() - start)
    text = log.read_text()
    if result.returncode != 0 or "not measured" in text:
        raise SystemExit(f"figures.py: {bench} failed, see {log}")

    # The footers say "extracted core", so a run on the schematic core is refused.
    for corner in RUNS[bench]:
        if EXTRACTED not in (run_dir(bench, corner) / "cells.spice").read_text():
            raise SystemExit(f"figures.py: {bench} at {corner} did not use the extracted core")


def run_density():
    """The noise bench's own tt deck, with the spectrum written out."""
    source = run_dir("noise", "tt")
    if DENSITY.exists():
        shutil.rmtree(DENSITY)
    DENSITY.mkdir(parents=True)
    shutil.copyfile(source / "cells.spice", DENSITY / "cells.spice")

    deck = (source / "run.sp").read_text()
    anchor = "print inoise_uvrms\n"
    if deck.count(anchor) != 1:
        raise SystemExit(f"figures.py: {source / 'run.sp'} has no single '{anchor.strip()}' line")
    deck = deck.replace(anchor, anchor + "setplot noise1\n"
                        "write noise_density.raw inoise_spectrum onoise_spectrum\n")

    start = time.monotonic()
    run_deck(DENSITY, "run", deck, ["inoise_uvrms"], prog="figures.py", cwd=DENSITY)
    record("ngspice -b run.sp (in build/figures/noise_density)", time.monotonic() - start)
    if not (DENSITY / "noise_density.raw").is_file():
        raise SystemExit(f"figures.py: noise density run wrote no raw file, see {DENSITY}")


def run(benches):
    check_inputs()
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "runs.txt").unlink(missing_ok=True)
    for bench in benches:
        run_signoff(bench)
        if bench == "noise":
            run_density()


# ============================================================================
# Reading the runs
# ============================================================================

def printed(path):
    """Figures printed as "name = value" in a bench log."""
    return {name: float(value)
            for name, value in re.findall(r"^(\w+) = (\S+)\s*$", path.read_text(), re.M)}


def trim_figures(corner):
    figures = printed(run_dir("trim", corner) / "command.log")
    needed = [f"fc_code{code}_hz" for code in range(16)] + ["trim_code", "fc_hz"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise SystemExit(f"figures.py: trim at {corner} printed no {', '.join(missing)}")
    return figures


def power_law_integral(freq, power):
    """Integral of a density taken as a power law between points."""
    ratio = freq[1:] / freq[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    exponent = slope + 1
    flat = np.abs(exponent) < 1e-10
    safe = np.where(flat, 1.0, exponent)
    pieces = np.where(flat, power[:-1] * freq[:-1] * np.log(ratio),
                      power[:-1] * freq[:-1] * (ratio ** safe - 1) / safe)
    return float(pieces.sum())


# ============================================================================
# Plotting
# ============================================================================

def new_figure():
    figure, axes = plt.subplots(figsize=SIZE)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.245)
    return figure, axes


def save(figure, name, footer):
    figure.text(0.01, 0.015, footer, fontsize=6.5, color="0.35", va="bottom", ha="left")
    path = FIGURES / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise SystemExit(f"figures.py: {path} is {size} bytes, over {MAX_BYTES}")
    print(f"{path.relative_to(ROOT)}: {size / 1000:.0f} kB")


def plot_response():
    figure, axes = new_figure()
    inset = axes.inset_axes([0.08, 0.08, 0.42, 0.38])

    # ideal ladder
    freq = np.logspace(4, np.log10(5e6), 800)
    ideal = response.mag_db(ideal_response(freq))
    for target in (axes, inset):
        target.semilogx(freq, ideal, color="black", linestyle="--", linewidth=1.0,
                        label="ideal 1 dB Chebyshev ladder")

    # corners at their trimmed codes, 27 C
    for corner in CORNERS:
        figures = trim_figures(corner)
        plot = rawfile.read(run_dir("trim", corner) / "held_typ.raw")[0]
        freq = plot.vector("frequency").real
        gain = response.mag_db(plot.vector("v(outp)") - plot.vector("v(outn)"))
        cutoff = response.cutoff_hz(freq, gain)
        if abs(cutoff / figures["fc_hz"] - 1) > CUTOFF_AGREEMENT:
            raise SystemExit(f"figures.py: cutoff of held_typ.raw at {corner} disagrees with the bench")
        label = f"{corner}, code {int(figures['trim_code'])} (fc {cutoff / 1e6:.3f} MHz)"
        for target in (axes, inset):
            target.semilogx(freq, gain, color=COLORS[corner], linewidth=1.3, label=label)
        print(f"response {corner}: code {int(figures['trim_code'])}, cutoff {cutoff:.6g} Hz")

    # markers
    for target in (axes, inset):
        target.axhline(-1.0, color="0.4", linestyle=":", linewidth=0.9)
        target.axvline(TARGET_HZ, color="0.4", linestyle=":", linewidth=0.9)
        target.grid(True, which="both", alpha=0.25)
    axes.annotate("-1 dB", xy=(1.2e4, -1.0), xytext=(1.2e4, -4.5), fontsize=7, color="0.3")
    axes.text(TARGET_HZ * 1.06, -43, "1 MHz", fontsize=7, color="0.3")

    axes.set_xlim(1e4, 5e6)
    axes.set_ylim(-45, 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title("Magnitude response at the trimmed code, 27 C", fontsize=10)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(0.01, 0.68))

    inset.set_xlim(2e5, 1.3e6)
    inset.set_ylim(-1.6, 0.6)
    inset.set_xticks([2e5, 5e5, 1e6], ["0.2 MHz", "0.5 MHz", "1 MHz"])
    inset.xaxis.set_minor_formatter(NullFormatter())
    inset.tick_params(labelsize=6)
    inset.set_title("passband", fontsize=7)

    save(figure, "response.png",
         f"Run: {signoff_label('trim')}, held_typ.raw of each corner.\n"
         "Solid: transistor filter with the extracted core, bias and trim DAC from schematic.\n"
         "Dashed: ideal ladder model (Rs = RL = 1, L1 = L3 = 2.023593, C2 = 0.994102), "
         "ripple-band edge at 1 MHz.")


def plot_trim_codes():
    figure, axes = new_figure()
    codes = np.arange(16)

    # specification band
    axes.axhspan(TARGET_HZ * (1 - CUTOFF_BAND) / 1e6, TARGET_HZ * (1 + CUTOFF_BAND) / 1e6,
                 color="0.85", label="1 MHz \u00b1 4 %")
    axes.axhline(TARGET_HZ / 1e6, color="0.3", linestyle="--", linewidth=0.9)

    # cutoff of every code, chosen code ringed
    for corner in CORNERS:
        figures = trim_figures(corner)
        cutoffs = np.array([figures[f"fc_code{code}_hz"] for code in codes])
        chosen = int(figures["trim_code"])
        axes.plot(codes, cutoffs / 1e6, color=COLORS[corner], marker="o", markersize=3.5,
                  linewidth=1.2,
                  label=f"{corner}: code {chosen}, {cutoffs[chosen] / 1e6:.3f} MHz")
        axes.plot(chosen, cutoffs[chosen] / 1e6, marker="o", markersize=11, fillstyle="none",
                  markeredgewidth=1.5, color=COLORS[corner])
        print(f"trim_codes {corner}: code {chosen}, {cutoffs[chosen]:.6g} Hz, "
              f"codes 0 to 15 span {cutoffs[0]:.6g} to {cutoffs[-1]:.6g} Hz")

    axes.set_xticks(codes)
    axes.set_xlim(-0.5, 15.5)
    axes.set_xlabel("trim code")
    axes.set_ylabel("cutoff at 27 C (MHz)")
    axes.set_title("Cutoff against trim code, chosen code ringed", fontsize=10)
    axes.grid(True, alpha=0.25)
    axes.legend(fontsize=7, loc="upper left")

    save(figure, "trim_codes.png",
         f"Run: {signoff_label('trim')}, printed fc_codeN_hz of each corner.\n"
         "Transistor filter with the extracted core, bias and trim DAC from schematic.\n"
         "Cutoff: last falling crossing 1 dB below the passband maximum.")


def plot_noise_density():
    figure, axes = new_figure()
    plot = next(item for item in rawfile.read(DENSITY / "noise_density.raw")
                if item.has("inoise_spectrum"))
    freq = plot.vector("frequency").real
    density = np.abs(plot.vector("inoise_spectrum"))
    band = (freq >= NOISE_BAND_HZ[0] * (1 - 1e-9)) & (freq <= NOISE_BAND_HZ[1] * (1 + 1e-9))
    if freq[band][0] > NOISE_BAND_HZ[0] * 1.001 or freq[band][-1] < NOISE_BAND_HZ[1] * 0.999:
        raise SystemExit("figures.py: the noise sweep does not span 10 kHz to 1 MHz")

    # integral against the bench's figure
    integral_uv = np.sqrt(power_law_integral(freq[band], density[band] ** 2)) * 1e6
    log = printed(DENSITY / "run.log")
    bench_uv = printed(run_dir("noise", "tt") / "run.log")["inoise_uvrms"]
    if abs(log["inoise_uvrms"] / bench_uv - 1) > 1e-6:
        raise SystemExit("figures.py: the density run's inoise_uvrms differs from the bench's")
    if abs(integral_uv / bench_uv - 1) > NOISE_AGREEMENT:
        raise SystemExit(f"figures.py: noise integral {integral_uv:.4g} uV against "
                         f"inoise_uvrms {bench_uv:.4g} uV")
    print(f"noise_density: integral {integral_uv:.5g} uVrms, inoise_uvrms {bench_uv:.5g} uVrms, "
          f"{(integral_uv / bench_uv - 1) * 100:+.3f} %")

    axes.semilogx(freq[band], density[band] * 1e9, color=COLORS["tt"], linewidth=1.4)
    axes.set_xlim(*NOISE_BAND_HZ)
    axes.set_ylim(0, None)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/\u221aHz)")
    axes.set_title(f"Input-referred noise density, tt, code {int(log['trim_code'])}",
                   fontsize=10)
    axes.grid(True, which="both", alpha=0.25)
    axes.text(0.03, 0.06, f"integrated 10 kHz to 1 MHz: {integral_uv:.1f} \u00b5Vrms\n"
              f"noise bench inoise_uvrms: {bench_uv:.1f} \u00b5Vrms",
              transform=axes.transAxes, fontsize=8,
              bbox=dict(facecolor="white", edgecolor="0.7"))

    save(figure, "noise_density.png",
         "Run: .noise on the transistor filter with the extracted core, bias and trim DAC from "
         "schematic, 1 kOhm sources included.\n"
         f"Deck of {signoff_label('noise')} with the spectrum written, "
         "run by ngspice in build/figures/noise_density.")


def plot_spectrum():
    figure, axes = new_figure()
    plot = next(item for item in rawfile.read(run_dir("hd3", "tt") / "hd3.raw")
                if item.has("v(outp)"))
    time_s = plot.scale().real
    signal = (plot.vector("v(outp)") - plot.vector("v(outn)")).real

    # The bins are whole cycles of the last three periods, so this is the
    # record and rectangular window that measure.hd3 uses.
    bin_hz = HD3_F0 / HD3_PERIODS
    freq = bin_hz * np.arange(1, SPECTRUM_BINS + 1)
    amplitude = np.abs(tones.components(time_s, signal, freq, f_base=HD3_F0,
                                        periods=HD3_PERIODS))
    fundamental = amplitude[HD3_PERIODS - 1]
    level = 20 * np.log10(np.maximum(amplitude, 1e-300) / fundamental)
    hd3 = level[3 * HD3_PERIODS - 1]
    bench_hd3 = printed(run_dir("hd3", "tt") / "post.log")["hd3_dbc"]
    if abs(hd3 - bench_hd3) > HD3_AGREEMENT_DB:
        raise SystemExit(f"figures.py: HD3 {hd3:.4f} dBc against hd3_dbc {bench_hd3:.4f} dBc")
    print(f"spectrum: HD3 {hd3:.4f} dBc, hd3_dbc {bench_hd3:.4f} dBc, "
          f"fundamental {fundamental * 1e3:.2f} mV peak")

    # bins between harmonics, which sit at the simulator's numerical floor
    harmonic = np.arange(1, SPECTRUM_BINS + 1) % HD3_PERIODS == 0
    between = np.ceil(level[~harmonic].max() / 10) * 10

    floor = -180
    shown = level > floor
    axes.vlines(freq[shown] / 1e6, floor, level[shown], color=COLORS["tt"], linewidth=1.2)
    axes.plot(freq[shown] / 1e6, level[shown], "o", color=COLORS["tt"], markersize=2.5)
    axes.text(0.98, 0.95, f"bins between harmonics: below {between:.0f} dBc",
              transform=axes.transAxes, fontsize=7, ha="right", va="top", color="0.3")
    axes.annotate(f"HD3 {hd3:.1f} dBc", xy=(3 * HD3_F0 / 1e6, hd3),
                  xytext=(0.55, -30), fontsize=8,
                  arrowprops=dict(arrowstyle="->", color="0.3"))
    axes.annotate(f"fundamental {fundamental * 2e3:.0f} mVpp", xy=(HD3_F0 / 1e6, 0),
                  xytext=(0.35, -8), fontsize=8,
                  arrowprops=dict(arrowstyle="->", color="0.3"))

    axes.set_xlim(0, freq[-1] / 1e6 + bin_hz / 1e6)
    axes.set_ylim(floor, 10)
    axes.set_yticks(np.arange(floor, 1, 20))
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("differential output (dBc)")
    axes.set_title("Output spectrum, 400 mVpp differential at 100 kHz, tt", fontsize=10)
    axes.grid(True, alpha=0.25)

    save(figure, "spectrum.png",
         f"Run: {signoff_label('hd3')}, hd3.raw.\n"
         "Transistor filter with the extracted core, bias and trim DAC from schematic.\n"
         f"Last {HD3_PERIODS} periods of 100 kHz, rectangular window, bins {bin_hz / 1e3:.1f} kHz "
         "apart, as measure.hd3.")


# ============================================================================
# Command line
# ============================================================================

PLOTS = {"response": plot_response, "trim_codes": plot_trim_codes,
         "noise_density": plot_noise_density, "spectrum": plot_spectrum}


def main():
    parser = argparse.ArgumentParser(description="datasheet curves from the transistor-level runs")
    steps = parser.add_subparsers(dest="step", required=True)
    run_step = steps.add_parser("run", help="run the benches into build/figures")
    run_step.add_argument("benches", nargs="*", metavar="BENCH",
                          help=f"any of {', '.join(RUNS)} (default: all)")
    plot_step = steps.add_parser("plot", help="plot doc/figures from build/figures")
    plot_step.add_argument("figures", nargs="*", metavar="FIGURE",
                           help=f"any of {', '.join(PLOTS)} (default: all)")
    steps.add_parser("all", help="run every bench, then plot every figure")
    args = parser.parse_args()
    benches = getattr(args, "benches", None) or list(RUNS)
    figures = getattr(args, "figures", None) or list(PLOTS)
    unknown = [name for name in benches if name not in RUNS] \
        + [name for name in figures if name not in PLOTS]
    if unknown:
        parser.error(f"unknown bench or figure: {', '.join(unknown)}")

    if args.step in ("run", "all"):
        run(benches)
    if args.step in ("plot", "all"):
        FIGURES.mkdir(parents=True, exist_ok=True)
        for name in figures:
            PLOTS[name]()


if __name__ == "__main__":
    main()
