#!/usr/bin/env python3
# ============================================================================
# hd3_sweep.py : filter HD3 from 50 to 400 mVpp
# ============================================================================
"""Command bench of the hd3_sweep row."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import hd3  # noqa: E402
from trim import run_deck, searched_filter, tone_steps, with_sine  # noqa: E402

LEVELS_MVPP = (50, 100, 200, 400)       # differential peak to peak
F0 = 100e3


def deck(header, netlist, workdir):
    # the sources get a sine of zero amplitude, which each level alters
    lines = with_sine(searched_filter("hd3 sweep of kgf_filter", header, netlist), 0, F0)
    peaks = {level: level / 4e3 for level in LEVELS_MVPP}
    lines += [".control", *tone_steps(peaks, F0, lambda level: f"{workdir}/hd3_{level}.raw")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "hd3_sweep")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], workdir)
    figures = run_deck(workdir, "hd3_sweep", text, ["trim_code"], prog="hd3_sweep.py")

    worst = None
    print(f"trim_code = {int(figures['trim_code'])}")
    for level in LEVELS_MVPP:
        measured = dict(hd3.figures([str(workdir / f"hd3_{level}.raw"), "--plus", "v(outp)",
                                     "--minus", "v(outn)", "--f0", f"{F0:g}", "--periods", "3"]))
        value = measured["hd3_dbc"]
        print(f"hd3_{level}_dbc = {value:.4g}")
        print(f"hd1_{level}_v = {measured['hd1_v']:.5g}")
        worst = value if worst is None else max(worst, value)
    print(f"hd3_worst_dbc = {worst:.4g}")


if __name__ == "__main__":
    main()
