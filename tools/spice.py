"""Kit header and batch ngspice runs for the sizing scripts and the model."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "badtick.limits.toml"
KIT = "ihp-sg13g2"

_ERROR = re.compile(r"^\s*(error|fatal)\b.*|timestep too small|simulation\(s\) aborted|"
                    r"unable to open input file|undefined parameter|could not find", re.I | re.M)


class SpiceError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise SpiceError(f"no {KIT} under {root}")
    return path


def corners(limits=LIMITS):
    """The corners of the limits file, by name."""
    data = tomllib.loads(Path(limits).read_text())
    table = {}
    for corner in data.get("corner", []):
        table[corner["name"]] = corner
    if not table:
        raise SpiceError(f"{limits} names no corner")
    return table


def header(corner, seed=None):
    """Model, temperature and supply lines of one corner; a seed draws one mismatch sample."""
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    suffix = "_mismatch" if seed else ""
    passive = {"wcs": "wcs", "bcs": "bcs"}
    res = passive.get(corner.get("res"), "typ")
    cap = passive.get(corner.get("cap"), "typ")
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".option seed={seed or 1}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """Write the start-up file that loads the kit's compiled models on one thread."""
    osdi = sorted((kit_root() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise SpiceError("the kit has no compiled models")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi '{path}'" for path in osdi]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


_MEASURE = re.compile(r"measure|no such variable|RHS .* invalid|is not available", re.I)


def errors(log, measures_may_fail=False):
    """Lines of a log that void the run; with measures_may_fail, a measure that found nothing is left to the caller."""
    found = []
    for line in log.splitlines():
        if _ERROR.search(line) and not (measures_may_fail and _MEASURE.search(line)):
            found.append(line.strip())
    return found


def run(deck, folder, name="run", minutes=30, measures_may_fail=False):
    """Run a whole deck in its own folder and return the log; any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": KIT}
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path} had not finished after {minutes} minutes") from None
    (folder / f"{name}.log").write_text(done.stdout)
    found = errors(done.stdout, measures_may_fail)
    if done.returncode != 0 or found:
        where = found[0] if found else f"exit {done.returncode}"
        raise SpiceError(f"{path}: {where}")
    return done.stdout
