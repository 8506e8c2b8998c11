import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import pump_probe as probe  # noqa: E402
from waves import WaveError  # noqa: E402

VDD = 1.2
STEP = 1e-12
EDGE = 10e-12
PUMP = """.subckt charge_pump up dn vctrl ibias rst_n vdd vss
xmps ps vbp vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xmsu vctrl upc sp vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmsui idle upt sp vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmsd vctrl dnt sn vss sg13_lv_nmos w=1u l=0.13u ng=2
xmsdi idle dnc sn vss sg13_lv_nmos w=1u l=0.13u ng=2
xmo5 bu nu vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xbuf vctrl idle idle ibias vbp vdd vss cp_buffer
.ends
"""
RUN = """* run at tt, 1.2 V, 27 C
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.option seed=1
.subckt charge_pump up dn vctrl ibias rst_n vdd vss
xold a b c d sg13_lv_nmos w=1u l=1u
.ends
xloop up dn vl ib1 rst_n vdd 0 charge_pump
.save v(ref) i(vloop)
.control
dc vsweep 0.1 1.2 0.01
wrdata pump_dc.txt i(vup) i(vdn)
tran 5p 36n
wrdata pump_tran.txt v(ref) v(dly)
.endc
.end
"""


def pulses(times, starts, width, high=True):
    """Pulses of a given width with 10 ps edges whose mid-level crossings fall exactly on the marks."""
    level = numpy.zeros_like(times)
    for start in starts:
        level += numpy.clip((times - start) / EDGE + 0.5, 0, 1) - numpy.clip((times - start - width) / EDGE + 0.5, 0, 1)
    return VDD * (level if high else 1 - level)


def bench(up_width=100e-12, down_width=90e-12, stage_ua=30.0):
    times = numpy.arange(0, 36e-9 + STEP / 2, STEP)
    edges = [0.5e-9 + k * 1e-9 for k in range(36)]
    marks = [edge + 20e-12 for edge in edges]
    waves = {"time": times, "v(ref)": pulses(times, edges, 0.5e-9),
             "v(rst_n)": VDD * numpy.clip((times - 2e-9) / EDGE + 0.5, 0, 1)}
    waves["v(up)"] = pulses(times, marks, up_width)
    waves["v(dn)"] = pulses(times, marks, down_width)
    waves["v(xloop.nu)"] = pulses(times, marks, up_width + 4e-12, high=False)
    waves["v(xloop.nd2)"] = pulses(times, marks, down_width + 2e-12, high=False)
    waves["v(xloop.bu)"] = pulses(times, marks, up_width + 10e-12)
    waves["v(xloop.ad)"] = pulses(times, marks, down_width + 6e-12)
    waves["v(xloop.upc)"] = pulses(times, marks, up_width + 20e-12, high=False)
    waves["v(xloop.upt)"] = pulses(times, marks, up_width + 20e-12)
    waves["v(xloop.dnc)"] = pulses(times, marks, down_width + 10e-12, high=False)
    waves["v(xloop.dnt)"] = pulses(times, marks, down_width + 10e-12)
    current = 20e-6
    waves["i(v.xloop.vsw_up)"] = current * pulses(times, marks, 100e-12) / VDD
    waves["i(v.xloop.vsw_up_idle)"] = current - waves["i(v.xloop.vsw_up)"]
    waves["i(v.xloop.vsw_dn)"] = -current * pulses(times, marks, 90e-12) / VDD
    waves["i(v.xloop.vsw_dn_idle)"] = -current - waves["i(v.xloop.vsw_dn)"]
    waves["i(vloop)"] = numpy.full_like(times, 0.2e-6)
    waves["i(v.xloop.vst_first_up)"] = numpy.full_like(times, stage_ua * 1e-6)
    return waves


KNOWN = {"first_up_ua": 30.0, "up_current_ua": 20.0, "down_current_ua": 20.0, "up_charge_ps": 100.0,
         "down_charge_ps": 90.0, "offset_ps": 10.0, "pfd_ps": 10.0, "nu_stage_ps": 2.0, "bu_stage_ps": 2.0,
         "to_pair_ps": 6.0, "pair_to_charge_ps": -10.0}


def test_known_widths_charges_and_currents():
    figures = probe.report(bench())
    assert {name: round(figures[name], 1) for name in KNOWN} == KNOWN


def test_swapped_widths_change_sign():
    figures = probe.report(bench(up_width=90e-12, down_width=100e-12))
    assert figures["pfd_ps"] == pytest.approx(-10.0, abs=0.1)
    assert figures["nu_stage_ps"] == pytest.approx(2.0, abs=0.1)


def test_missing_switch_meter_fails():
    waves = bench()
    del waves["i(v.xloop.vsw_dn)"]
    with pytest.raises(WaveError):
        probe.report(waves)


def test_missing_stage_meter_fails():
    waves = bench()
    del waves["i(v.xloop.vst_first_up)"]
    with pytest.raises(WaveError):
        probe.report(waves)


def test_meters_on_stages_and_switches():
    circuit, stages = probe.metered(PUMP)
    assert stages == ["bias", "first_up", "buffer"]
    assert "xmo5 bu nu vdd_first_up vdd_first_up sg13_lv_pmos" in circuit
    assert "vsw_up vctrl_up vctrl 0" in circuit
    assert "xmsd vctrl_dn dnt sn vss" in circuit
    assert circuit.index("vst_buffer vdd vdd_buffer 0") < circuit.index(".ends")


def test_pump_without_a_switch_fails():
    with pytest.raises(WaveError):
        probe.metered(PUMP.replace("xmsdi", "xmother"))


def test_deck_sets_seed_and_keeps_the_transient():
    text = probe.deck(RUN, PUMP, seed=3)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert "cornerMOShv.lib mos_tt\n" in text
    assert ".option seed=3" in text
    assert "xold" not in text and text.count(".subckt charge_pump") == 1
    assert "pump_dc.txt" not in text and "write probe.raw" in text
    assert "i(v.xloop.vsw_up_idle)" in text


def test_deck_at_another_process():
    assert "cornerMOSlv.lib mos_fs\n" in probe.deck(RUN, PUMP, process="fs")


def test_garbled_run_deck_fails():
    with pytest.raises(WaveError):
        probe.deck(RUN.replace("wrdata pump_tran.txt", "print"), PUMP)


def test_missing_raw_fails(tmp_path):
    assert probe.main(["report", str(tmp_path / "none.raw")]) == 1
