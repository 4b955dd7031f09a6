#!/usr/bin/env python3
# ============================================================================
# typical.py : main benches in one sim, judged against the pending list
# ============================================================================
"""Usage: typical.py [BENCH ...] [--corner tt] [-j N]. Output in build/typical.txt."""

import argparse
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from config import ROOT, load  # noqa: E402

CONFIG  = "signoff/filter.toml"
PENDING = "signoff/pending"
OUT     = "build/typical.txt"

# ---- lines of signoff sim
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan"
VALUE   = rf"(?:none|(?:{NUMBER})(?:\.\.(?:{NUMBER})(?:\(sigma [^)]*\))?)?)"
FIGURES = re.compile(rf"\w+={VALUE}(?:, \w+={VALUE})*(?: and \d+ more)?")
ROW     = re.compile(r"row (?P<name>[\w.+-]+), (?P<status>met|missed|measured|not measured)"
                     r"(?: on the schematic)?: (?P<detail>.*)")
RESULT  = re.compile(r"(?P<bench>\w+) (?P<where>[^:]+): (?P<summary>.*)")
CLOSING = re.compile(r"Not a sign-off\. .*")


# ---- pending list
def pending_keys(text):
    """First word of every line that is not blank or a comment."""
    return [line.split()[0] for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith("#")]


def matches(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def listing(keys, config_name, row):
    """Key of the pending list that covers a row, or None. Bare names are parts, not rows."""
    for key in keys:
        parts = key.split(":")
        if len(parts) == 3 and matches(parts[0], config_name) and parts[1] == "spec" \
                and matches(parts[2], row):
            return key
        if len(parts) == 2 and matches(parts[0], config_name) and parts[1] == "spec":
            return key
    return None


# ---- decision
@dataclass
class Verdict:
    failures: list = field(default_factory=list)
    listed:   list = field(default_factory=list)
    stretch:  list = field(default_factory=list)
    stale:    list = field(default_factory=list)
    met:      int = 0

    @property
    def passed(self):
        return not self.failures


def judge(text, returncode, benches, corners, rows, keys, config_name):
    """Verdict of one signoff sim output against the configuration's rows and the pending list."""
    verdict = Verdict()
    wanted = {row["name"]: row for row in rows if row["figure"].rpartition(".")[0] in benches}
    seen_rows, seen_runs, failed_runs, closed = set(), set(), 0, False
    missed_hard = 0

    for line in text.splitlines():
        if not line.strip():
            continue

        if found := ROW.fullmatch(line):
            name, status = found["name"], found["status"]
            seen_rows.add(name)
            key = listing(keys, config_name, name)
            if status in ("met", "measured"):
                verdict.met += 1
                if key:
                    verdict.stale.append(f"{name} ({key})")
            elif wanted.get(name, {}).get("stretch"):
                verdict.stretch.append(line)
            else:
                missed_hard += 1
                if key:
                    verdict.listed.append(f"{line}  [{key}]")
                else:
                    verdict.failures.append(f"row {name} {status}, not in {PENDING}: {found['detail']}")
            continue

        if (found := RESULT.fullmatch(line)) and found["bench"] in benches:
            corner = found["where"].split()[0]
            seen_runs.add((found["bench"], corner))
            if not FIGURES.fullmatch(found["summary"]):
                failed_runs += 1
                verdict.failures.append(f"run {found['bench']} {found['where']} failed: {found['summary']}")
            continue

        if CLOSING.fullmatch(line):
            closed = True
            continue

        verdict.failures.append(f"unparsed line: {line}")

    for bench in benches:
        for corner in corners:
            if (bench, corner) not in seen_runs:
                verdict.failures.append(f"run {bench} {corner}: no result line")
    for name in wanted:
        if name not in seen_rows:
            verdict.failures.append(f"row {name}: not in the output")
    if not closed:
        verdict.failures.append("no closing 'Not a sign-off.' line, so the output is cut short")

    # signoff sim exits 1 on a failed run or a missed row that gates, and on nothing else
    if returncode not in (0, 1):
        verdict.failures.append(f"signoff sim exited with {returncode}")
    elif returncode == 1 and not (failed_runs or missed_hard):
        verdict.failures.append("signoff sim exited with 1, and no failed run or missed row explains it")
    return verdict


def summary(verdict, benches, corners):
    lines = [""]
    lines += [f"listed   {line}" for line in verdict.listed]
    lines += [f"stretch  {line}" for line in verdict.stretch]
    lines += [f"stale    {entry} is met but still in {PENDING}" for entry in verdict.stale]
    lines.append(f"typical: {len(benches)} benches at {','.join(corners)}; {verdict.met} rows met, "
                 f"{len(verdict.listed)} missed and listed, {len(verdict.stretch)} stretch rows missed")
    if verdict.failures:
        lines.append("typical: FAILED")
        lines += [f"  {failure}" for failure in verdict.failures]
    else:
        lines.append("typical: passed")
    return "\n".join(lines) + "\n"


# ---- command line
def main():
    parser = argparse.ArgumentParser(description="main benches in one signoff sim, judged "
                                                 "against the pending list")
    parser.add_argument("benches", nargs="*", metavar="BENCH", help="default: every bench of the configuration")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--corner", default="tt", help="corners, with commas between them")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args()

    config = load(args.config)
    known = [bench["name"] for bench in config["all"]["bench"]]
    unknown = [name for name in args.benches if name not in known]
    if unknown:
        parser.error(f"no bench {', '.join(unknown)} in {args.config} (have {', '.join(known)})")
    benches = args.benches or known
    corners = args.corner.split(",")

    command = ["signoff", "sim", args.config, *benches, "--corner", args.corner, "-j", str(args.jobs)]
    print(" ".join(command), flush=True)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    text = result.stdout + result.stderr
    sys.stdout.write(text)

    keys = pending_keys((ROOT / PENDING).read_text())
    verdict = judge(text, result.returncode, benches, corners, config["all"]["spec"], keys, config["name"])
    report = summary(verdict, benches, corners) + f"typical: {seconds:.0f} s\n"
    sys.stdout.write(report)
    out = ROOT / OUT
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(" ".join(command) + "\n" + text + report)
    sys.exit(0 if verdict.passed else 1)


if __name__ == "__main__":
    main()
