"""Supply current of each switch-driver stage and charge of each steering switch, from the pump bench.

  python3 tools/pump_probe.py deck RUN_SP [--pump FILE] [--seed N] [--process P] > probe.sp
  python3 tools/pump_probe.py report probe.raw

deck takes the run deck that `signoff sim ... pump` leaves in its run folder, puts zero-volt meters into
the pump of the loop (one on the supply of each driver stage, one at the drain of each steering switch)
and keeps only the transient. A seed selects the kit's mismatch models, as a sampled sign-off run does.
report prints the mean supply current of each stage and, per aligned cycle, the charge of each switch and
the width that each stage adds to the up pulse against the dn pulse, all in ps at the pump current.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from waves import WaveError, crossings, read_raw  # noqa: E402

STAGES = {
    "nor_up": ["xmo1", "xmo2", "xmo3", "xmo4"],
    "nor_dn": ["xma1", "xma2", "xma3", "xma4"],
    "first_up": ["xmo5", "xmo6"],
    "first_dn": ["xma5", "xma6"],
    "second_up": ["xmo7", "xmo8", "xmo9", "xmo10"],
    "second_dn": ["xma7", "xma8", "xma9", "xma10"],
    "latch_up": ["xmo11", "xmo12", "xmo13", "xmo14"],
    "latch_dn": ["xma11", "xma12", "xma13", "xma14"],
    "skewed_up": ["xmo15", "xmo16", "xmo17", "xmo18"],
    "skewed_dn": ["xma15", "xma16", "xma17", "xma18"],
    "reset": ["xmi1", "xmi2"],
    "buffer": ["xbuf"],
}
SWITCHES = {"xmsu": "up", "xmsui": "up_idle", "xmsd": "dn", "xmsdi": "dn_idle"}
# pulse nodes in chain order, with the level that marks each pulse, for the width of every stage
CHAIN_UP = [("up", 1), ("nu", 0), ("bu", 1)]
CHAIN_DN = [("dn", 1), ("nd2", 0), ("ad", 1)]
LOOP = "xloop"
PERIOD = 1e-9
SETTLE_CYCLES = 20


def stage_of(device):
    for stage, devices in STAGES.items():
        if device in devices:
            return stage
    return "bias"


def metered(pump):
    """The pump subcircuit with a supply meter on each stage and a drain meter on each steering switch."""
    lines, stages = [], []
    for line in pump.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            stage = stage_of(words[0])
            if stage not in stages:
                stages.append(stage)
            words = [f"vdd_{stage}" if word == "vdd" else word for word in words]
            if words[0] in SWITCHES:
                name = SWITCHES[words[0]]
                lines.append(f"vsw_{name} {words[1]}_{name} {words[1]} 0")
                words[1] = f"{words[1]}_{name}"
            line = " ".join(words)
        if line.startswith(".ends"):
            lines += [f"vst_{stage} vdd vdd_{stage} 0" for stage in stages]
        lines.append(line)
    if not stages or len([line for line in lines if line.startswith("vsw_")]) != len(SWITCHES):
        raise WaveError("the pump has no stage or lacks a steering switch")
    return "\n".join(lines) + "\n", stages


def deck(run, pump, seed=0, process=None):
    """The pump bench's run deck with the metered pump in place of its own, transient only."""
    parts = re.split(r"(?m)^\.subckt charge_pump\b", run)
    if len(parts) != 2:
        raise WaveError("the run deck does not hold the charge pump exactly once")
    head, rest = parts
    own = re.split(r"(?m)^\.subckt charge_pump\b", pump)
    if len(own) != 2:
        raise WaveError("the pump file holds no charge_pump subcircuit")
    circuit, stages = metered(".subckt charge_pump" + own[1].split(".ends", 1)[0] + ".ends\n")
    text = head + circuit + rest.split(".ends", 1)[1]
    if process:
        text, count = re.subn(r"(cornerMOSlv\.lib) mos_\w+", rf"\1 mos_{process}", text)
        if count != 1:
            raise WaveError("no low-voltage MOS corner in the run deck")
    if seed:
        text, count = re.subn(r"(cornerMOSlv\.lib mos_[a-z]+)\s*$", r"\1_mismatch", text, flags=re.M)
        text, seeds = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed}", text)
        if count != 1 or seeds != 1:
            raise WaveError("the run deck has no MOS corner or seed to set")
    names = [f"i(v.{LOOP}.vst_{stage})" for stage in stages]
    names += [f"i(v.{LOOP}.vsw_{name})" for name in SWITCHES.values()]
    nodes = [node for node, _ in CHAIN_UP + CHAIN_DN if node not in ("up", "dn")] + ["upc", "upt", "dnt", "dnc"]
    names += [f"v({LOOP}.{node})" for node in nodes if re.search(rf"\s{node}\s", circuit)]
    names += ["v(ref)", "v(rst_n)", "v(up)", "v(dn)", "i(vloop)"]
    text = re.sub(r"(?m)^\.save .*$", ".save " + " ".join(names), text)
    text = re.sub(r"(?m)^dc .*\n^wrdata pump_dc\.txt.*\n", "", text)
    text, count = re.subn(r"(?m)^wrdata pump_tran\.txt.*$", "write probe.raw", text)
    if count != 1:
        raise WaveError("the run deck does not write the pump transient")
    return text


def window(time, ref, rst_n, supply):
    release = crossings(time, rst_n, supply / 2)
    if len(release) != 1:
        raise WaveError("reset is released other than once")
    edges = [edge for edge in crossings(time, ref, supply / 2) if edge > release[0]]
    if len(edges) < SETTLE_CYCLES + 2:
        raise WaveError("too few aligned cycles after the release")
    return edges[SETTLE_CYCLES], edges[-1], edges[-3]


def per_cycle(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(numpy.trapezoid(values[inside], time[inside])) / round((stop - start) / PERIOD)


def width(time, values, after, level, high):
    """Width of the first pulse after a time, high or low, at a level."""
    rise = [edge for edge in crossings(time, values, level, True) if edge > after]
    fall = [edge for edge in crossings(time, values, level, False) if edge > after]
    if not rise or not fall:
        raise WaveError("a driver node carries no pulse")
    if high:
        end = [edge for edge in fall if edge > rise[0]]
        return (end[0] - rise[0]) if end else float("nan")
    end = [edge for edge in rise if edge > fall[0]]
    return (end[0] - fall[0]) if end else float("nan")


def crossing_width(time, first, second, after, falling_first):
    """Time between the two crossings of a steering pair's gates, the span in which the switch of
    the first gate carries the current."""
    difference = first - second
    start = [edge for edge in crossings(time, difference, 0.0, not falling_first) if edge > after]
    if not start:
        raise WaveError("a steering pair never crosses")
    stop = [edge for edge in crossings(time, difference, 0.0, falling_first) if edge > start[0]]
    if not stop:
        raise WaveError("a steering pair never crosses back")
    return stop[0] - start[0]


def report(waves):
    time = numpy.asarray(waves["time"])
    wave = {name: numpy.asarray(values) for name, values in waves.items()}
    supply = float(numpy.max(wave["v(ref)"]))
    start, stop, last = window(time, wave["v(ref)"], wave["v(rst_n)"], supply)
    inside = (time >= start) & (time <= stop)
    span = time[inside][-1] - time[inside][0]
    figures = {}
    stages = [name for name in wave if name.startswith(f"i(v.{LOOP}.vst_")]
    if not stages:
        raise WaveError("the run saved no stage meter")
    for name in stages:
        stage = name[len(f"i(v.{LOOP}.vst_"):-1]
        figures[f"{stage}_ua"] = 1e6 * float(numpy.trapezoid(wave[name][inside], time[inside])) / span
    charge = {}
    for switch in SWITCHES.values():
        name = f"i(v.{LOOP}.vsw_{switch})"
        if name not in wave:
            raise WaveError(f"the run saved no meter on the {switch} switch")
        charge[switch] = per_cycle(time, wave[name], start, stop)
    up_current = (charge["up"] + charge["up_idle"]) / PERIOD
    down_current = -(charge["dn"] + charge["dn_idle"]) / PERIOD
    if up_current <= 0 or down_current <= 0:
        raise WaveError("a pump current has the wrong sign")
    figures["up_current_ua"] = 1e6 * up_current
    figures["down_current_ua"] = 1e6 * down_current
    figures["up_charge_ps"] = 1e12 * charge["up"] / up_current
    figures["down_charge_ps"] = -1e12 * charge["dn"] / down_current
    nominal = (up_current + down_current) / 2
    figures["offset_ps"] = 1e12 * per_cycle(time, wave["i(vloop)"], start, stop) / nominal

    half = supply / 2
    widths = {}
    for node, high in CHAIN_UP + CHAIN_DN:
        name = f"v({node})" if node in ("up", "dn") else f"v({LOOP}.{node})"
        if name in wave:
            widths[node] = width(time, wave[name], last, half, high)
    widths["pair_up"] = crossing_width(time, wave[f"v({LOOP}.upc)"], wave[f"v({LOOP}.upt)"], last, True)
    widths["pair_dn"] = crossing_width(time, wave[f"v({LOOP}.dnc)"], wave[f"v({LOOP}.dnt)"], last, True)
    previous = ("up", "dn")
    for (node_up, _), (node_down, _) in zip(CHAIN_UP[1:], CHAIN_DN[1:]):
        if node_up in widths and node_down in widths:
            figures[f"{node_up}_stage_ps"] = 1e12 * ((widths[node_up] - widths[previous[0]])
                                                     - (widths[node_down] - widths[previous[1]]))
            previous = (node_up, node_down)
    figures["pfd_ps"] = 1e12 * (widths["up"] - widths["dn"])
    figures["to_pair_ps"] = 1e12 * ((widths["pair_up"] - widths[previous[0]])
                                    - (widths["pair_dn"] - widths[previous[1]]))
    figures["pair_to_charge_ps"] = (figures["up_charge_ps"] - 1e12 * widths["pair_up"]
                                    - figures["down_charge_ps"] + 1e12 * widths["pair_dn"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("deck")
    make.add_argument("run")
    make.add_argument("--pump", default=str(Path(__file__).resolve().parent.parent / "circuits" / "charge_pump.spice"))
    make.add_argument("--seed", type=int, default=0)
    make.add_argument("--process")
    read = commands.add_parser("report")
    read.add_argument("raw")
    args = parser.parse_args(argv)
    try:
        if args.command == "deck":
            sys.stdout.write(deck(Path(args.run).read_text(), Path(args.pump).read_text(), args.seed, args.process))
            return 0
        figures = report(read_raw(args.raw))
    except (WaveError, OSError) as error:
        print(f"pump_probe: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.4g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
