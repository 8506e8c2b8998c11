"""The model's own ngspice decks, filled from templates beside this file and run in the bench's folder."""

import os
import sys
from pathlib import Path
from string import Template

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import carve  # noqa: E402
import spice  # noqa: E402

STAGES = 48
LINES = {"slow": ("replica_slow", 8), "fast": ("replica_fast", 10)}


class DeckError(RuntimeError):
    pass


def signoff_files():
    """The kit header and the cells' netlist that signoff hands to a command bench."""
    files = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(key)
        if not value:
            raise DeckError(f"{key} is not set")
        files[key] = Path(value)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not files[key].is_file():
            raise DeckError(f"{files[key]} is missing")
    return files["SIGNOFF_HEADER"], files["SIGNOFF_NETLIST"], files["SIGNOFF_DIR"]


def fill(template, **values):
    header, netlist, _ = signoff_files()
    text = (HERE / template).read_text()
    return Template(text).substitute(header=header, netlist=netlist, root=ROOT, **values)


def run(text, folder, name, minutes):
    try:
        return spice.run(text, folder, name=name, minutes=minutes)
    except spice.SpiceError as error:
        raise DeckError(str(error)) from None


def pwl(points):
    return " ".join(f"{time * 1e12:.1f}p {level}" for time, level in points)


def edges(times, high="{vdd}", rise=40e-12):
    """PWL points of a wave that toggles at each time, starting low."""
    points, level = [(0.0, 0)], 0
    for when in times:
        points.append((when, high if level else 0))
        level = 1 - level
        points.append((when + rise, high if level else 0))
    return points


def inverse(points):
    return [(time, 0 if level else "{vdd}") for time, level in points]


# dll decks from reset

def dll_deck(line, cycles, folder, reltol="1e-3", step="20p"):
    """The loop around the drawn replica chain, cut from the extracted array into the run's folder."""
    _, netlist, _ = signoff_files()
    cells = LINES[line][1]
    text, _, _ = carve.replica(netlist.read_text(), line)
    chain_file = Path(folder) / f"replica_{line}_drawn.spice"
    chain_file.parent.mkdir(parents=True, exist_ok=True)
    chain_file.write_text(text)
    chain = f"replica_{line}_drawn"
    prefix = "xrep_s" if line == "slow" else "xrep_f"
    taps = " ".join(f"v(xrep.{prefix}_c{k}_p)" for k in range(cells + 1))
    if line == "slow":
        chain_in = "ref_s_p ref_s_n"
        loads = "xfast_shape ref_f_p ref_f_n fast_shape_p fast_shape_n 0 vbn vbp vdd 0 delay_cell"
    else:
        chain_in = "ref_f_p ref_f_n"
        loads = "\n".join(f"xsync_cell{k} 0 vdd sync{k}_p sync{k}_n 0 vbn vbp vdd 0 delay_cell" for k in range(1, 6))
        loads += "\nxslow_shape ref_s_p ref_s_n slow_shape_p slow_shape_n 0 vbn vbp vdd 0 delay_cell"
    return fill("dll.sp", line=line, chain=chain, chain_file=chain_file, chain_in=chain_in, loads=loads, taps=taps,
                reltol=reltol, step=step, stop=f"{5 + cycles}n")


# array deck

def array_deck(vctrl_s, vctrl_f, intervals, reset_after, first=3e-9, reset_width=1.5e-9, rest=2e-9):
    """Conversions of the given intervals (STOP after START at the drivers), each line reset reset_after
    its START, the run ending at the last reset.

    The first edge after rest depends on how long the line has rested since its reset, by over 80 ps
    on the first 16 slow stages between 0.6 and 1 ns of rest at tt, so each START follows the end
    of the line reset by 2 ns, as in the channel when hits come at its dead time.
    """
    if not intervals:
        raise DeckError("the array deck needs an interval to convert")
    if first < rest + 0.5e-9:
        raise DeckError("the first START leaves the lines too short a reset")
    slot = reset_after + reset_width + rest
    starts = [first + k * slot for k in range(len(intervals))]
    start_times, stop_times, reset_times = [], [], []
    for start, interval in zip(starts, intervals):
        start_times += [start, start + reset_after + 0.1e-9]
        stop_times += [start + interval, start + reset_after + 0.1e-9]
        reset_times += [start + reset_after, start + reset_after + reset_width]
    start_wave, stop_wave = edges(start_times), edges(stop_times)
    # the lines sit in reset before the first conversion and between conversions
    reset_wave = inverse(edges([first - rest] + reset_times))
    therm = " ".join(f"therm{k}" for k in range(STAGES))
    loads = "\n".join(f"ctherm{k} therm{k} 0 3f" for k in range(STAGES))
    taps = [f"v(xarray.{rail}{k}_p)" for rail in "sf" for k in range(STAGES + 1)]
    replicas = [f"v(xarray.xrep_s_c{k}_p)" for k in range(9)] + [f"v(xarray.xrep_f_c{k}_p)" for k in range(11)]
    saves = taps + replicas + [f"v(therm{k})" for k in range(STAGES)]
    saves += ["v(vdd)", "v(rep_s_ref)", "v(rep_s_dly)", "v(rep_f_ref)", "v(rep_f_dly)"]
    # the arbiters have no reset, and a hard operating point leaves some of them set or at mid-rail
    therm_ic = ".ic " + " ".join(f"v(therm{k})=0" for k in range(STAGES))
    stop = starts[-1] + reset_after
    text = fill("array.sp", vctrl_s=f"{vctrl_s:.5f}", vctrl_f=f"{vctrl_f:.5f}",
                start_wave=pwl(start_wave), startb_wave=pwl(inverse(start_wave)),
                stop_wave=pwl(stop_wave), stopb_wave=pwl(inverse(stop_wave)), reset_wave=pwl(reset_wave),
                therm=therm, therm_loads=loads, therm_ic=therm_ic, saves=" ".join(saves),
                stop=f"{stop * 1e9:.2f}n")
    return text, starts


# noise deck

def noise_deck(vctrl_s, vctrl_f, frequency=1e9):
    return fill("noise.sp", vctrl_s=f"{vctrl_s:.5f}", vctrl_f=f"{vctrl_f:.5f}", frequency=f"{frequency:.4g}",
                low_s=f"{vctrl_s - 5e-3:.5f}", high_s=f"{vctrl_s + 5e-3:.5f}",
                low_f=f"{vctrl_f - 5e-3:.5f}", high_f=f"{vctrl_f + 5e-3:.5f}")


# six hits of the whole channel

def hits_deck(vctrl_s, vctrl_f, leads, first_edge, spacing):
    """Hits that lead reference edges first_edge + n spacing (source edges, s) by the given leads."""
    starts = [first_edge + n * spacing - lead for n, lead in enumerate(leads)]
    wave = [(0.0, 0)]
    for start in starts:
        wave += [(start, 0), (start + 40e-12, "{vdd}"), (start + 2e-9, "{vdd}"), (start + 2.04e-9, 0)]
    therm = " ".join(f"therm{k}" for k in range(STAGES))
    loads = "\n".join(f"ctherm{k} therm{k} 0 3f" for k in range(STAGES))
    saves = ["v(vdd)", "v(hit)", "v(ref_clk)", "v(word_valid)", "v(ready)", "v(ack)", "v(xch.start_p)",
             "v(xch.stop_p)", "v(xch.xarray.s0_p)", "v(xch.xarray.f0_p)", "v(xch.vctrl_s)", "v(xch.vctrl_f)"]
    saves += [f"v(therm{k})" for k in range(STAGES)]
    stop = starts[-1] + spacing
    text = fill("hits.sp", vctrl_s=f"{vctrl_s:.5f}", vctrl_f=f"{vctrl_f:.5f}", hit_wave=pwl(wave),
                therm=therm, therm_loads=loads, saves=" ".join(saves), stop=f"{stop * 1e9:.2f}n")
    return text, starts
