# ============================================================================
# config.py : sign-off configurations and the corners of the lock
# ============================================================================

import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = "signoff/filter.limits.toml"


def load(path):
    """Benches, rows and corners of a configuration, its includes first."""
    data = tomllib.loads((ROOT / path).read_text())
    own = {key: data.get(key, []) for key in ("bench", "spec", "corner")}
    merged = {key: [] for key in own}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        for key, items in load(name)["all"].items():
            merged[key] += items
    for key in own:
        merged[key] += own[key]
    return {"all": merged, "own": own, "name": data.get("name", Path(path).stem)}


def corners():
    """{name: entry} of every corner of the lock, in its order."""
    return {corner["name"]: corner for corner in load(LIMITS)["all"]["corner"]}


def corner_names():
    return list(corners())
