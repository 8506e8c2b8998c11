"""Runs each block's shortest bench once at the crossings that the specification's ranges allow.

  python3 tools/crossings.py [--jobs N]     writes build/crossings/crossings.toml, runs, and prints every row

The configuration is generated from signoff/badtick.toml and the limits file: the same library, benches
and rows, with corners of its own. It stays under build/, because the sign-off run takes only the
configurations in signoff/.
"""

import argparse
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "crossings"
BENCHES = ["delay_cell", "dll_slow", "dll_fast", "cp_buffer", "pump", "pfd_release", "arbiter", "synchroniser"]

CORNERS = [
    {"name": "ss_fast_supply", "process": "ss", "vdd": 1.32, "temp": 0, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "ff_slow_supply", "process": "ff", "vdd": 1.08, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "sf", "process": "sf", "vdd": 1.2, "temp": 27},
    {"name": "fs", "process": "fs", "vdd": 1.2, "temp": 27},
    {"name": "ss_passives_bcs", "process": "ss", "vdd": 1.08, "temp": 0, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ff_passives_wcs", "process": "ff", "vdd": 1.32, "temp": 0, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
]

# keys of a row that tie it to the locked corners or to mismatch samples
CORNER_KEYS = ("corners", "reason")


def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, list):
        return "[" + ", ".join(value(element) for element in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(element)}" for key, element in item.items()) + "}"
    return repr(item)


def table(name, entries, array=False):
    lines = [f"[[{name}]]" if array else f"[{name}]"]
    lines += [f"{key} = {value(item)}" for key, item in entries.items()]
    return "\n".join(lines) + "\n"


def configuration(project, limits):
    """The crossing configuration as TOML text: rows on the block benches, without corner or sample keys."""
    benches = {bench["name"] for bench in project["bench"]}
    missing = [name for name in BENCHES if name not in benches]
    if missing:
        raise SystemExit(f"crossings: benches {', '.join(missing)} are not in signoff/badtick.toml")
    parts = [f'kind = "models"\nkit = {value(limits["kit"])}\nname = "badtick-crossings"\n']
    if "patience" in project:
        parts.append(f"patience = {project['patience']}\n")
    parts.append(table("models", limits["models"]))
    parts.append(table("library", project["library"]))
    for section in ("spice",):
        if section in project:
            parts.append(table(section, project[section]))
    for corner in CORNERS:
        parts.append(table("corner", corner, array=True))
    for bench in project["bench"]:
        if bench["name"] in BENCHES:
            parts.append(table("bench", bench, array=True))
    for row in limits.get("spec", []) + project.get("spec", []):
        if row["figure"].split(".")[0] not in BENCHES or "samples" in row:
            continue
        parts.append(table("spec", {key: item for key, item in row.items() if key not in CORNER_KEYS}, array=True))
    return "\n".join(parts)


def simulate(config, bench, corner):
    folder = OUT / corner / bench
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = OUT / f"{corner}.{bench}.log"
    log.write_text(done.stdout + done.stderr)
    rows = [line for line in done.stdout.splitlines() if line.startswith("row ")]
    # signoff sim exits non-zero where a row is missed, so only a run that printed no row has failed
    if not rows:
        rows.append(f"run {bench} at {corner} failed (exit {done.returncode}), see {log.relative_to(ROOT)}")
    return corner, bench, rows


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    project = tomllib.loads((ROOT / "signoff" / "badtick.toml").read_text())
    limits = tomllib.loads((ROOT / project["include"]).read_text())
    OUT.mkdir(parents=True, exist_ok=True)
    config = OUT / "crossings.toml"
    config.write_text(configuration(project, limits))
    subprocess.run(["signoff", "validate", str(config)], cwd=ROOT, check=True)
    jobs = [(bench, corner["name"]) for corner in CORNERS for bench in BENCHES]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda job: simulate(config, *job), jobs))
    failed = 0
    with open(OUT / "summary.txt", "w") as summary:
        for corner, bench, rows in results:
            for row in rows:
                failed += "failed (exit" in row
                print(f"{corner} {bench}: {row}", file=summary)
    print((OUT / "summary.txt").read_text(), end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
