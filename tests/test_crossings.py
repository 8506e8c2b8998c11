import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402


def generated():
    project = tomllib.loads((ROOT / "signoff" / "badtick.toml").read_text())
    limits = tomllib.loads((ROOT / project["include"]).read_text())
    return tomllib.loads(crossings.configuration(project, limits))


def test_rows_lose_their_corner_keys_and_sample_rows_go():
    config = generated()
    assert config["spec"]
    for row in config["spec"]:
        assert "corners" not in row and "samples" not in row
        assert row["figure"].split(".")[0] in crossings.BENCHES


def test_corners_are_the_crossings_alone():
    config = generated()
    names = [corner["name"] for corner in config["corner"]]
    assert names == [corner["name"] for corner in crossings.CORNERS]
    assert {corner["process"] for corner in config["corner"]} == {"ss", "ff", "sf", "fs"}


def test_a_missing_bench_stops_the_run():
    project = tomllib.loads((ROOT / "signoff" / "badtick.toml").read_text())
    limits = tomllib.loads((ROOT / project["include"]).read_text())
    project["bench"] = [bench for bench in project["bench"] if bench["name"] != "pump"]
    try:
        crossings.configuration(project, limits)
    except SystemExit as stop:
        assert "pump" in str(stop)
    else:
        raise AssertionError("a configuration without the pump bench was written")
