#!/usr/bin/env python3
# ============================================================================
# records.py : long records on the Verilog-A model ladder
# ============================================================================
"""Usage: records.py {fit,amplitude,frequency,spectrum,transistors,range,figure,all}
[--corner tt]. Tables in build/records/, figures in doc/figures/."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np
from scipy.interpolate import CubicSpline

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from trim import run_deck  # noqa: E402
from measure import hd3, rawfile, tones  # noqa: E402

OUT = ROOT / "build" / "records"
FIGURES = ROOT / "doc" / "figures"
CONFIG = "signoff/filter.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
WORKERS = 2

# ---- record settings
AMPLITUDES_MVPP = (50, 100, 200, 300, 400, 600, 800, 1000, 1200)
FREQUENCIES_KHZ = (10, 20, 50, 100, 200, 400, 600, 800, 900)
TRANSISTOR_MVPP = (50, 100, 200, 300, 400, 600, 800, 1200)
STEP_CHECK_MVPP = 100
HARMONICS       = 9
TONE_HZ         = 100e3
SWEEP_MVPP      = 400
SETTLE_S        = 20e-6
RECORD_S        = 30e-6

# coherent record, 653 prime to 65536
SAMPLE_HZ       = 10e6
SAMPLES         = 65536
CYCLES          = 653
SPECTRUM_SETTLE = 100e-6
SPECTRUM_STEP   = 2e-9
SPECTRUM_MVPP   = (400, 1200)
PAD             = 16
ONE_BIN_DB      = -100

ADC_BITS = 10
ADC_SQNR = 6.02 * ADC_BITS + 1.76


# ---- fitted model of one corner --------------------------------------------

@dataclass
class Fit:
    corner:  str
    source:  Path
    params:  dict
    cards:   list
    figures: dict


FITS = {}


def bench_run(name, figure, corner, folder):
    """Run folder of one sign-off bench at one corner, and the figures it printed there."""
    result = subprocess.run(["signoff", "sim", CONFIG, name, "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True)
    log = folder / f"signoff_{name}.txt"
    log.write_text(result.stdout + result.stderr)
    found = re.search(r"runs in (\S+)", result.stdout)
    printed = [line for line in result.stdout.splitlines() if line.startswith(f"{name} {corner}:")]
    # A figure that varied within the run prints as a range (low..high) and is skipped.
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    figures = {key: float(value) for key, value in
               re.findall(rf"(\w+)=({number})(?=,|\s*$)", printed[0] if printed else "")}
    if not found or figure not in figures:
        raise SystemExit(f"records.py: signoff sim {name} at {corner} printed no {figure}, "
                         f"see {log}")
    return ROOT / found.group(1) / name / corner, figures


def fit(corner):
    """Fitted model of the corner, from its own run of the model bench."""
    if corner in FITS:
        return FITS[corner]
    folder = OUT / corner
    folder.mkdir(parents=True, exist_ok=True)
    source, figures = bench_run("model", "trim_code", corner, folder)
    if not (source / "model_ladder.sp").is_file():
        raise SystemExit(f"records.py: no model_ladder.sp in {source}")

    # cards back into model.py's form
    original = [line for line in (source / "model_ladder.sp").read_text().splitlines()
                if line.startswith(".model kgf_gm_")]
    params = {}
    for line in original:
        words = line.split()
        params[words[1][len("kgf_gm_"):]] = {
            key: float(value) for key, value in (word.split("=") for word in words[3:])}
    if set(params) != set(model.ROLES.values()):
        raise SystemExit(f"records.py: {source / 'model_ladder.sp'} lacks a model card")
    cards = model.model_cards(params)
    if [line for line in cards if line.startswith(".model")] != original:
        raise SystemExit("records.py: model cards do not come back as written")

    # Later steps read these copies only, because the sign-off folder is rewritten by every run.
    (folder / "model_cards.spice").write_text("\n".join(cards) + "\n")
    for name in ("header.spice", "model_ladder.spice"):
        shutil.copy(source / name, folder / name)
    shutil.copy(ROOT / "spice" / "kgf_ladder_params.spice", folder / "kgf_ladder_params.spice")

    FITS[corner] = Fit(corner, source, params, cards, figures)
    print(f"model of {corner}: signoff sim {CONFIG} model --corner {corner}, "
          f"trim code {int(figures.get('trim_code', -1))}, "
          f"model_hd3_dbc {figures.get('model_hd3_dbc', math.nan):.2f}")
    return FITS[corner]


def card_lines(fitting):
    return [f"model cards at {fitting.corner} (trim code {int(fitting.figures['trim_code'])}), "
            f"from {fitting.source.relative_to(ROOT)}:"] + \
           [line for line in fitting.cards if line.startswith(".model")]


def stored_card_lines(corner):
    path = OUT / corner / "model_cards.spice"
    if not path.is_file():
        return [f"no model cards in {path.relative_to(ROOT)}"]
    return [f"model cards at {corner}, as copied to {path.relative_to(ROOT)}:"] + \
           [line for line in path.read_text().splitlines() if line.startswith(".model")]


# ---- model ladder decks ----------------------------------------------------

def sources(mvpp, freq):
    # The frequency is written with every digit. Rounded to ten, the coherent
    # tone leaked into its neighbouring bins at -158 dBc.
    side = mvpp * 1e-3 / 4
    return [f"vsigp sigp 0 dc 0.9 sin(0.9 {side:.6g} {freq:.17g})",
            f"vsign sign 0 dc 0.9 sin(0.9 {-side:.6g} {freq:.17g})"]


def ladder_deck(fitting, title, source_lines, control):
    folder = OUT / fitting.corner
    return "\n".join([
        f"* {title}",
        *fitting.cards,
        f".include {folder}/header.spice",
        f".include {folder}/kgf_ladder_params.spice",
        f".include {folder}/model_ladder.spice",
        *model.ladder_harness(source_lines),
        ".control",
        "set num_threads=1",
        *control,
        'echo "done = 1"',
        ".endc",
        ".end",
    ]) + "\n"


def run_all(jobs):
    """Runs (name, callable) pairs two at a time and returns name -> result or the failure."""
    results = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(job) for name, job in jobs}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (SystemExit, Exception) as failure:
                results[name] = failure
    return results


def simulate(folder, name, text):
    return model.simulate(folder, name, text, ["done"])


# ---- harmonics -------------------------------------------------------------

def distortion(time_points, signal, freq, periods):
    amplitude = tones.harmonics(time_points, signal, freq, HARMONICS, periods=periods)
    relative = amplitude[1:] / amplitude[0]
    return dict(fundamental=amplitude[0],
                hd=20 * np.log10(np.maximum(relative, 1e-30)),
                thd=10 * np.log10(np.sum(relative ** 2)))


def differential(plot, plus, minus):
    return plot.vector(plus).real - plot.vector(minus).real


# ---- tables ----------------------------------------------------------------

def write_table(name, heading, columns, rows, notes=()):
    widths = [max(10, len(column) + 2) for column in columns]
    lines = [f"# {line}" for line in heading]
    lines.append("#" + "".join(f"{column:>{width}}" for column, width in
                               zip(columns, widths))[1:])
    for row in rows:
        cells = []
        for value, width in zip(row, widths):
            if isinstance(value, str):
                cells.append(f"{value:>{width}}")
            elif value is None or not np.isfinite(value):
                cells.append(f"{'nan':>{width}}")
            elif float(value).is_integer():
                cells.append(f"{value:>{width}.0f}")
            else:
                cells.append(f"{value:>{width}.2f}")
        lines.append("".join(cells))
    lines += [f"# {line}" for line in notes]
    text = "\n".join(lines) + "\n"
    (OUT / f"{name}.txt").write_text(text)
    print(text)


def read_table(name):
    path = OUT / f"{name}.txt"
    if not path.is_file():
        return None
    lines = path.read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if not line.startswith("#"))
    columns = lines[first - 1][1:].split()
    rows = [[float(word) for word in line.split()] for line in lines if not line.startswith("#")]
    return {column: np.array([row[index] for row in rows]) for index, column in enumerate(columns)}


def elapsed(start):
    return (f"run time {time.monotonic() - start:.0f} s, {WORKERS} simulations at a time, "
            "one thread each")


# ---- HD3 and THD against amplitude -----------------------------------------

def amplitude(corner):
    start = time.monotonic()
    fitting = fit(corner)
    folder = OUT / corner / "amplitude"
    folder.mkdir(parents=True, exist_ok=True)

    def job(mvpp):
        raw = folder / f"{mvpp}mvpp.raw"
        text = ladder_deck(fitting, f"records: model ladder at {mvpp} mVpp, 100 kHz",
                           sources(mvpp, TONE_HZ),
                           ["tran 10n 50u 0 10n", f"write {raw} v(outp) v(outn)"])
        simulate(folder, f"{mvpp}mvpp", text)
        plot = rawfile.read(raw)[0]
        return distortion(plot.scale().real, differential(plot, "v(outp)", "v(outn)"),
                          TONE_HZ, 3)

    results = run_all([(mvpp, lambda mvpp=mvpp: job(mvpp)) for mvpp in AMPLITUDES_MVPP])
    rows, notes = [], []
    for mvpp, result in results.items():
        if isinstance(result, BaseException):
            rows.append([mvpp] + [None] * 6)
            notes.append(f"{mvpp} mVpp failed: {result}")
            continue
        hd = result["hd"]
        rows.append([mvpp, 2e3 * result["fundamental"], hd[0], hd[1], hd[3], hd[5],
                     result["thd"]])

    # The 400 mVpp point repeats the model bench's own transient, so it must read the same.
    at_bench = next(row[3] for row in rows if row[0] == SWEEP_MVPP)
    notes.append(f"HD3 at {SWEEP_MVPP} mVpp {at_bench or math.nan:.2f} dBc here, "
                 f"{fitting.figures['model_hd3_dbc']:.2f} dBc from the model bench")
    notes.append("levels near -245 dBc are the rounding floor of the record, and HD2 is zero "
                 "because both halves of the model are solved alike")
    notes.append(elapsed(start))
    write_table(f"amplitude_{corner}",
                [f"model ladder, HD and THD (2 to {HARMONICS}) at 100 kHz against amplitude, "
                 f"last 3 periods of 50 us, corner {corner}", *card_lines(fitting)],
                ["in_mvpp", "out_mvpp", "hd2_dbc", "hd3_dbc", "hd5_dbc", "hd7_dbc", "thd_dbc"],
                rows, notes)


# ---- HD3, THD and node swing against frequency -----------------------------

def frequency(corner):
    start = time.monotonic()
    fitting = fit(corner)
    folder = OUT / corner / "frequency"
    folder.mkdir(parents=True, exist_ok=True)
    nodes = {"input": ("v(inp)", "v(inn)"),
             "node1": ("v(xladder.n1p)", "v(xladder.n1n)"),
             "node2": ("v(xladder.n2p)", "v(xladder.n2n)"),
             "output": ("v(outp)", "v(outn)")}
    vectors = " ".join(name for pair in nodes.values() for name in pair)

    def job(khz):
        freq = khz * 1e3
        periods = max(3, math.ceil(RECORD_S * freq))
        stop = SETTLE_S + periods / freq
        raw = folder / f"{khz}khz.raw"
        text = ladder_deck(fitting, f"records: model ladder at {SWEEP_MVPP} mVpp, {khz} kHz",
                           sources(SWEEP_MVPP, freq),
                           [f"tran 10n {stop:.6g} 0 10n", f"write {raw} {vectors}"])
        simulate(folder, f"{khz}khz", text)
        plot = rawfile.read(raw)[0]
        time_points = plot.scale().real
        first, _, _ = tones.record_window(time_points, freq, periods=periods)
        inside = time_points >= first
        peaks = {name: float(np.max(np.abs(differential(plot, *pair)[inside])))
                 for name, pair in nodes.items()}
        output = distortion(time_points, differential(plot, *nodes["output"]), freq, periods)
        source = tones.tone(time_points, differential(plot, *nodes["input"]), freq,
                            periods=periods)[0]
        return dict(peaks=peaks, periods=periods,
                    gain=20 * math.log10(output["fundamental"] / source),
                    hd3=output["hd"][1], thd=output["thd"])

    results = run_all([(khz, lambda khz=khz: job(khz)) for khz in FREQUENCIES_KHZ])
    rows, notes = [], []
    for khz, result in results.items():
        if isinstance(result, BaseException):
            rows.append([khz] + [None] * 8)
            notes.append(f"{khz} kHz failed: {result}")
            continue
        peaks = result["peaks"]
        rows.append([khz, 1e3 * peaks["input"], 1e3 * peaks["node1"], 1e3 * peaks["node2"],
                     peaks["node2"] / peaks["input"], 1e3 * peaks["output"], result["gain"],
                     result["hd3"], result["thd"]])
    notes.append("peaks are the largest differential swing over the measured periods")
    notes.append(elapsed(start))
    write_table(f"frequency_{corner}",
                [f"model ladder at {SWEEP_MVPP} mVpp against frequency, {SETTLE_S * 1e6:.0f} us "
                 f"settling then whole periods over at least {RECORD_S * 1e6:.0f} us "
                 f"(3 at least), corner {corner}", *card_lines(fitting)],
                ["f_khz", "in_pk_mv", "n1_pk_mv", "n2_pk_mv", "n2_over_in", "out_pk_mv",
                 "gain_db", "hd3_dbc", "thd_dbc"], rows, notes)


# ---- coherent spectrum -----------------------------------------------------

def bins_of(cycles, count):
    """Bins of harmonics 2..count of a tone at bin `cycles`, folded into the first Nyquist zone."""
    folded = []
    for order in range(2, count + 1):
        index = (order * cycles) % SAMPLES
        folded.append(min(index, SAMPLES - index))
    return folded


def spectrum_figures(samples):
    power = np.abs(np.fft.rfft(samples) / SAMPLES * 2) ** 2
    power[0] = 0
    power[-1] = 0
    carrier = power[CYCLES]
    harmonic_bins = bins_of(CYCLES, HARMONICS)
    rest = power.copy()
    rest[[CYCLES] + harmonic_bins] = 0
    neighbours = np.concatenate([power[CYCLES - 4:CYCLES], power[CYCLES + 1:CYCLES + 5]])
    spur = int(np.argmax(rest))
    return dict(power_dbc=10 * np.log10(np.maximum(power / carrier, 1e-30)),
                amplitude=math.sqrt(carrier),
                hd3=10 * math.log10(power[harmonic_bins[1]] / carrier),
                thd=10 * math.log10(np.sum(power[harmonic_bins]) / carrier),
                floor=10 * math.log10(np.sum(rest) / carrier),
                floor_per_bin=10 * math.log10(np.mean(rest[1:-1]) / carrier),
                spur=10 * math.log10(rest[spur] / carrier),
                spur_hz=spur * SAMPLE_HZ / SAMPLES,
                leak=10 * math.log10(np.max(neighbours) / carrier))


def spectrum(corner):
    start = time.monotonic()
    fitting = fit(corner)
    folder = OUT / corner / "spectrum"
    folder.mkdir(parents=True, exist_ok=True)
    tone_hz = CYCLES * SAMPLE_HZ / SAMPLES
    step = 1 / SAMPLE_HZ

    # The linearized plot starts PAD samples early and those are dropped,
    # because its first point did not agree with the steps around it.
    first = SPECTRUM_SETTLE - PAD * step
    stop = SPECTRUM_SETTLE + SAMPLES * step

    def job(mvpp):
        grid_raw = folder / f"{mvpp}mvpp_grid.raw"
        steps_raw = folder / f"{mvpp}mvpp_steps.raw"
        text = ladder_deck(fitting, f"records: coherent spectrum at {mvpp} mVpp",
                           sources(mvpp, tone_hz),
                           ["save v(outp) v(outn)",
                            f"tran {step:.10g} {stop:.10g} {first:.10g} {SPECTRUM_STEP:.3g}",
                            "linearize v(outp) v(outn)",
                            f"write {grid_raw} v(outp) v(outn)",
                            "setplot tran1",
                            f"write {steps_raw} v(outp) v(outn)"])
        simulate(folder, f"{mvpp}mvpp", text)

        # samples on the grid
        grid = rawfile.read(grid_raw)[0]
        grid_time = grid.scale().real[PAD:PAD + SAMPLES]
        expected = SPECTRUM_SETTLE + np.arange(SAMPLES) * step
        if grid_time.size != SAMPLES or np.max(np.abs(grid_time - expected)) > 1e-6 * step:
            raise SystemExit(f"records.py: {grid_raw} is not on the {SAMPLE_HZ:g} Hz grid")
        samples = differential(grid, "v(outp)", "v(outn)")[PAD:PAD + SAMPLES]

        # Linearize interpolates linearly between steps. A cubic spline through
        # the same steps is far closer, so the two differ by linearize's error.
        # The steps file (about 80 MB) is removed once read.
        steps = rawfile.read(steps_raw)[0]
        steps_time, unique = np.unique(steps.scale().real, return_index=True)
        spline = CubicSpline(steps_time, differential(steps, "v(outp)", "v(outn)")[unique])
        check = spline(expected)
        steps_raw.unlink()

        linear = spectrum_figures(samples)
        cubic = spectrum_figures(check)
        error = np.max(np.abs(samples - check)) / linear["amplitude"]
        np.save(folder / f"{mvpp}mvpp_power_dbc.npy", linear["power_dbc"])
        return dict(linear=linear, cubic=cubic, error=20 * math.log10(error))

    results = run_all([(mvpp, lambda mvpp=mvpp: job(mvpp)) for mvpp in SPECTRUM_MVPP])
    rows, notes = [], []
    for mvpp, result in results.items():
        if isinstance(result, BaseException):
            rows.append([mvpp] + [None] * 9)
            notes.append(f"{mvpp} mVpp failed: {result}")
            continue
        linear, cubic = result["linear"], result["cubic"]
        rows.append([mvpp, linear["hd3"], linear["thd"], linear["floor"], linear["floor_per_bin"],
                     linear["spur"], linear["spur_hz"] / 1e3, linear["leak"], result["error"],
                     cubic["floor"]])
        one_bin = "yes" if linear["leak"] < ONE_BIN_DB else "no"
        notes.append(f"{mvpp} mVpp: tone in one bin {one_bin}"
                     f" (bins {CYCLES - 4} to {CYCLES + 4} at most {linear['leak']:.1f} dBc, "
                     f"limit {ONE_BIN_DB} dBc), spline samples give HD3 {cubic['hd3']:.2f} dBc, "
                     f"THD {cubic['thd']:.2f} dBc")
    notes.append("floor: every bin but DC, the tone and harmonics 2 to 9, summed (dBc) and "
                 "per bin (dBc/bin), no window")
    notes.append(elapsed(start))
    write_table(f"spectrum_{corner}",
                [f"model ladder, {SAMPLES} samples at {SAMPLE_HZ / 1e6:g} MHz, {CYCLES} cycles "
                 f"(f0 = {tone_hz:.2f} Hz), after {SPECTRUM_SETTLE * 1e6:.0f} us, tran max step "
                 f"{SPECTRUM_STEP * 1e9:g} ns and linearize, corner {corner}",
                 *card_lines(fitting)],
                ["in_mvpp", "hd3_dbc", "thd_dbc", "floor_dbc", "floor_bin_dbc", "spur_dbc",
                 "spur_khz", "leak_dbc", "interp_err_dbc", "spline_floor_dbc"], rows, notes)
    spectrum_plot(corner, tone_hz)


def spectrum_plot(corner, tone_hz):
    frequencies = np.arange(SAMPLES // 2 + 1) * SAMPLE_HZ / SAMPLES
    fig, panels = plt.subplots(len(SPECTRUM_MVPP), 1, figsize=(6.4, 4), sharex=True)
    for axes, mvpp, colour in zip(panels, SPECTRUM_MVPP, ("tab:blue", "tab:red")):
        path = OUT / corner / "spectrum" / f"{mvpp}mvpp_power_dbc.npy"
        if path.is_file():
            axes.plot(frequencies[1:] / 1e3, np.load(path)[1:], lw=0.4, color=colour)
        axes.text(0.99, 0.9, f"{mvpp} mVpp", transform=axes.transAxes, ha="right", va="top",
                  fontsize=8)
        axes.set_ylim(-260, 10)
        axes.set_yticks([0, -50, -100, -150, -200, -250])
        axes.set_ylabel("dBc", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, which="both", lw=0.3)
    panels[0].set_title(f"Model ladder output spectrum, {tone_hz / 1e3:.2f} kHz, {corner}, "
                        f"{SAMPLES} points, no window", fontsize=9)
    panels[-1].set_xscale("log")
    panels[-1].set_xlim(10, SAMPLE_HZ / 2e3)
    panels[-1].set_xlabel("frequency (kHz)", fontsize=8)
    fig.text(0.01, 0.01, "model: benches/records.py spectrum, model fitted by signoff sim "
             f"{CONFIG} model --corner {corner}", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(FIGURES / "model_spectrum.png", dpi=120)
    plt.close(fig)


# ---- transistor filter at more amplitudes ----------------------------------

def transistors(corner):
    start = time.monotonic()
    folder = OUT / corner / "transistors"
    folder.mkdir(parents=True, exist_ok=True)
    source, bench = bench_run("hd3", "hd3_dbc", corner, folder)
    for name in ("run.sp", "cells.spice", "hd3.raw"):
        shutil.copy(source / name, folder / f"bench_{name}")
    deck = (folder / "bench_run.sp").read_text()

    def job(mvpp, step_check=False):
        side = mvpp * 1e-3 / 4
        text, count = re.subn(r"^(vsig[pn] .*sin\(0\.9 )(-?)0\.1( 100k\))$",
                              lambda match: f"{match.group(1)}{match.group(2)}{side:.6g}"
                                            f"{match.group(3)}",
                              deck, flags=re.M)
        if count != 2:
            raise SystemExit(f"records.py: {count} source lines of the hd3 deck matched, not 2")

        # The check run also cuts the maximum step from 10 ns to 2 ns, to show
        # that the small-signal HD3 is the circuit's and not the integrator's.
        if step_check:
            text, count = re.subn(r"^tran 10n 50u 0 10n$", "tran 2n 50u 0 2n", text, flags=re.M)
            if count != 1:
                raise SystemExit("records.py: no single 'tran 10n 50u 0 10n' in the hd3 deck")
        place = folder / (f"{mvpp}mvpp_step2n" if step_check else f"{mvpp}mvpp")
        place.mkdir(exist_ok=True)
        shutil.copy(folder / "bench_cells.spice", place / "cells.spice")

        # The deck includes cells.spice and writes hd3.raw in its own folder, as under signoff.
        run_deck(place, "run", text, [], prog="records.py", cwd=place)
        return measured(place / "hd3.raw", (place / "run.log").read_text())

    jobs = [("step", lambda: job(STEP_CHECK_MVPP, step_check=True))]
    jobs += [(mvpp, lambda mvpp=mvpp: job(mvpp)) for mvpp in TRANSISTOR_MVPP]
    results = run_all(jobs)
    check = results.pop("step")
    model_table = read_table(f"amplitude_{corner}")
    rows, notes = [], []
    for mvpp, outcome in results.items():
        if isinstance(outcome, BaseException):
            rows.append([mvpp] + [None] * 7)
            notes.append(f"{mvpp} mVpp failed: {outcome}")
            continue
        model_hd3 = model_thd = None
        if model_table is not None and mvpp in model_table["in_mvpp"]:
            index = int(np.flatnonzero(model_table["in_mvpp"] == mvpp)[0])
            model_hd3 = model_table["hd3_dbc"][index]
            model_thd = model_table["thd_dbc"][index]
        rows.append([mvpp, outcome["code"], outcome["hd3"], outcome["hd5"], outcome["thd"],
                     model_hd3, model_thd,
                     None if model_hd3 is None else model_hd3 - outcome["hd3"]])
    notes.append(f"hd3 bench itself: {bench['hd3_dbc']:.2f} dBc at 400 mVpp, "
                 f"from {source.relative_to(ROOT)}")
    if isinstance(check, BaseException):
        notes.append(f"step check at {STEP_CHECK_MVPP} mVpp failed: {check}")
    else:
        notes.append(f"step check: {STEP_CHECK_MVPP} mVpp with a 2 ns maximum step reads HD3 "
                     f"{check['hd3']:.3f} dBc, THD {check['thd']:.3f} dBc")
    notes.append(f"model columns from amplitude_{corner}.txt at the same amplitude")
    notes.append(elapsed(start))
    write_table(f"transistors_{corner}",
                [f"transistor filter, hd3 bench deck with only the source amplitude changed, "
                 f"core extracted, corner {corner}",
                 "HD3 as the bench's post (measure.hd3 --f0 100e3 --periods 3), THD over the "
                 f"same 3 periods, harmonics 2 to {HARMONICS}",
                 "model columns on the cards below", *stored_card_lines(corner)],
                ["in_mvpp", "trim_code", "hd3_dbc", "hd5_dbc", "thd_dbc", "model_hd3_dbc",
                 "model_thd_dbc", "model_minus_hd3_db"], rows, notes)


def measured(raw, log):
    post = dict(hd3.figures([str(raw), "--plus", "v(outp)", "--minus", "v(outn)",
                             "--f0", "100e3", "--periods", "3"]))
    plot = rawfile.read(raw)[0]
    result = distortion(plot.scale().real, differential(plot, "v(outp)", "v(outn)"), TONE_HZ, 3)
    code = re.search(r"^trim_code = (\d+)", log, re.M)
    return dict(hd3=post["hd3_dbc"], hd5=result["hd"][3], thd=result["thd"],
                code=int(code.group(1)) if code else None)


# ---- dynamic range against the 10-bit ADC ----------------------------------

NOISE_EXTRA = """let onoise_uvrms = onoise_total*1e6
print onoise_uvrms
setplot noise1
let gain_freq_hz = frequency[20]
let gain_100k = mag(onoise_spectrum[20]/inoise_spectrum[20])
print gain_freq_hz
print gain_100k
noise v(outp, outn) vsig dec 20 10k 10meg
setplot noise4
let onoise_wide_uvrms = onoise_total*1e6
print onoise_wide_uvrms"""


def largest_amplitude(mvpp, thd, limit):
    """Largest amplitude whose THD stays at or below limit, linear in log amplitude."""
    order = np.argsort(mvpp)
    mvpp, thd = mvpp[order], thd[order]
    above = np.flatnonzero(thd > limit)
    if above.size == 0:
        return float(mvpp[-1]), "at least"
    first = int(above[0])
    if first == 0:
        return float("nan"), "below the sweep"
    low, high = np.log10(mvpp[first - 1]), np.log10(mvpp[first])
    share = (limit - thd[first - 1]) / (thd[first] - thd[first - 1])
    return float(10 ** (low + share * (high - low))), "interpolated"


def dynamic_range(corner):
    start = time.monotonic()
    folder = OUT / corner / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    source, bench = bench_run("noise", "inoise_uvrms", corner, folder)
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    deck = (source / "run.sp").read_text()
    text, count = re.subn(r"^print inoise_uvrms$",
                          lambda match: "print inoise_uvrms\n" + NOISE_EXTRA, deck, flags=re.M)
    if count != 1:
        raise SystemExit("records.py: the noise deck has no single 'print inoise_uvrms'")
    noise = run_deck(folder, "run", text,
                           ["inoise_uvrms", "onoise_wide_uvrms", "gain_freq_hz", "gain_100k"],
                           prog="records.py", cwd=folder)
    if abs(noise["gain_freq_hz"] / 100e3 - 1) > 1e-6:
        raise SystemExit(f"records.py: gain point at {noise['gain_freq_hz']:g} Hz, not 100 kHz")
    wide_input = noise["onoise_wide_uvrms"] / noise["gain_100k"]

    # largest input within the ADC's SQNR
    rows, notes = [], []
    tables = {"model": read_table(f"amplitude_{corner}"),
              "transistors": read_table(f"transistors_{corner}")}
    for label, table in tables.items():
        if table is None:
            notes.append(f"no {label} amplitude table, run its record first")
            continue
        valid = np.isfinite(table["thd_dbc"])
        amplitudes, thd = table["in_mvpp"][valid], table["thd_dbc"][valid]
        mvpp, how = largest_amplitude(amplitudes, thd, -ADC_SQNR)
        signal_mvrms = mvpp / 2 / math.sqrt(2)
        for band, noise_uvrms in (("10k-1M", noise["inoise_uvrms"]), ("10k-10M", wide_input)):
            ratio = 20 * math.log10(signal_mvrms * 1e3 / noise_uvrms)
            rows.append([label, band, mvpp, signal_mvrms, noise_uvrms, ratio, ratio - ADC_SQNR])
        notes.append(f"{label}: largest amplitude {how}")

        # peak SNDR over the sweep, noise of 10 kHz to 1 MHz
        signal_power = (amplitudes * 1e-3 / 2 / math.sqrt(2)) ** 2
        sndr = 10 * np.log10(signal_power / ((noise["inoise_uvrms"] * 1e-6) ** 2
                                             + signal_power * 10 ** (thd / 10)))
        best = int(np.argmax(sndr))
        notes.append(f"{label}: peak SNDR over the sweep {sndr[best]:.2f} dB at "
                     f"{amplitudes[best]:.0f} mVpp (THD {thd[best]:.2f} dBc)")
    notes += [
        f"noise: transistor filter, .noise of the noise bench deck, corner {corner}, "
        f"inoise {noise['inoise_uvrms']:.1f} uVrms (bench {bench['inoise_uvrms']:.1f}) and "
        f"onoise {noise['onoise_uvrms']:.1f} uVrms over 10 kHz to 1 MHz",
        f"onoise {noise['onoise_wide_uvrms']:.1f} uVrms over 10 kHz to 10 MHz, referred to the "
        f"input by the 100 kHz gain {noise['gain_100k']:.4f}",
        f"limit: THD at most -{ADC_SQNR:.2f} dBc, the ideal SQNR of a {ADC_BITS}-bit ADC, "
        "and no ADC full scale is assumed",
        elapsed(start)]
    write_table(f"range_{corner}",
                ["dynamic range: largest differential input with THD at or below the "
                 f"{ADC_BITS}-bit SQNR, in rms, over the integrated input noise",
                 f"THD from the model ladder (amplitude record) and the transistor filter "
                 f"(transistors record), corner {corner}", *stored_card_lines(corner)],
                ["thd_from", "noise_band", "max_in_mvpp", "max_in_mvrms", "noise_uvrms", "dr_db",
                 "dr_minus_sqnr_db"], rows, notes)


# ---- datasheet figure ------------------------------------------------------

def plot_amplitude():
    fig, axes = plt.subplots(figsize=(6.4, 4))
    colours = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:orange"}
    for corner in CORNERS:
        table = read_table(f"amplitude_{corner}")
        if table is None:
            continue
        width = 1.6 if corner == "tt" else 0.8
        axes.plot(table["in_mvpp"], table["hd3_dbc"], "-", lw=width, color=colours[corner],
                  label=f"HD3, model, {corner}")
        if corner == "tt":
            axes.plot(table["in_mvpp"], table["thd_dbc"], "--", lw=0.8, color="black",
                      dashes=(4, 3), label=f"THD, model, {corner}")
    table = read_table("transistors_tt")
    if table is not None:
        axes.plot(table["in_mvpp"], table["hd3_dbc"], "o", color="black", ms=5,
                  label="HD3, transistors, tt")
        axes.plot(table["in_mvpp"], table["thd_dbc"], "s", mfc="none", color="black", ms=6,
                  label="THD, transistors, tt")
    axes.axhline(-ADC_SQNR, color="grey", lw=0.8, ls=":")
    axes.text(1150, -ADC_SQNR - 1.2, f"{ADC_BITS}-bit SQNR, {ADC_SQNR:.2f} dB", fontsize=7,
              color="grey", ha="right", va="top")
    ticks = [value for value in AMPLITUDES_MVPP if value != 1000]
    axes.set_xscale("log")
    axes.set_xticks(ticks)
    axes.set_xticklabels([str(value) for value in ticks], fontsize=7)
    axes.minorticks_off()
    axes.set_xlabel("differential input (mVpp), 100 kHz")
    axes.set_ylabel("dBc")
    axes.set_title("Distortion against amplitude, lines model, points transistors", fontsize=9)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, loc="lower right")
    fig.text(0.01, 0.035, "model (lines): benches/records.py amplitude, model fitted by signoff "
             f"sim {CONFIG} model at each corner", fontsize=6)
    fig.text(0.01, 0.01, "transistors (points): hd3 bench deck at tt with the amplitude "
             "changed, core extracted, measured as the bench's post", fontsize=6)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    path = FIGURES / "hd3_amplitude.png"
    fig.savefig(path, dpi=120)
    plt.close(fig)
    print(f"{path.relative_to(ROOT)}: {path.stat().st_size / 1024:.0f} kB")


# ---- command line ----------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="long records on the Verilog-A model ladder")
    parser.add_argument("record", choices=("fit", "amplitude", "frequency", "spectrum",
                                           "transistors", "range", "figure", "all"))
    parser.add_argument("--corner", default=None,
                        help="corner, or a comma list for amplitude (default tt, and all "
                             "three corners for amplitude)")
    args = parser.parse_args()
    os.environ["SPICE_USERINIT_DIR"] = str(ROOT / "benches" / "spiceinit")
    OUT.mkdir(parents=True, exist_ok=True)
    if not model.OSDI.is_file():
        raise SystemExit(f"records.py: no compiled model {model.OSDI}, run make model")

    corner = args.corner or "tt"
    sweep_corners = args.corner.split(",") if args.corner else list(CORNERS)
    start = time.monotonic()
    if args.record == "fit":
        for name in sweep_corners if args.corner else [corner]:
            print("\n".join(card_lines(fit(name))))
    if args.record in ("amplitude", "all"):
        for name in sweep_corners:
            amplitude(name)
    if args.record in ("frequency", "all"):
        frequency(corner)
    if args.record in ("spectrum", "all"):
        spectrum(corner)
    if args.record in ("transistors", "all"):
        transistors(corner)
    if args.record in ("range", "all"):
        dynamic_range(corner)
    if args.record in ("figure", "all"):
        plot_amplitude()
    print(f"records.py {args.record}: {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    main()
