#!/usr/bin/env python3
# ============================================================================
# trim.py : trim search at 27 C, then the held code at both ends
# ============================================================================
"""Command bench of the cutoff, cutoff_temp and ripple rows."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import rawfile, response  # noqa: E402

TARGET_HZ = 1.0e6
HELD = (("typ", 27.0), ("cold", -40.0), ("hot", 85.0))
AGREEMENT = 1e-3                        # ngspice against Python, same crossing rule


def searched_filter(title, header, netlist):
    """Filter in its harness at the code that the trim search picks at 27 C."""
    return [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        ".include benches/include/harness.inc",
        ".include benches/include/trim_search.inc",
        "vdd vdd 0 {vdd}",
        "vsigp sigp 0 dc 0.9 ac 0.5",
        "vsign sign 0 dc 0.9 ac -0.5",
    ]


def with_sine(lines, peak, freq):
    """Source lines with a sine of peak a side on vsigp and vsign, in antiphase."""
    sides = {"vsigp": 1, "vsign": -1}
    result = []
    for line in lines:
        words = line.split()
        if words and words[0] in sides:
            line = f"{line} sin(0.9 {sides[words[0]] * peak:g} {freq:g})"
        result.append(line)
    return result


def tone_steps(peaks, freq, raw, vectors="v(outp) v(outn)"):
    """One transient a tone, its peak a side set by alter; raw(label) names each file."""
    lines = [f"save {vectors}"]
    for label, peak in peaks.items():
        lines += [
            f"alter @vsigp[sin] = [ 0.9 {peak:g} {freq:g} ]",
            f"alter @vsign[sin] = [ 0.9 {-peak:g} {freq:g} ]",
            "tran 10n 50u 0 10n",
            f"write {raw(label)} {vectors}",
        ]
    return lines


def deck(header, netlist, workdir):
    lines = searched_filter("trim search of kgf_filter", header, netlist) + [".control"]
    for name, temp in HELD:
        lines += [
            f"option temp={temp}",
            "ac dec 50 10k 5meg",
            ".include benches/include/cutoff.inc",
            f'echo "fc_{name}_hz = $&cutoff"',
            f"write {workdir}/held_{name}.raw v(outp) v(outn)",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(workdir, name, text, needed, prog="trim.py", cwd=ROOT):
    """Figures that an ngspice deck prints as name = value, all of needed present.

    Decks run from the project's root unless cwd names the folder that their
    relative includes and writes start from. Outside the sign-off, which sets
    its own SPICE_USERINIT_DIR, the project's copy of that set-up is used.
    """
    path = workdir / f"{name}.sp"
    path.write_text(text)
    log = workdir / f"{name}.log"
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", str(ROOT / "benches" / "spiceinit"))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=cwd, env=env,
                                stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.M):
        raise SystemExit(f"{prog}: ngspice failed, see {log}")
    figures = {key: float(value) for key, value in
               re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", output, re.M)}
    missing = [key for key in needed if key not in figures]
    if missing:
        raise SystemExit(f"{prog}: {log} lacks {', '.join(missing)}")
    return figures


def simulate(workdir):
    needed = [f"fc_code{code}_hz" for code in range(16)] + ["trim_code"] \
        + [f"fc_{name}_hz" for name, _ in HELD]
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], workdir)
    return run_deck(workdir, "trim", text, needed)


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "trim")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    figures = simulate(workdir)
    cutoffs = [figures[f"fc_code{code}_hz"] for code in range(16)]
    code = int(figures["trim_code"])

    # ---- ripple of the held responses, each up to its own cutoff
    ripples = []
    for name, _ in HELD:
        plot = rawfile.read(workdir / f"held_{name}.raw")[0]
        freq = plot.vector("frequency").real
        gain = response.mag_db(plot.vector("v(outp)") - plot.vector("v(outn)"))
        cutoff = figures[f"fc_{name}_hz"]
        if abs(response.cutoff_hz(freq, gain) / cutoff - 1) > AGREEMENT:
            raise SystemExit(f"trim.py: cutoff of held_{name}.raw disagrees with ngspice's")
        ripples.append(response.ripple_db(freq, gain, cutoff))
    if abs(figures["fc_typ_hz"] / cutoffs[code] - 1) > AGREEMENT:
        raise SystemExit("trim.py: the held code's cutoff at 27 C differs from the search's")

    # ---- figures
    for index, cutoff in enumerate(cutoffs):
        print(f"fc_code{index}_hz = {cutoff:.6g}")
    print(f"trim_code = {code}")
    print(f"fc_hz = {cutoffs[code]:.6g}")
    print(f"fc_err_pct = {abs(cutoffs[code] - TARGET_HZ) / TARGET_HZ * 100:.4g}")
    print(f"fc_cold_hz = {figures['fc_cold_hz']:.6g}")
    print(f"fc_hot_hz = {figures['fc_hot_hz']:.6g}")
    held_errors = [abs(figures[f"fc_{name}_hz"] - TARGET_HZ) for name in ("cold", "hot")]
    print(f"fc_temp_err_pct = {max(held_errors) / TARGET_HZ * 100:.4g}")
    print(f"ripple_db = {max(ripples):.4g}")
    print(f"fc_range = {cutoffs[14] / cutoffs[1]:.4g}")

    # step between the two codes that bracket 1 MHz
    above = [index for index, cutoff in enumerate(cutoffs) if cutoff >= TARGET_HZ]
    if above and above[0] > 0:
        low = above[0] - 1
        print(f"fc_step_pct = {(cutoffs[low + 1] / cutoffs[low] - 1) * 100:.4g}")
    else:
        print("fc_step_pct = 100")
    steps = [cutoffs[index + 1] / cutoffs[index] - 1 for index in range(15)]
    print(f"fc_step_max_pct = {max(steps) * 100:.4g}")


if __name__ == "__main__":
    main()
