#!/usr/bin/env python3
# ============================================================================
# records.py : long records on the model ladder and the transistors
# ============================================================================
"""Usage: records.py {fit,amplitude,frequency,spectrum,transistors,range,figure,all}
[--corner tt,ss_cold,...]. Tables in build/records/, figures in doc/figures/.
fit, amplitude, transistors and range run at every corner named (every corner
of the lock by default), frequency and spectrum at the first one named (tt by
default)."""

import argparse
import hashlib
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
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from config import LIMITS, corner_names  # noqa: E402
from trim import run_deck  # noqa: E402
from measure import hd3, rawfile, tones  # noqa: E402

OUT = ROOT / "build" / "records"
FIGURES = ROOT / "doc" / "figures"
CONFIG = "signoff/filter.toml"
CORNERS = corner_names()
COLOURS = ("tab:blue", "tab:green", "tab:orange", "tab:purple", "tab:brown")
WORKERS = 3

# ---- record settings
AMPLITUDES_MVPP = (50, 100, 200, 300, 400, 500, 600, 800, 1000, 1200)
FREQUENCIES_KHZ = (10, 20, 50, 100, 200, 400, 600, 800, 900)
TRANSISTOR_MVPP = (50, 100, 200, 300, 400, 500, 600, 800, 1200)
STEP_CHECK_MVPP = 100
HARMONICS       = 9
TONE_HZ         = 100e3
SWEEP_MVPP      = 400
SETTLE_S        = 20e-6
RECORD_S        = 30e-6
COLLAPSE        = 0.5       # output over input below which a model run has collapsed

# coherent record, 653 prime to 65536
SAMPLE_HZ       = 10e6
SAMPLES         = 65536
CYCLES          = 653
SPECTRUM_SETTLE = 100e-6
SPECTRUM_STEP   = 2e-9
SPECTRUM_MVPP   = tuple(sorted(model.TONES))
PAD             = 16
ONE_BIN_DB      = -100

ADC_BITS        = 10
ADC_SQNR        = 6.02 * ADC_BITS + 1.76
RANGE_GOAL_DB   = 62


# ---- fitted model of each corner ------------------------------------------

@dataclass
class Fit:
    corner:  str
    source:  Path
    params:  dict
    cards:   list
    figures: dict
    core:    str


@dataclass
class Run:
    folder:   Path
    figures:  dict
    netlists: str
    core:     str


FITS = {}


def core_devices(cells):
    """Input pair and triode sizes of the kgf_core simulated, and its netlist's hash.

    The hash tells apart two drawings with the same device sizes.
    """
    text = cells.read_text()
    if ".subckt kgf_core " not in text:
        return f"no kgf_core in {cells.relative_to(ROOT)}"
    body = text.split(".subckt kgf_core ", 1)[1].split(".ends", 1)[0]
    pair, triode = set(), set()
    for line in body.splitlines():
        words = line.split()
        if len(words) < 6 or words[0][0] not in "xX" or words[2] not in ("inp", "inn"):
            continue
        sizes = {key.lower(): value for key, _, value in
                 (word.partition("=") for word in words[6:]) if value}
        size = f"{float(sizes['w']):g}/{float(sizes['l']):g}"
        (pair if {words[1], words[3]} & {"outp", "outn"} else triode).add(size)
    digest = hashlib.sha256(body.encode()).hexdigest()[:8]
    return (f"kgf_core input pair {', '.join(sorted(pair))}, "
            f"triode devices {', '.join(sorted(triode))} (W/L, um), netlist {digest}")


def log_figures(text):
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    return {key: float(value) for key, value in
            re.findall(rf"^\s*(\w+)\s*=\s*({number})\s*$", text, re.M)}


def bench_runs(name, figure, corners):
    """Run folder and figures of one sign-off bench at each corner.

    One signoff sim call takes every corner, because the sign-off empties the
    bench's run folder at each call and runs the corners side by side.
    """
    result = subprocess.run(["signoff", "sim", CONFIG, name, "--corner", ",".join(corners)],
                            cwd=ROOT, capture_output=True, text=True)
    log = OUT / f"signoff_{name}.txt"
    log.write_text(result.stdout + result.stderr)
    found = re.search(r"runs in (\S+)", result.stdout)
    listed = re.search(r"Not a sign-off\. (.*?); runs in", result.stdout)
    netlists = listed.group(1) if listed else "netlists not reported"
    if not listed:
        source = "netlist not reported"
    elif "kgf_core" in netlists:
        source = "schematic"
    else:
        source = "extracted"

    # signoff shortens its printed line, so the figures are read from the run's own logs.
    runs = {}
    for corner in corners:
        folder = ROOT / found.group(1) / name / corner if found else OUT
        figures = {}
        for log_name in ("command.log", "run.log", "post.log"):
            if (folder / log_name).is_file():
                figures.update(log_figures((folder / log_name).read_text()))
        if not found or figure not in figures:
            raise SystemExit(f"records.py: signoff sim {name} at {corner} gave no {figure}, "
                             f"see {log}")
        runs[corner] = Run(folder, figures, netlists,
                           f"{core_devices(folder / 'cells.spice')}, {source}")
    return runs


def fit_all(corners):
    """Fitted models of the corners, from one run of the model bench."""
    missing = [corner for corner in corners if corner not in FITS]
    if missing:
        for corner, run in bench_runs("model", "model_hd3_dbc", missing).items():
            FITS[corner] = keep_fit(corner, run)
    return [FITS[corner] for corner in corners]


def fit(corner):
    return fit_all([corner])[0]


def keep_fit(corner, run):
    folder = OUT / corner
    folder.mkdir(parents=True, exist_ok=True)
    source = run.folder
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
    for role, values in params.items():
        if tuple(values) != model.CARD_KEYS:
            raise SystemExit(f"records.py: card kgf_gm_{role} holds {', '.join(values)}, "
                             f"not {', '.join(model.CARD_KEYS)}")
    cards = model.model_cards(params)
    if [line for line in cards if line.startswith(".model")] != original:
        raise SystemExit("records.py: model cards do not come back as written")

    # Later steps read these copies only, because the sign-off folder is rewritten by every run.
    (folder / "model_cards.spice").write_text("\n".join(cards) + "\n")
    (folder / "model_core.txt").write_text(run.core + "\n")
    for name in ("header.spice", "model_ladder.spice"):
        shutil.copy(source / name, folder / name)
    shutil.copy(ROOT / "spice" / "kgf_ladder_params.spice", folder / "kgf_ladder_params.spice")

    figures = run.figures
    print(f"model of {corner}: signoff sim {CONFIG} model --corner {corner}, "
          f"trim code {int(figures.get('trim_code', -1))}, "
          f"model_hd3_dbc {figures.get('model_hd3_dbc', math.nan):.2f}, "
          f"hd3_track_db {figures.get('hd3_track_db', math.nan):.2f}, {run.core}")
    return Fit(corner, source, params, cards, figures, run.core)


def terms(corners):
    """Fitted model of each corner as a table of its cards."""
    for fitting in fit_all(corners):
        figures = fitting.figures
        rows = []
        for role, values in fitting.params.items():
            rows.append([role, values["g"] * 1e6, figures.get(f"g_fit_{role}_us"),
                         values["gk"] * 1e6, values["g3"] * 1e6, values["g5"] * 1e6,
                         values["go"] * 1e6, values["cin"] * 1e15, values["cout"] * 1e15])
        notes = [f"g is the measured small-signal G and g_fit the least-squares linear term "
                 f"over abs(vd) up to {model.FIT_SPAN:g} V"]
        for mvpp in model.TONES:
            notes.append(f"HD3 at {mvpp} mVpp, 100 kHz: transistors "
                         f"{figures.get(f'hd3_transistor_{mvpp}_dbc', math.nan):.2f} dBc, model "
                         f"{figures.get(f'hd3_model_{mvpp}_dbc', math.nan):.2f} dBc")
        notes.append(f"hd3_track_db {figures.get('hd3_track_db', math.nan):.2f}, fc_diff_pct "
                     f"{figures.get('fc_diff_pct', math.nan):.2f}, model_check_pct "
                     f"{figures.get('model_check_pct', math.nan):.3g}")
        write_table(f"model_{fitting.corner}",
                    [f"model cards at {fitting.corner}, trim code "
                     f"{int(fitting.figures['trim_code'])}, static terms fitted on {fitting.core}"],
                    ["role", "g_us", "g_fit_us", "gk_ua_v2", "g3_ua_v3", "g5_ua_v5", "go_us",
                     "cin_ff", "cout_ff"], rows, notes)


def card_lines(fitting):
    return [f"model cards at {fitting.corner} (trim code {int(fitting.figures['trim_code'])}), "
            f"from {fitting.source.relative_to(ROOT)}, fitted on {fitting.core}:"] + \
           [line for line in fitting.cards if line.startswith(".model")]


def stored_card_lines(corner):
    path = OUT / corner / "model_cards.spice"
    if not path.is_file():
        return [f"no model cards in {path.relative_to(ROOT)}"]
    core = OUT / corner / "model_core.txt"
    fitted_on = core.read_text().strip() if core.is_file() else "an unnamed core"
    return [f"model cards at {corner}, as copied to {path.relative_to(ROOT)}, fitted on "
            f"{fitted_on}:"] + \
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
    """Runs (name, callable) pairs WORKERS at a time and returns name -> result or the failure."""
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


def fit_span_mvpp():
    return 2e3 * model.FIT_SPAN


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
            elif isinstance(value, (int, np.integer)):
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

    # The 100 and 400 mVpp points repeat the model bench's transients, so they must read the same.
    for mvpp in model.TONES:
        here = next((row[3] for row in rows if row[0] == mvpp), None)
        notes.append(f"HD3 at {mvpp} mVpp {math.nan if here is None else here:.2f} dBc here, "
                     f"{fitting.figures.get(f'hd3_model_{mvpp}_dbc', math.nan):.2f} dBc "
                     "from the model bench")
    notes.append("every static term of the model is odd and both halves are solved alike, "
                 "so HD2 lies at the rounding floor of the record, near -245 dBc")

    # The polynomial is fitted over abs(vd) up to FIT_SPAN only, and the input
    # cores see the whole input difference.
    notes.append(f"above {fit_span_mvpp():.0f} mVpp the input cores run past the fit span "
                 f"(abs(vd) up to {model.FIT_SPAN:g} V), so the model is extrapolated there")
    collapsed = [f"{row[0]:.0f}" for row in rows
                 if row[1] is not None and row[1] < COLLAPSE * row[0]]
    if collapsed:
        notes.append(f"at {', '.join(collapsed)} mVpp the output's fundamental is under "
                     f"{COLLAPSE:g} of the input, so the model ladder has left its operating "
                     "point and those rows do not describe the filter")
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
    beyond = [f"{row[0]}" for row in rows
              if row[1] is not None and max(row[1], row[2], row[3], row[5]) > 1e3 * model.FIT_SPAN]
    if beyond:
        notes.append(f"at {', '.join(beyond)} kHz a node swings past the fit span "
                     f"(abs(vd) up to {model.FIT_SPAN:g} V), so the model is extrapolated there")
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

    # The kink term's odd harmonics run on past the 9th, so the floor need not be numerical.
    for mvpp, result in results.items():
        if isinstance(result, BaseException):
            continue
        order = round(result["linear"]["spur_hz"] / tone_hz)
        if abs(result["linear"]["spur_hz"] - order * tone_hz) < SAMPLE_HZ / SAMPLES:
            notes.append(f"{mvpp} mVpp: the largest other bin is harmonic {order}")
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

def transistors(corners):
    start = time.monotonic()
    folders = {corner: OUT / corner / "transistors" for corner in corners}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
    runs = bench_runs("hd3", "hd3_dbc", corners)
    decks = {}
    for corner, run in runs.items():
        for name in ("run.sp", "cells.spice", "hd3.raw"):
            shutil.copy(run.folder / name, folders[corner] / f"bench_{name}")
        decks[corner] = (folders[corner] / "bench_run.sp").read_text()

    def job(corner, mvpp, step_check=False):
        side = mvpp * 1e-3 / 4
        text, count = re.subn(r"^(vsig[pn] .*sin\(0\.9 )(-?)0\.1( 100k\))$",
                              lambda match: f"{match.group(1)}{match.group(2)}{side:.6g}"
                                            f"{match.group(3)}",
                              decks[corner], flags=re.M)
        if count != 2:
            raise SystemExit(f"records.py: {count} source lines of the hd3 deck matched, not 2")

        # The check run also cuts the maximum step from 10 ns to 2 ns, to show
        # that the small-signal HD3 is the circuit's and not the integrator's.
        if step_check:
            text, count = re.subn(r"^tran 10n 50u 0 10n$", "tran 2n 50u 0 2n", text, flags=re.M)
            if count != 1:
                raise SystemExit("records.py: no single 'tran 10n 50u 0 10n' in the hd3 deck")
        place = folders[corner] / (f"{mvpp}mvpp_step2n" if step_check else f"{mvpp}mvpp")
        place.mkdir(exist_ok=True)
        shutil.copy(folders[corner] / "bench_cells.spice", place / "cells.spice")

        # The deck includes cells.spice and writes hd3.raw in its own folder, as under signoff.
        run_deck(place, "run", text, [], prog="records.py", cwd=place)
        return measured(place / "hd3.raw", (place / "run.log").read_text())

    # The step check runs at tt only, and first, because it is the longest run.
    jobs = []
    if "tt" in corners:
        jobs.append((("tt", "step"), lambda: job("tt", STEP_CHECK_MVPP, step_check=True)))
    jobs += [((corner, mvpp), lambda corner=corner, mvpp=mvpp: job(corner, mvpp))
             for corner in corners for mvpp in reversed(TRANSISTOR_MVPP)]
    results = run_all(jobs)

    for corner in corners:
        run = runs[corner]
        model_table = read_table(f"amplitude_{corner}")
        rows, notes = [], []
        for mvpp in TRANSISTOR_MVPP:
            outcome = results[corner, mvpp]
            if isinstance(outcome, BaseException):
                rows.append([mvpp] + [None] * 8)
                notes.append(f"{mvpp} mVpp failed: {outcome}")
                continue
            model_hd3 = model_thd = None
            if model_table is not None and mvpp in model_table["in_mvpp"]:
                index = int(np.flatnonzero(model_table["in_mvpp"] == mvpp)[0])
                if model_table["out_mvpp"][index] >= COLLAPSE * mvpp:
                    model_hd3 = model_table["hd3_dbc"][index]
                    model_thd = model_table["thd_dbc"][index]
            rows.append([mvpp, outcome["code"], outcome["hd3"], outcome["hd5"], outcome["thd"],
                         model_hd3, model_thd,
                         None if model_hd3 is None else model_hd3 - outcome["hd3"],
                         None if model_thd is None else model_thd - outcome["thd"]])
        notes.append(f"hd3 bench itself: {run.figures['hd3_dbc']:.2f} dBc at 400 mVpp, "
                     f"trim code {int(run.figures.get('trim_code', -1))}, "
                     f"from {run.folder.relative_to(ROOT)}")
        if corner in FITS:
            for mvpp in model.TONES:
                value = FITS[corner].figures.get(f"hd3_transistor_{mvpp}_dbc", math.nan)
                notes.append(f"model bench's transistor filter at {mvpp} mVpp: HD3 {value:.2f} dBc")
        check = results.get((corner, "step"))
        if isinstance(check, BaseException):
            notes.append(f"step check at {STEP_CHECK_MVPP} mVpp failed: {check}")
        elif check is not None:
            notes.append(f"step check: {STEP_CHECK_MVPP} mVpp with a 2 ns maximum step reads HD3 "
                         f"{check['hd3']:.3f} dBc, THD {check['thd']:.3f} dBc")
        notes.append(f"model columns from amplitude_{corner}.txt at the same amplitude, "
                     "differences are model less transistors, and nan where the model ladder "
                     "collapsed")
        notes.append(elapsed(start) + f", {len(jobs)} runs in all")
        write_table(f"transistors_{corner}",
                    [f"transistor filter, hd3 bench deck with only the source amplitude changed, "
                     f"trimmed code, corner {corner}",
                     f"simulated: {run.core} ({run.netlists})",
                     "HD3 as the bench's post (measure.hd3 --f0 100e3 --periods 3), THD over the "
                     f"same 3 periods, harmonics 2 to {HARMONICS}",
                     "model columns on the cards below", *stored_card_lines(corner)],
                    ["in_mvpp", "trim_code", "hd3_dbc", "hd5_dbc", "thd_dbc", "model_hd3_dbc",
                     "model_thd_dbc", "model_minus_hd3_db", "model_minus_thd_db"], rows, notes)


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
    """Largest amplitude below which every point meets the THD limit, and how it was found.

    THD is interpolated linearly in dB against log amplitude between the last
    point that meets the limit and the first that misses it. A later point
    back under the limit does not count, because the inputs between miss it.
    """
    order = np.argsort(mvpp)
    mvpp, thd = mvpp[order], thd[order]
    above = np.flatnonzero(thd > limit)
    if above.size == 0:
        return float(mvpp[-1]), f"at least {mvpp[-1]:.0f} mVpp, every point meets the limit"
    first = int(above[0])
    back = [f"{value:.0f}" for value, level in zip(mvpp[first:], thd[first:]) if level <= limit]
    again = f", and back under it at {', '.join(back)} mVpp" if back else ""
    if first == 0:
        return float("nan"), f"below the sweep, {mvpp[0]:.0f} mVpp misses the limit{again}"
    low, high = np.log10(mvpp[first - 1]), np.log10(mvpp[first])
    share = (limit - thd[first - 1]) / (thd[first] - thd[first - 1])
    return (float(10 ** (low + share * (high - low))),
            f"interpolated between {mvpp[first - 1]:.0f} mVpp (THD {thd[first - 1]:.2f} dBc) "
            f"and {mvpp[first]:.0f} mVpp (THD {thd[first]:.2f} dBc), the first to miss the "
            f"limit{again}")


def dynamic_range(corners):
    start = time.monotonic()
    folders = {corner: OUT / corner / "noise" for corner in corners}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
    runs = bench_runs("noise", "inoise_uvrms", corners)

    def job(corner):
        folder, source = folders[corner], runs[corner].folder
        shutil.copy(source / "cells.spice", folder / "cells.spice")
        deck = (source / "run.sp").read_text()
        text, count = re.subn(r"^print inoise_uvrms$",
                              lambda match: "print inoise_uvrms\n" + NOISE_EXTRA, deck,
                              flags=re.M)
        if count != 1:
            raise SystemExit("records.py: the noise deck has no single 'print inoise_uvrms'")
        noise = run_deck(folder, "run", text,
                         ["inoise_uvrms", "onoise_wide_uvrms", "gain_freq_hz", "gain_100k"],
                         prog="records.py", cwd=folder)
        if abs(noise["gain_freq_hz"] / 100e3 - 1) > 1e-6:
            raise SystemExit(f"records.py: gain point at {noise['gain_freq_hz']:g} Hz, "
                             "not 100 kHz")
        return noise

    results = run_all([(corner, lambda corner=corner: job(corner)) for corner in corners])
    for corner in corners:
        noise = results[corner]
        if isinstance(noise, BaseException):
            raise SystemExit(f"records.py: noise at {corner} failed: {noise}")
        range_table(corner, runs[corner], noise, start)


def range_table(corner, run, noise, start):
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
        if label == "transistors" and corner == "tt":
            ratio = 20 * math.log10(signal_mvrms * 1e3 / noise["inoise_uvrms"])
            verdict = "met" if ratio >= RANGE_GOAL_DB else "missed"
            notes.append(f"transistors: range {ratio:.2f} dB over the 10 kHz to 1 MHz noise, "
                         f"goal at least {RANGE_GOAL_DB} dB at tt, {verdict}")

        # peak SNDR over the sweep, noise of 10 kHz to 1 MHz
        signal_power = (amplitudes * 1e-3 / 2 / math.sqrt(2)) ** 2
        sndr = 10 * np.log10(signal_power / ((noise["inoise_uvrms"] * 1e-6) ** 2
                                             + signal_power * 10 ** (thd / 10)))
        best = int(np.argmax(sndr))
        notes.append(f"{label}: peak SNDR over the sweep {sndr[best]:.2f} dB at "
                     f"{amplitudes[best]:.0f} mVpp (THD {thd[best]:.2f} dBc)")
    notes += [
        f"noise: transistor filter, .noise of the noise bench deck, corner {corner}, "
        f"inoise {noise['inoise_uvrms']:.1f} uVrms (bench {run.figures['inoise_uvrms']:.1f}) and "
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
                 f"(transistors record), corner {corner}",
                 f"noise simulated on {run.core} ({run.netlists})",
                 *stored_card_lines(corner)],
                ["thd_from", "noise_band", "max_in_mvpp", "max_in_mvrms", "noise_uvrms", "dr_db",
                 "dr_minus_sqnr_db"], rows, notes)


# ---- datasheet figure ------------------------------------------------------

def plot_amplitude():
    colours = {name: COLOURS[index % len(COLOURS)] for index, name in enumerate(CORNERS)}
    fig, panels = plt.subplots(1, 2, figsize=(8, 4), sharey=True)
    drawn = []
    for axes, column, name in zip(panels, ("hd3_dbc", "thd_dbc"), ("HD3", "THD")):
        for corner in CORNERS:
            model_table = read_table(f"amplitude_{corner}")
            if model_table is not None:
                amplitudes = model_table["in_mvpp"]
                kept = model_table["out_mvpp"] >= COLLAPSE * amplitudes
                inside = kept & (amplitudes <= fit_span_mvpp())
                beyond = kept & (amplitudes >= np.max(amplitudes[inside], initial=0))
                axes.plot(amplitudes[inside], model_table[column][inside], "-", lw=1.2,
                          color=colours[corner])
                axes.plot(amplitudes[beyond], model_table[column][beyond], "--", lw=1.0,
                          color=colours[corner])
            table = read_table(f"transistors_{corner}")
            if table is not None:
                axes.plot(table["in_mvpp"], table[column], "o", ms=4.5, color=colours[corner])
            if model_table is not None or table is not None:
                drawn.append(corner)
        axes.axhline(-ADC_SQNR, color="grey", lw=0.8, ls=":")
        axes.text(52, -ADC_SQNR + 0.8, f"{ADC_BITS}-bit SQNR, {ADC_SQNR:.2f} dB", fontsize=7,
                  color="grey", ha="left", va="bottom")
        ticks = [value for value in AMPLITUDES_MVPP if value not in (500, 1000)]
        axes.set_xscale("log")
        axes.set_xticks(ticks)
        axes.set_xticklabels([str(value) for value in ticks], fontsize=7)
        axes.minorticks_off()
        axes.tick_params(labelsize=7)
        axes.set_xlabel("differential input (mVpp), 100 kHz", fontsize=8)
        axes.set_title(f"{name} against amplitude", fontsize=9)
        axes.grid(True, lw=0.3)
    panels[0].set_ylabel("dBc", fontsize=8)

    handles = [Line2D([], [], color=colours[corner], lw=1.2, marker="o", ms=4.5, label=corner)
               for corner in CORNERS if corner in drawn]
    handles += [Line2D([], [], color="black", lw=1.2, label="model"),
                Line2D([], [], color="black", lw=1.0, ls="--", label="model, extrapolated"),
                Line2D([], [], color="black", lw=0, marker="o", ms=4.5, label="transistors")]
    panels[1].legend(handles=handles, fontsize=7, loc="upper left")
    fig.text(0.01, 0.035, "model (lines): benches/records.py amplitude, model fitted by signoff "
             f"sim {CONFIG} model at each corner, dashed beyond the fit span of "
             f"{model.FIT_SPAN:g} V ({fit_span_mvpp():.0f} mVpp), collapsed points left out",
             fontsize=6)
    fig.text(0.01, 0.01, "transistors (points): benches/records.py transistors, hd3 bench deck at "
             "each corner with the amplitude changed, trimmed code, core extracted", fontsize=6)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    path = FIGURES / "hd3_amplitude.png"
    fig.savefig(path, dpi=120)
    plt.close(fig)
    print(f"{path.relative_to(ROOT)}: {path.stat().st_size / 1024:.0f} kB")


# ---- command line ----------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="long records on the model ladder and the "
                                                 "transistors")
    parser.add_argument("record", choices=("fit", "amplitude", "frequency", "spectrum",
                                           "transistors", "range", "figure", "all"))
    parser.add_argument("--corner", default=None,
                        help="comma list of corners (default every corner of the lock, and tt "
                             "for frequency and spectrum, which take the first one named)")
    args = parser.parse_args()
    os.environ["SPICE_USERINIT_DIR"] = str(ROOT / "benches" / "spiceinit")
    OUT.mkdir(parents=True, exist_ok=True)
    if not model.OSDI.is_file():
        raise SystemExit(f"records.py: no compiled model {model.OSDI}, run make model")

    corners = args.corner.split(",") if args.corner else list(CORNERS)
    unknown = [name for name in corners if name not in CORNERS]
    if unknown:
        parser.error(f"no corner {', '.join(unknown)} in {LIMITS} (have {', '.join(CORNERS)})")
    first = corners[0] if args.corner else "tt"
    start = time.monotonic()
    if args.record in ("fit", "all"):
        terms(corners)
    if args.record == "fit":
        for fitting in fit_all(corners):
            print("\n".join(card_lines(fitting)))
    if args.record in ("amplitude", "all"):
        for name in corners:
            amplitude(name)
    if args.record in ("frequency", "all"):
        frequency(first)
    if args.record in ("spectrum", "all"):
        spectrum(first)
    if args.record in ("transistors", "all"):
        transistors(corners)
    if args.record in ("range", "all"):
        dynamic_range(corners)
    if args.record in ("figure", "all"):
        plot_amplitude()
    print(f"records.py {args.record}: {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    main()
