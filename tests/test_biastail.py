"""The low-tail start-up bench: its decks, its choice of seeds, and its figures."""

import numpy as np
import pytest

from rtwo import biastail
from rtwo.wave import WaveformError, Waveforms

from synth import SUPPLY, ring, times

KIT = "/pdk/models"
HEADER = "\n".join([
    "* slow",
    f".lib {KIT}/cornerMOSlv.lib mos_ss",
    f".lib {KIT}/cornerMOShv.lib mos_ss",
    f".lib {KIT}/cornerRES.lib res_wcs",
    f".lib {KIT}/cornerCAP.lib cap_wcs",
    f".lib {KIT}/cornerHBT.lib hbt_wcs",
    f".lib {KIT}/cornerDIO.lib dio_ss",
    ".option seed=1 method=gear reltol=1e-4 klu",
    ".temp -20",
    ".param vdd=1.14",
])
RING_PARTS = ("l{}p", "l{}n", "k{}p", "k{}n", "x{}.m1p", "x{}.m1n", "x{}.m2p", "x{}.m2n",
              "x{}.m3p", "x{}.m3n", "x{}.bp", "x{}.bn")


# DECKS

def test_header_takes_each_mismatch_section_and_drops_the_seed():
    text = biastail.mismatch_header(HEADER)
    assert f".lib {KIT}/cornerMOSlv.lib mos_ss_mismatch" in text
    assert f".lib {KIT}/cornerRES.lib res_wcs_mismatch" in text
    assert f".lib {KIT}/cornerHBT.lib hbt_wcs_mismatch" in text
    assert f".lib {KIT}/cornerDIO.lib dio_ss\n" in text
    assert "seed" not in text
    assert ".option method=gear reltol=1e-4 klu" in text.splitlines()
    assert ".param vdd=1.14" in text


@pytest.mark.parametrize("change", [
    lambda text: text.replace(f".lib {KIT}/cornerCAP.lib cap_wcs\n", ""),
    lambda text: text + f"\n.lib {KIT}/cornerMOSlv.lib mos_ss",
    lambda text: text.replace("mos_ss\n.lib", "mos_ss_mismatch\n.lib", 1),
    lambda text: "",
])
def test_header_without_one_section_each_fails(change):
    with pytest.raises(biastail.TailError):
        biastail.mismatch_header(change(HEADER))


def test_header_with_the_seed_alone_drops_the_line():
    text = biastail.mismatch_header(HEADER.replace("seed=1 method=gear reltol=1e-4 klu", "seed=12"))
    assert ".option" not in text


DEVICES = [("xmn1", "sg13_lv_nmos"), ("xmp1", "sg13_lv_pmos")]
BIAS = """.subckt rtwo_header vdd en vddr vss
XMen_p en1 en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends
.subckt rtwo_bias vddr vbn vplate vss
XMN1 na na vss vss sg13_lv_nmos w=4u l=0.13u ng=8 m=1
XRS ns vss vss rppd w=0.5u l=8.4u m=8 b=0
XMP1 na pg vddr vddr sg13_lv_pmos w=40u l=0.25u ng=32 m=1
XCS su vddr cap_cmim w=4u l=4u m=1
.ends
"""


def test_bias_devices_are_the_bias_mos_alone():
    assert biastail.bias_devices(BIAS) == DEVICES


@pytest.mark.parametrize("text", ["", BIAS.replace("rtwo_bias", "rtwo_other"),
                                  ".subckt rtwo_bias a b\nXRS a b b rppd w=1u l=1u\n.ends\n"])
def test_bias_devices_need_the_bias_and_its_mos(text):
    with pytest.raises(biastail.TailError):
        biastail.bias_devices(text)


def test_bias_deck_draws_header_then_bias_first():
    text = biastail.bias_deck(7, "/run/h.spice", "/run/cells.spice", DEVICES)
    lines = text.splitlines()
    assert ".option seed=7" in lines
    devices = [line for line in lines if line.startswith("x")]
    assert devices == ["xhead vdd vdd vddr 0 rtwo_header", "xbias vddr vbn vplate 0 rtwo_bias"]
    assert "print @n.xbias.xmp1.nsg13_lv_pmos[delvto]" in lines


def test_drawn_values_read_in_both_decks():
    alone = "@n.xbias.xmn1.nsg13_lv_nmos[delvto] = -1.339641936e-03\n@n.xbias.xmp1.nsg13_lv_pmos[delvto] = 3.3e-03\n"
    whole = alone.replace("@n.xbias", "@n.xb.xtop.xbias")
    first = biastail.drawn_values(alone, DEVICES, "alone")
    second = biastail.drawn_values(whole, DEVICES, "whole")
    assert first == second == {"xmn1": pytest.approx(-1.339641936e-3), "xmp1": pytest.approx(3.3e-3)}
    assert biastail.same_draws(first, second, DEVICES) == []
    assert biastail.same_draws(first, {**second, "xmp1": 3.4e-3}, DEVICES) == ["xmp1"]
    assert biastail.same_draws({**first, "xmn1": 0.0}, second, DEVICES) == ["xmn1"]


@pytest.mark.parametrize("text", [
    "@n.xbias.xmn1.nsg13_lv_nmos[delvto] = -1e-03\n",
    "@n.xbias.xmn1.nsg13_lv_nmos[delvto] = -1e-03\n@n.xbias.xmn1.nsg13_lv_nmos[delvto] = 2e-03\n"
    "@n.xbias.xmp1.nsg13_lv_pmos[delvto] = 3e-03\n",
    "",
])
def test_drawn_values_missing_or_twice_fail(text):
    with pytest.raises(biastail.TailError):
        biastail.drawn_values(text, DEVICES, "log")


def test_top_level_draws_header_then_bias_first():
    top = (biastail.ROOT / "netlist/rtwo_top.spice").read_text()
    body = top.split(".subckt rtwo_top", 1)[1].split(".ends", 1)[0]
    devices = [line.split()[-1] for line in body.splitlines() if line.startswith("x")]
    assert devices[:2] == ["rtwo_header", "rtwo_bias"]


def test_startup_deck_keeps_the_bench_and_saves_vbn(tmp_path):
    deck = tmp_path / "startup.sp"
    deck.write_text("title\n.include benches/fixture.spice\nxb rtwo_bench\n.control\ntran 1p 1n\n.endc\n.end\n")
    text = biastail.startup_deck(5, "/run/h.spice", "/run/cells.spice", DEVICES, source=deck)
    lines = text.splitlines()
    assert lines[:4] == ["title, mismatch seed 5", ".include /run/h.spice", ".option seed=5", ".include /run/cells.spice"]
    assert f".include {biastail.ROOT / 'benches/fixture.spice'}" in lines
    assert lines.index(".save v(xb.xtop.vbn)") == lines.index(".control") - 1
    assert lines[lines.index(".endc") - 2:lines.index(".endc")] == [
        "print @n.xb.xtop.xbias.xmn1.nsg13_lv_nmos[delvto]", "print @n.xb.xtop.xbias.xmp1.nsg13_lv_pmos[delvto]"]


def test_startup_deck_needs_one_control_block(tmp_path):
    deck = tmp_path / "startup.sp"
    deck.write_text("title\nxb rtwo_bench\n.end\n")
    with pytest.raises(biastail.TailError):
        biastail.startup_deck(1, "h", "n", DEVICES, source=deck)


def test_printed_vbn_is_read_once():
    assert biastail.printed_vbn("v(vbn) = 7.1406e-01\n", "log") == pytest.approx(0.71406)
    assert biastail.printed_vbn("v(xb.xtop.vbn) = 6.5e-01\n", "log") == pytest.approx(0.65)
    for text in ("", "v(vbn) = 0.7\nv(vbn) = 0.8\n", "v(vbn) = nonsense\n"):
        with pytest.raises(biastail.TailError):
            biastail.printed_vbn(text, "log")


# CHOICE OF SEEDS

@pytest.mark.parametrize("values, expected", [
    ([0.76, 0.70, 0.80, 0.65, 0.72], [4, 2]),
    ([0.65, 0.70, 0.80, 0.76, 0.72], [1, 2]),
])
def test_lowest_seeds_lowest_first(values, expected):
    assert biastail.lowest([1, 2, 3, 4, 5], values, 2) == expected


@pytest.mark.parametrize("seeds, values", [([1, 2], [0.7]), ([1], [0.7]), ([1, 2], [0.7, np.nan])])
def test_lowest_refuses_short_or_garbled_draws(seeds, values):
    with pytest.raises(biastail.TailError):
        biastail.lowest(seeds, values, 2)


# FIGURES OF ONE RUN

def startup_waves(ready_at=6e-9, amplitude=0.4, weak=None, stop=9e-9, sense=1, rails=True):
    """A start-up from noise at 3 Np/ns with en at 0.2 ns, ready rising at ready_at (None: never)."""
    time = times(stop=stop, step=1.4e-12)
    grow = np.minimum(1e-3 * np.exp(3e9 * np.clip(time - 0.2e-9, 0, None)), 1.0)
    swings = np.full(16, amplitude)
    if weak is not None:
        swings[weak] = 0.5 * amplitude
    columns = ring(time, 13e9, sense=sense, swings=swings, grow=grow,
                   tap_low=0.0 if rails else 0.4, tap_high=SUPPLY if rails else 0.8)
    columns["en"] = SUPPLY * (time > 0.2e-9)
    columns["ready"] = SUPPLY * (time > ready_at) if ready_at is not None else np.zeros_like(time)
    columns["vbn"] = np.full_like(time, 0.75)
    for segment in range(8):
        for name in RING_PARTS:
            columns[name.format(segment)] = columns[f"a{segment}p"]
    return Waveforms(time, columns, "startup")


def test_run_reads_ready_swing_and_taps():
    figures = biastail.run_figures(startup_waves(weak=3))
    assert figures["t_ready_ns"] == pytest.approx(5.8, abs=0.01)
    assert figures["vpp_min_v"] == pytest.approx(0.4, rel=0.02)  # 2 x 0.2 V at segment 3
    assert figures["good_taps"] == 8
    assert figures["vbn_end_v"] == pytest.approx(0.75)


def test_run_without_ready_reads_the_last_nanosecond():
    figures = biastail.run_figures(startup_waves(ready_at=None, amplitude=0.2, rails=False))
    assert figures["t_ready_ns"] == biastail.NEVER_NS
    assert figures["vpp_min_v"] == pytest.approx(0.4, rel=0.02)
    assert figures["good_taps"] == 0


def test_run_rotating_backward_has_no_good_taps():
    figures = biastail.run_figures(startup_waves(sense=-1))
    assert figures["good_taps"] == 0


@pytest.mark.parametrize("change", [
    lambda columns: columns.pop("x5.m2n"),
    lambda columns: columns.pop("vbn"),
    lambda columns: columns.pop("en"),
])
def test_run_with_a_missing_column_fails(change):
    waves = startup_waves()
    change(waves.columns)
    with pytest.raises(WaveformError):
        biastail.run_figures(waves)


def test_run_ending_too_soon_after_ready_fails():
    with pytest.raises(WaveformError):
        biastail.run_figures(startup_waves(ready_at=8.5e-9))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_the_runs_in_either_order(order):
    runs = [{"t_ready_ns": 12.0, "vpp_min_v": 0.55, "good_taps": 8},
            {"t_ready_ns": 17.5, "vpp_min_v": 0.80, "good_taps": 6}][::order]
    assert biastail.worst(runs) == {"t_ready_ns": 17.5, "vpp_min_v": 0.55, "good_taps": 6}


def test_worst_of_no_run_fails():
    with pytest.raises(biastail.TailError):
        biastail.worst([])


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("DIR", "HEADER", "NETLIST"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(biastail.TailError):
        biastail.main()


def test_bench_refuses_the_schematic_segment(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text("* rtwo_seg\n.subckt rtwo_seg\n.ends\n")
    (tmp_path / "header.spice").write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(biastail.TailError):
        biastail.main()
    assert not (tmp_path / "draws.csv").exists()
