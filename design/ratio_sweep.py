#!/usr/bin/env python3
# ============================================================================
# ratio_sweep.py : filter HD3 against the triode ratio
# ============================================================================
"""Filter HD3 against the triode ratio at the corners of the lock.

Each ratio scales the triode devices of the three extracted cores by width
(their diffusion and parasitics as drawn), refits the ladder on those cores,
and runs the hd3 bench's filter at the trimmed code of every corner, the
amplitude sweep at the corner of lowest overdrive, and the sweep at tt with
the code held at 6 and at 7. Tables in build/ratio/.
"""

import argparse
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import corner as corners_of  # noqa: E402
from measure import hd3  # noqa: E402
from trim import run_deck, tone_steps, with_sine  # noqa: E402

OUT = ROOT / "build" / "ratio"
CELLS = ("kgf_core", "kgf_core_t1", "kgf_core_t3")
SUPPORT = ("build/netlist/kgf_bias.spice", "build/netlist/kgf_trim_dac.spice")
SIZES = ROOT / "layout" / "kgf_core.tcl"
TONE_HZ = 100e3
LEVELS_MVPP = (50, 100, 200, 400)
LOWEST_OVERDRIVE = "ss_cold_rclow"      # ss, 1.62 V, -40 C, least trimmed current
HELD_CODES = (6, 7)
FIT_CODES = os.environ.get("FIT_CODES", "tt=6,ss_cold=14,ff_hot=1,ss_cold_rclow=1,ff_hot_rchigh=15")


# ---- drawn sizes ------------------------------------------------------------

def drawn_sizes():
    """Fingers, width and length of each group and cell, from the layout's size table."""
    text = SIZES.read_text()
    table = re.search(r"set sizes \{(.*?)\n\}", text, re.S).group(1)
    sizes = {}
    for line in table.splitlines():
        words = line.split()
        if len(words) != 7:
            continue
        for cell, entry in zip(CELLS, words[4:]):
            fingers, size = entry.split("x")
            width, length = size.split("/")
            sizes[words[0], cell] = (int(fingers), float(width), float(length))
    return sizes


def drawn_ratio(sizes):
    fingers, width, length = sizes["triode", "kgf_core"]
    pair_fingers, pair_width, pair_length = sizes["input", "kgf_core"]
    return (fingers * width / length) / (pair_fingers * pair_width / pair_length)


def scaled_core(source, width, factor):
    """Extracted core with its triode devices (and their dummies) widened by factor."""
    pattern = re.compile(rf"^(X\S+ .*sky130_fd_pr__nfet_01v8_lvt .* w=){width:g}( l=4(?:\s|$))",
                         re.M)
    text, count = pattern.subn(lambda match: f"{match.group(1)}{width * factor:.4g}{match.group(2)}",
                               source.read_text())
    if count < 2:
        raise SystemExit(f"ratio_sweep.py: {count} triode devices of width {width:g} in {source}")
    return text, count


# ---- one ratio --------------------------------------------------------------

class Ratio:
    def __init__(self, ratio, sizes, base):
        self.ratio = ratio
        self.folder = OUT / f"r{ratio:.4f}"
        self.folder.mkdir(parents=True, exist_ok=True)
        factor = ratio / base
        texts, self.counts = [], {}
        for cell in CELLS:
            _, width, _ = sizes["triode", cell]
            text, count = scaled_core(ROOT / "build" / "extracted" / f"{cell}.spice",
                                      width, factor)
            path = self.folder / f"{cell}.spice"
            path.write_text(text)
            texts.append(path)
            self.counts[cell] = count
        self.cores = texts
        self.params = self.folder / "kgf_ladder_params.spice"
        self.fit_log = self.folder / "fit.log"
        self.harness = self.write_harness()

    def fit(self):
        result = subprocess.run(
            [sys.executable, str(ROOT / "design" / "ladder_fit.py"), "--cores",
             *map(str, self.cores), "--codes", FIT_CODES, "-o", str(self.params)],
            cwd=ROOT, capture_output=True, text=True)
        self.fit_log.write_text(result.stdout + result.stderr)
        # The fit writes its parameters before it checks the drawn terminations,
        # which the sweep moves on purpose, so only a missing file is a failure.
        if not self.params.is_file() or "measured Gt/G" not in result.stdout:
            raise SystemExit(f"ratio_sweep.py: fit failed at ratio {self.ratio}, see {self.fit_log}")
        return re.findall(r"^(t[13]): measured Gt/G ([-+0-9.]+) %", result.stdout, re.M)

    def write_harness(self):
        text = (ROOT / "benches" / "include" / "harness.inc").read_text()
        text, count = re.subn(r"^\.include spice/kgf_ladder_params\.spice$",
                              f".include {self.params}", text, flags=re.M)
        if count != 1:
            raise SystemExit("ratio_sweep.py: no ladder parameter include in the harness")
        path = self.folder / "harness.inc"
        path.write_text(text)
        return path

    def deck(self, corner, code, levels, label):
        lines = [f"* ratio sweep: triode ratio {self.ratio}, {corner['name']}, {label}",
                 corners_of.header(corner).rstrip("\n")]
        lines += [f".include {path}" for path in (*self.cores, *(ROOT / cell for cell in SUPPORT))]
        lines.append(f".include {self.harness}")
        if code is None:
            lines.append(".include benches/include/trim_search.inc")
        lines += ["vdd vdd 0 {vdd}", "vsigp sigp 0 dc 0.9 ac 0.5", "vsign sign 0 dc 0.9 ac -0.5"]
        lines = with_sine(lines, 0, TONE_HZ)
        control = [".control", "set num_threads=1"]
        if code is not None:
            control += [f"alter etrim{bit} gain = {(code >> bit) & 1}" for bit in range(4)]
            control.append(f'echo "trim_code = {code}"')
        place = self.folder / f"{corner['name']}_{label}"
        place.mkdir(exist_ok=True)
        control += tone_steps({level: level / 4e3 for level in levels}, TONE_HZ,
                              lambda level: f"{place}/hd3_{level}.raw")
        return place, "\n".join(lines + control + [".endc", ".end"]) + "\n"

    def run(self, corner, code, levels, label):
        place, text = self.deck(corner, code, levels, label)
        figures = run_deck(place, "run", text, ["trim_code"], prog="ratio_sweep.py")
        result = {"code": int(figures["trim_code"])}
        for level in levels:
            measured = dict(hd3.figures([str(place / f"hd3_{level}.raw"), "--plus", "v(outp)",
                                         "--minus", "v(outn)", "--f0", f"{TONE_HZ:g}",
                                         "--periods", "3"]))
            result[level] = measured["hd3_dbc"]
        return result


# ---- sweep ------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="filter HD3 against the triode ratio")
    parser.add_argument("--ratios", default="0.13,0.135,0.14,0.145")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args()
    os.environ.setdefault("SPICE_USERINIT_DIR", str(ROOT / "benches" / "spiceinit"))
    for cell in CELLS:
        if not (ROOT / "build" / "extracted" / f"{cell}.spice").is_file():
            raise SystemExit(f"ratio_sweep.py: no build/extracted/{cell}.spice, run make fit")

    sizes = drawn_sizes()
    base = drawn_ratio(sizes)
    table = corners_of.corners()
    ratios = [Ratio(float(text), sizes, base) for text in args.ratios.split(",")]
    print(f"drawn ratio {base:.4f}; triode devices scaled a ratio: "
          + ", ".join(f"{cell} {count}" for cell, count in ratios[0].counts.items()), flush=True)

    # The fits share build/fit, so they run one after another while the
    # filter runs of the ratios already fitted go on beside them.
    results, errors, lock = {}, {}, threading.Lock()
    pool = ThreadPoolExecutor(args.jobs)
    futures = []

    def submit(item, key, *run_args):
        def job():
            try:
                value = item.run(*run_args)
            except BaseException as error:  # noqa: BLE001
                value = error
            with lock:
                results[key] = value
            print(f"{key}: {value}", flush=True)
        futures.append(pool.submit(job))

    for item in ratios:
        errors[item.ratio] = item.fit()
        print(f"ratio {item.ratio}: fitted, Gt/G off the fit {errors[item.ratio]}", flush=True)
        for code in HELD_CODES:
            submit(item, (item.ratio, "tt", code), table["tt"], code, LEVELS_MVPP, f"code{code}")
        submit(item, (item.ratio, LOWEST_OVERDRIVE, None), table[LOWEST_OVERDRIVE], None,
               LEVELS_MVPP, "trimmed")
        for name in table:
            if name != LOWEST_OVERDRIVE:
                submit(item, (item.ratio, name, None), table[name], None, (400,), "trimmed")
    for future in futures:
        future.result()
    pool.shutdown()

    # ---- tables
    lines = [f"triode ratio sweep, extracted cores with the triode devices rescaled by width, "
             f"ladder refitted a ratio (FIT_CODES {FIT_CODES})",
             "HD3 in dBc at 100 kHz, hd3 bench post (3 periods)", "",
             "HD3 at 400 mVpp at the trimmed code (code in brackets)",
             "ratio   " + "".join(f"{name:>20}" for name in table) + "      worst"]
    for item in ratios:
        cells, values = [], []
        for name in table:
            value = results[item.ratio, name, None]
            if isinstance(value, BaseException):
                cells.append(f"{'failed':>20}")
                continue
            values.append(value[400])
            cells.append(f"{value[400]:>15.1f} ({value['code']:>2})")
        worst = f"{max(values):9.1f}" if len(values) == len(table) else "   failed"
        lines.append(f"{item.ratio:<8.4f}" + "".join(cells) + worst)
    for label, key in ((f"{LOWEST_OVERDRIVE}, trimmed code", (LOWEST_OVERDRIVE, None)),
                       *((f"tt, code held at {code}", ("tt", code)) for code in HELD_CODES)):
        lines += ["", f"HD3 from 50 to 400 mVpp, {label}",
                  "ratio   " + "".join(f"{level:>8}" for level in LEVELS_MVPP) + "   worst  code"]
        for item in ratios:
            value = results[(item.ratio, *key)]
            if isinstance(value, BaseException):
                lines.append(f"{item.ratio:<8.4f}failed: {value}")
                continue
            row = [value[level] for level in LEVELS_MVPP]
            lines.append(f"{item.ratio:<8.4f}" + "".join(f"{figure:8.1f}" for figure in row)
                         + f"{max(row):8.1f}{value['code']:6d}")
    lines += ["", "drawn terminations against each ratio's fit (Gt/G, %): "
              + "; ".join(f"{item.ratio}: " + ", ".join(f"{role} {error}" for role, error
                                                       in errors[item.ratio])
                          for item in ratios)]
    text = "\n".join(lines) + "\n"
    (OUT / "sweep.txt").write_text(text)
    print(text, end="")
    failed = [key for key, value in results.items() if isinstance(value, BaseException)]
    if failed:
        raise SystemExit(f"ratio_sweep.py: {len(failed)} runs failed: {failed}")


if __name__ == "__main__":
    main()
