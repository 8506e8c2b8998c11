"""Bounds the supply drop in the drawn array that the capacitance-only extraction cannot show.

  python3 tools/supply_drop.py [build/layout/supply.json]
"""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETWORK = ROOT / "build" / "layout" / "supply.json"

REPLICA_MA = 1.48     # both replica chains at 1 GHz, drawn array with 2x starvers at tt, vctrl 0.5 V
HIT_PJ = 12.3         # energy of one hit, channel deck at tt
VDD = 1.2
STAGE_PS = 125.0      # a slow cell, the time that the front spends in one tile
PS_PER_MV = 0.6       # a line cell's delay against its own supply
BUDGET_MV = 0.16      # 0.1 ps a cell that the replica does not share (design review R11)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path} is missing; run make layout first")
    network = json.loads(path.read_text())
    for net in ("vdd", "vss"):
        for side in ("line", "replica"):
            part = network["supply"][f"{net}_{side}"]
            for key in ("strap_ohms", "stack_ohms", "rail_ohms", "row_stack_ohms"):
                if not part[key] >= 0:
                    raise ValueError(f"{net}_{side}.{key} is {part[key]}")
    return network


def static_drop(network, replica_ma=REPLICA_MA):
    """The worst replica cell against a resting line cell, vdd and vss sides added (mV).

    Every replica cell switches once a reference cycle, so each draws an equal share. The whole
    replica current is taken through the whole strap, and the cell's share through its stack and
    the rail to the far end of the cell. The line draws no static current."""
    share = replica_ma / network["figures"]["replica_cells"]
    drop = 0.0
    for net in ("vdd", "vss"):
        part = network["supply"][f"{net}_replica"]
        drop += replica_ma * part["strap_ohms"] + share * (part["stack_ohms"] + part["rail_ohms"])
    return drop


def conversion_drop(network, hit_pj=HIT_PJ):
    """The tile at the far end while the front passes it, vdd and vss sides added (mV).

    The whole energy of a hit is spread evenly over the line rows and drawn within one slow stage.
    Returns the drop through the line straps alone, which no replica cell sees, and the whole drop
    with the tile's stacks and rails, which a replica cell sees too while it switches."""
    current_ma = hit_pj / VDD / network["figures"]["line_rows"] / STAGE_PS * 1000
    strap = whole = 0.0
    for net in ("vdd", "vss"):
        part = network["supply"][f"{net}_line"]
        strap += current_ma * part["strap_ohms"]
        whole += current_ma * (part["strap_ohms"] + part["row_stack_ohms"] + part["rail_ohms"])
    return current_ma, strap, whole


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("network", nargs="?", default=str(NETWORK))
    args = parser.parse_args()
    network = load(args.network)
    static = static_drop(network)
    current, strap, whole = conversion_drop(network)
    print(f"static_drop_mv = {static:.4f}")
    print(f"static_delay_ps = {static * PS_PER_MV:.4f}")
    print(f"conversion_current_ma = {current:.3f}")
    print(f"conversion_strap_drop_mv = {strap:.4f}")
    print(f"conversion_strap_delay_ps = {strap * PS_PER_MV:.4f}")
    print(f"conversion_drop_mv = {whole:.4f}")
    if static > BUDGET_MV:
        print(f"the static drop exceeds its budget of {BUDGET_MV} mV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
