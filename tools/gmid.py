#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice sweeps at the tt corner.

gm is taken as the numerical derivative of ln(Id) on a 5 mV gate sweep, and gds
as the central difference of Id between |Vds| = 0.575 V and 0.625 V.
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = spice.ROOT
FOLDER = ROOT / "build" / "scratch" / "gmid"
LENGTHS = (0.13, 0.2, 0.3, 0.5, 1.0)
WIDTH = 1.0
FINGERS = 2
VDS = 0.6
DVDS = 0.025
FINE = 0.005
TABLE_START, TABLE_STOP, TABLE_STEP = 0.2, 1.2, 0.025
COLUMNS = ("l_um", "vgs", "id_ua_per_um", "gm_id", "gds_us_per_um", "vstar")
DRAIN = {"low": VDS - DVDS, "mid": VDS, "high": VDS + DVDS}


class SweepError(RuntimeError):
    pass


def fine_grid():
    """Gate voltages of the simulated sweep, one fine step beyond each end of the table."""
    count = round((TABLE_STOP - TABLE_START) / FINE) + 3
    return [round(TABLE_START - FINE + k * FINE, 6) for k in range(count)]


def table_grid():
    count = round((TABLE_STOP - TABLE_START) / TABLE_STEP) + 1
    return [round(TABLE_START + k * TABLE_STEP, 6) for k in range(count)]


def vector(kind, length, drain):
    return f"i(vd_{kind}_{length_tag(length)}_{drain})"


def length_tag(length):
    return f"{round(length * 1000)}n"


def build_deck(kind):
    """One deck per device type: every length at three drain voltages on one gate sweep."""
    sign = 1 if kind == "nmos" else -1
    lines = [f"gm/id sweep sg13_lv_{kind}", spice.header(spice.corners()["tt"])]

    # gate sweep in magnitude, polarity set by the source orientation
    lines.append("vg g 0 0" if sign > 0 else "vg 0 g 0")
    for length in LENGTHS:
        for drain, vds in DRAIN.items():
            node = f"d_{length_tag(length)}_{drain}"
            source = f"vd_{kind}_{length_tag(length)}_{drain}"
            lines.append(f"{source} {node} 0 {vds}" if sign > 0 else f"{source} 0 {node} {vds}")
            lines.append(f"xm_{length_tag(length)}_{drain} {node} g 0 0 sg13_lv_{kind} "
                         f"w={WIDTH}u l={length}u ng={FINGERS}")

    grid = fine_grid()
    names = " ".join(vector(kind, length, drain) for length in LENGTHS for drain in DRAIN)
    lines += [
        f".dc vg {grid[0]} {grid[-1] + FINE / 2:.4f} {FINE}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata sweep_{kind}.txt {names}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path, kind, lengths=LENGTHS):
    """Columns of a wrdata file by vector name; garbled, empty or short files raise."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise SweepError(f"{path} holds no sweep")
    names = [name.lower() for name in rows[0]]
    wanted = [vector(kind, length, drain) for length in lengths for drain in DRAIN]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise SweepError(f"{path} lacks {', '.join(missing)}")
    data = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise SweepError(f"{path}:{number} has {len(row)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise SweepError(f"{path}:{number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}:{number} is not finite")
        for name, value in zip(names, values):
            data[name].append(value)
    scale = data[names[0]]
    expected = fine_grid()
    if len(scale) != len(expected) or any(abs(a - b) > 1e-6 for a, b in zip(scale, expected)):
        raise SweepError(f"{path} has {len(scale)} gate points, expected {len(expected)} "
                         f"from {expected[0]} to {expected[-1]} V")
    sweep = {}
    for length in lengths:
        sweep[length] = {drain: [abs(value) for value in data[vector(kind, length, drain)]]
                         for drain in DRAIN}
    return scale, sweep


def derive(vgs, current, current_low, current_high, dvds=DVDS, width=WIDTH):
    """Table rows on the 25 mV grid from a fine sweep at |Vds| and |Vds| +- dvds.

    Each row is (vgs, id in uA/um, gm/id in 1/V, gds in uS/um, vstar = 2 id/gm in V).
    """
    index = {round(value, 6): k for k, value in enumerate(vgs)}
    rows = []
    for point in table_grid():
        k = index.get(round(point, 6))
        if k is None or k == 0 or k == len(vgs) - 1:
            raise SweepError(f"no sweep points around vgs = {point} V")
        if min(current[k - 1], current[k], current[k + 1]) <= 0:
            raise SweepError(f"non-positive drain current near vgs = {point} V")
        slope = (math.log(current[k + 1]) - math.log(current[k - 1])) / (vgs[k + 1] - vgs[k - 1])
        if slope <= 0:
            raise SweepError(f"drain current does not rise with the gate at vgs = {point} V")
        gds = (current_high[k] - current_low[k]) / (2 * dvds)
        rows.append((point, current[k] * 1e6 / width, slope, gds * 1e6 / width, 2 / slope))
    return rows


def write_table(path, kind, table):
    lines = [f"# generated by tools/gmid.py (sg13_lv_{kind}, tt, w={WIDTH}u ng={FINGERS}, "
             f"|vds|={VDS} V); do not edit",
             ",".join(COLUMNS)]
    for length, rows in table.items():
        for vgs, current, gm_id, gds, vstar in rows:
            lines.append(f"{length:g},{vgs:.3f},{current:.6g},{gm_id:.5g},{gds:.6g},{vstar:.5g}")
    Path(path).write_text("\n".join(lines) + "\n")


def build(kind, folder=None):
    folder = folder or FOLDER
    spice.run(build_deck(kind), folder, name=f"sweep_{kind}")
    vgs, sweep = read_sweep(Path(folder) / f"sweep_{kind}.txt", kind)
    table = {}
    for length, currents in sweep.items():
        table[length] = derive(vgs, currents["mid"], currents["low"], currents["high"])
    return table


def main():
    try:
        for kind in ("nmos", "pmos"):
            table = build(kind)
            write_table(ROOT / "tables" / f"gmid_{kind}.csv", kind, table)
    except (spice.SpiceError, SweepError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
