# ============================================================================
# conftest.py : ngspice runs, raw file writer and CLI runner
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

NGSPICE = shutil.which("ngspice")
SPICE_ENV = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "benches" / "spiceinit"))


# ---- helpers ---------------------------------------------------------------

def run_ngspice(workdir: Path, deck: str, name: str = "deck.sp", timeout: float = 60.0):
    """Write deck to workdir/name and run "ngspice -b" on it there."""
    if NGSPICE is None:
        pytest.fail("ngspice is not on PATH; these tests need ngspice 45")
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / name).write_text(deck)
    proc = subprocess.run([NGSPICE, "-b", name], cwd=workdir, capture_output=True,
                          text=True, timeout=timeout, env=SPICE_ENV)
    text = proc.stdout + proc.stderr
    if proc.returncode != 0:
        pytest.fail(f"ngspice failed on {name} (rc {proc.returncode}):\n{text[-3000:]}")
    return text


def write_raw(path: Path, plots, binary: bool = True, npoints_override=None):
    """Write plot dicts (name, variables, data, title, complex) as ngspice does."""
    out = bytearray()
    for plot in plots:
        cplx = plot.get("complex", False)
        cols = [np.asarray(c) for c in plot["data"]]
        n = len(cols[0])
        assert all(len(c) == n for c in cols)

        # header
        head = [
            f"Title: {plot.get('title', 'hand made')}",
            "Date: Thu Jan  1 00:00:00  2026",
            f"Plotname: {plot['name']}",
            f"Flags: {'complex' if cplx else 'real'}",
            f"No. Variables: {len(cols)}",
            f"No. Points: {n if npoints_override is None else npoints_override}",
            "Variables:",
        ]
        head += [f"\t{i}\t{v}\t{t}" for i, (v, t) in enumerate(plot["variables"])]
        head.append("Binary:" if binary else "Values:")
        out += ("\n".join(head) + "\n").encode()

        # values
        if binary:
            if cplx:
                arr = np.empty((n, len(cols), 2))
                for j, c in enumerate(cols):
                    arr[:, j, 0] = np.real(c)
                    arr[:, j, 1] = np.imag(c)
            else:
                arr = np.column_stack([np.asarray(c, dtype=float) for c in cols])
            out += arr.astype("<f8").tobytes()
        else:
            lines = []
            for i in range(n):
                for j, c in enumerate(cols):
                    v = c[i]
                    txt = (f"{np.real(v):.15e},{np.imag(v):.15e}" if cplx else f"{float(v):.15e}")
                    lines.append(f" {i}\t{txt}" if j == 0 else f"\t{txt}")
                lines.append("")
            out += ("\n".join(lines) + "\n").encode()
    Path(path).write_bytes(bytes(out))
    return Path(path)


def run_cli(script: str, args, env_extra=None, as_module: bool = True, cwd=ROOT):
    """(returncode, figures, stdout, stderr) of one post script run."""
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_extra:
        env.update(env_extra)
    if as_module:
        cmd = [sys.executable, "-m", f"measure.{script}"]
    else:
        cmd = [sys.executable, str(ROOT / "measure" / f"{script}.py")]

    proc = subprocess.run(cmd + [str(a) for a in args], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=60)

    figures = {}
    for line in proc.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name.strip()] = float(value)
    return proc.returncode, figures, proc.stdout, proc.stderr


# ---- decks -----------------------------------------------------------------

# single pole at 1 kHz
RC_DECK = """\
* single pole RC: fp = 1/(2 pi R C) = 1000 Hz
V1 a 0 dc 0 ac 1 sin(0 1 1k)
R1 a b 1k
C1 b 0 {c}
.control
set num_threads=1
ac dec 200 10 1meg
tran 5u 4m 0 5u
setplot ac1
write rc_ac.raw v(a) v(b)
write multi.raw v(a) v(b)
set appendwrite
setplot tran1
write multi.raw v(a) v(b)
unset appendwrite
set filetype=ascii
setplot ac1
write rc_ac_ascii.raw v(a) v(b)
write multi_ascii.raw v(a) v(b)
set appendwrite
setplot tran1
write multi_ascii.raw v(a) v(b)
.endc
.end
""".format(c=1 / (2 * np.pi * 1e3 * 1e3))

# cubic nonlinearity around 0.9 V
NL_A, NL_K, NL_F = 0.2, 1.0, 100e3
NL_DECK = f"""\
* cubic nonlinearity: HD3 = (k A^3/4) / (A + 3 k A^3/4)
V1 x 0 sin(0 {NL_A} {NL_F:g})
Bp outp 0 V = 0.9 + 0.5*(v(x) + {NL_K}*v(x)*v(x)*v(x))
Bn outn 0 V = 0.9 - 0.5*(v(x) + {NL_K}*v(x)*v(x)*v(x))
.control
set num_threads=1
tran 10n 60u 0 10n
write nl.raw v(outp) v(outn) v(x)
set filetype=ascii
write nl_ascii.raw v(outp) v(outn) v(x)
.endc
.end
"""


def nl_hd3_exact(a=NL_A, k=NL_K):
    """HD3 in dBc and fundamental amplitude of the cubic deck, exactly."""
    a1 = a + 3 * k * a ** 3 / 4
    a3 = k * a ** 3 / 4
    return 20 * np.log10(a3 / a1), a1


# ---- fixtures --------------------------------------------------------------

@pytest.fixture(scope="session")
def rc_raws(tmp_path_factory):
    d = tmp_path_factory.mktemp("rc")
    run_ngspice(d, RC_DECK)
    return d


@pytest.fixture(scope="session")
def nl_raws(tmp_path_factory):
    d = tmp_path_factory.mktemp("nl")
    run_ngspice(d, NL_DECK)
    return d
