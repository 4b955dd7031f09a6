# ============================================================================
# cli.py : shared parts of the post scripts
# ============================================================================

from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .rawfile import RawFileError, read

__all__ = ["MeasureError", "raw_path", "parser", "split_vectors", "load_plot",
           "signal", "FLOOR_DB", "tone_floor", "resolved", "require_tone", "figure_name",
           "emit", "run"]


class MeasureError(Exception):
    pass


# ---- arguments -------------------------------------------------------------

# relative paths from $SIGNOFF_DIR
def raw_path(arg) -> Path:
    p = Path(arg)
    base = os.environ.get("SIGNOFF_DIR")
    if not p.is_absolute() and base:
        p = Path(base) / p
    return p


def parser(prog: str, description: str) -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog=prog, description=description)
    ap.add_argument("raw", help="ngspice raw file (relative paths: from $SIGNOFF_DIR if set)")
    ap.add_argument("--plot", default=None,
                    help="which plot of the file: its 1-based position or its Plotname "
                         "(default: the only plot of the right kind)")
    return ap


def split_vectors(spec: str) -> list:
    """Split "v(a),v(b)" at commas outside brackets."""
    out, depth, cur = [], 0, ""
    for ch in spec:
        if ch in "([":
            depth += 1
        elif ch in ")]":
            depth -= 1
        if ch == "," and depth == 0:
            out.append(cur.strip())
            cur = ""
        else:
            cur += ch
    out.append(cur.strip())
    if any(not v for v in out):
        raise MeasureError(f"empty vector name in {spec!r}")
    return out


# ---- plot and signal -------------------------------------------------------

_SCALES    = {"tran": ("time",), "ac": ("frequency",)}
_KIND_TEXT = {"tran": "a transient plot (scale 'time')", "ac": "an AC plot (scale 'frequency')"}


def load_plot(raw, kind: str, needed=(), which=None):
    """(path, plot) for the single plot of kind "tran" or "ac" in raw."""
    path = raw_path(raw)
    plots = read(path)
    listing = "; ".join(f"{i}: {p.name} [{p.scale_name}]" for i, p in enumerate(plots, 1))

    # plot given by --plot
    if which is not None:
        if str(which).isdigit():
            k = int(which)
            if not 1 <= k <= len(plots):
                raise MeasureError(f"{path}: no plot {k} (plots: {listing})")
            chosen = [plots[k - 1]]
        else:
            chosen = [p for p in plots if p.name.strip().lower() == str(which).strip().lower()]
            if not chosen:
                raise MeasureError(f"{path}: no plot named {which!r} (plots: {listing})")
            if len(chosen) > 1:
                raise MeasureError(f"{path}: several plots named {which!r}; give its position "
                                   f"with --plot (plots: {listing})")
        plot = chosen[0]
        if plot.scale_name.lower() not in _SCALES[kind]:
            raise MeasureError(f"{path}: plot '{plot.name}' is not {_KIND_TEXT[kind]}")

    # Without --plot, several plots of the right kind are told apart by the
    # needed vectors. It is an error unless exactly one plot holds them all.
    else:
        chosen = [p for p in plots if p.scale_name.lower() in _SCALES[kind]]
        if not chosen:
            raise MeasureError(f"{path}: no plot is {_KIND_TEXT[kind]} (plots: {listing})")
        if len(chosen) > 1:
            with_all = [p for p in chosen if all(p.has(n) for n in needed)]
            if len(with_all) == 1:
                chosen = with_all
            else:
                raise MeasureError(f"{path}: {len(chosen)} plots are {_KIND_TEXT[kind]}; choose "
                                   f"one with --plot (plots: {listing})")
        plot = chosen[0]

    # check needed vectors
    for name in needed:
        plot.vector(name)
    if kind == "ac" and not plot.is_complex:
        raise MeasureError(f"{path}: plot '{plot.name}' is real; an AC plot must be complex")
    return path, plot


def signal(plot, names):
    """names[0] alone, or the difference names[0] - names[1]."""
    if len(names) == 1:
        return plot.vector(names[0])
    if len(names) == 2:
        return plot.vector(names[0]) - plot.vector(names[1])
    raise MeasureError(f"give one vector or two (plus,minus), got {len(names)}: {names}")


# ---- tone floor ------------------------------------------------------------

# A tone below 1e-10 of the peak level of its vectors is below the resolution of
# the simulation and spline. A rejection is never read from such a tone, to avoid
# reading a dead output as a huge rejection.
TONE_FLOOR = 1e-10

# A gain whose output tone lies below the resolution is printed at this floor,
# so that a dead filter fails its row by value.
FLOOR_DB = -200.0


def tone_floor(plot, names) -> float:
    return TONE_FLOOR * max(float(np.max(np.abs(plot.vector(n)))) for n in names)


def resolved(amplitude: float, floor: float) -> bool:
    return bool(amplitude > floor)


def require_tone(amplitude: float, floor: float, what: str) -> float:
    if not resolved(amplitude, floor):
        raise MeasureError(f"no {what}: its amplitude {amplitude:.3g} is below the resolution "
                           f"of the record ({floor:.3g}); is the signal dead?")
    return amplitude


# ---- output ----------------------------------------------------------------

def figure_name(prefix: str, name: str) -> str:
    if not prefix:
        return name
    sep = "" if prefix.endswith(("_", ".")) else "_"
    return f"{prefix}{sep}{name}"


def emit(figures, out=None):
    """Print (name, value) pairs as "name = value", only when every value is finite."""
    out = out or sys.stdout
    lines = []
    for name, value in figures:
        try:
            v = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"figure {name} is not a number: {value!r}") from None
        if not math.isfinite(v):
            raise MeasureError(f"figure {name} is {v} (not a finite number)")
        lines.append(f"{name} = {v:.6g}")

    out.write("\n".join(lines) + "\n")
    out.flush()


def run(prog: str, figures_fn, argv=None) -> int:
    """Exit status 0, or 1 with "PROG: error: message" on stderr."""

    # NumPy warnings are silenced because emit() rejects any inf or NaN figure.
    # Bad arguments still exit through argparse with status 2.
    try:
        with np.errstate(divide="ignore", invalid="ignore"):
            figs = figures_fn(argv)
        emit(figs)
    except (RawFileError, MeasureError, ValueError, KeyError, FloatingPointError,
            ZeroDivisionError, OSError) as exc:
        msg = str(exc) or exc.__class__.__name__
        sys.stderr.write(f"{prog}: error: {msg}\n")
        return 1
    return 0
