import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import supply_drop  # noqa: E402


def network(strap=1.0, stack=0.0, rail=0.0, row_stack=0.0, cells=1, rows=1, vss_strap=None):
    supply = {}
    for net in ("vdd", "vss"):
        for side in ("line", "replica"):
            ohms = vss_strap if net == "vss" and vss_strap is not None else strap
            supply[f"{net}_{side}"] = {"strap_ohms": ohms, "stack_ohms": stack, "rail_ohms": rail,
                                       "row_stack_ohms": row_stack}
    return {"figures": {"replica_cells": cells, "line_rows": rows}, "supply": supply}


def write(tmp_path, data):
    path = tmp_path / "supply.json"
    path.write_text(json.dumps(data))
    return path


def test_static_known_answer(tmp_path):
    # 1 mA through 1 ohm on each side
    loaded = supply_drop.load(write(tmp_path, network()))
    assert supply_drop.static_drop(loaded, replica_ma=1.0) == pytest.approx(2.0)


def test_static_share_through_stack_and_rail():
    # ten cells, 0.1 mA each through 3 ohm of stack and rail, no strap
    data = network(strap=0.0, stack=2.0, rail=1.0, cells=10)
    assert supply_drop.static_drop(data, replica_ma=1.0) == pytest.approx(0.6)


def test_static_counts_both_sides():
    one_sided = network(strap=1.0, vss_strap=0.0)
    assert supply_drop.static_drop(one_sided, replica_ma=1.0) == pytest.approx(1.0)
    assert supply_drop.static_drop(network(), replica_ma=1.0) == pytest.approx(2.0)


def test_conversion_known_answer():
    # 15 pJ at 1.2 V over one row in 125 ps is 100 mA, through 0.01 ohm a side
    data = network(strap=0.01, row_stack=0.01, rail=0.0)
    current, strap, whole = supply_drop.conversion_drop(data, hit_pj=15.0)
    assert current == pytest.approx(100.0)
    assert strap == pytest.approx(2.0)
    assert whole == pytest.approx(4.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        supply_drop.load(tmp_path / "none.json")


def test_missing_key_fails(tmp_path):
    data = network()
    del data["supply"]["vss_replica"]["rail_ohms"]
    with pytest.raises(KeyError):
        supply_drop.load(write(tmp_path, data))


def test_garbled_value_fails(tmp_path):
    data = network()
    data["supply"]["vdd_line"]["strap_ohms"] = float("nan")
    with pytest.raises(ValueError):
        supply_drop.load(write(tmp_path, data))


def test_over_budget_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["supply_drop", str(write(tmp_path, network(strap=1.0)))])
    assert supply_drop.main() == 1
    monkeypatch.setattr(sys, "argv", ["supply_drop", str(write(tmp_path, network(strap=1e-3)))])
    assert supply_drop.main() == 0
