#!/usr/bin/env python3
# ============================================================================
# corner.py : SKY130 corner header for plain block benches
# ============================================================================
"""Model and corner lines that the sign-off puts above a deck."""

import argparse
import os
import sys
from pathlib import Path

from config import corners


def header(corner, temp=None, vdd=None):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("corner.py: PDK_ROOT is not set")
    lib = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not lib.is_dir():
        raise SystemExit(f"corner.py: no combined SKY130 models under {lib}")

    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    temp = corner["temp"] if temp is None else temp
    vdd = corner["vdd"] if vdd is None else vdd

    lines = [
        f"* {corner['name']}: {process}, {vdd} V, {temp} C, res {res}, cap {cap}",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {lib}/continuous/parameters_fet_{process}.spice",
        f".include {lib}/continuous/parameters_res_{res}.spice",
        f".include {lib}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {lib}/continuous/models_{part}.spice")
    lines += [
        f".include {lib}/corners/{process}.spice",
        f".include {lib}/corners/{process}/specialized_cells.spice",
        f".include {lib}/rescap/{rescap}.spice",
        f".include {lib}/rescap/{rescap}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner", nargs="?")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--names", action="store_true", help="print the names of the corners, one a line")
    args = parser.parse_args()
    table = corners()
    if args.names:
        print("\n".join(table))
        return
    if args.corner is None:
        parser.error("a corner or --names is needed")
    if args.corner not in table:
        raise SystemExit(f"corner.py: unknown corner {args.corner!r} (have {', '.join(table)})")
    sys.stdout.write(header(table[args.corner], args.temp, args.vdd))


if __name__ == "__main__":
    main()
