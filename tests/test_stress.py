from pathlib import Path

import numpy as np
import pytest

from measure.raw import Waveforms, read_raw
from measure.saves import save_lines, save_nodes
from measure.stress import Device, NetlistError, current_probe, flatten, output_switches, stress

CASES = Path(__file__).parent / "cases"


def test_flatten_two_levels():
    devices = flatten(CASES / "stress_top.sp")
    assert devices == [
        Device("xtop.xleft.xm1", "sky130_fd_pr__nfet_01v8", "vddio", "xtop.xleft.g_int", "xtop.xleft.n1", "0"),
        Device("xtop.xleft.xm2", "sky130_fd_pr__nfet_01v8", "xtop.xleft.n1", "xtop.xleft.g_int", "mid", "0"),
        Device("xtop.xright.xm1", "sky130_fd_pr__nfet_01v8", "mid", "xtop.xright.g_int", "xtop.xright.n1", "0"),
        Device("xtop.xright.xm2", "sky130_fd_pr__nfet_01v8", "xtop.xright.n1", "xtop.xright.g_int", "out", "0"),
        Device("xtop.xp", "sky130_fd_pr__pfet_01v8_hvt", "out", "mid", "vddio", "vddio"),
    ]


def test_known_worst_device():
    report = stress(flatten(CASES / "stress_top.sp"), read_raw(CASES / "stress_hierarchy.raw.txt"))
    assert report.worst.device == "xtop.xright.xm2"
    assert report.worst.pair == "vds"
    assert report.worst.value == pytest.approx(2.4)
    assert report.worst.time == pytest.approx(1e-9)
    assert report.pairs["vgd"].device == "xtop.xp"
    assert report.pairs["vgd"].time == pytest.approx(2e-9)
    assert report.pairs["vgb"].value == pytest.approx(1.9)


def _waves(**nodes):
    vectors = {"time": np.array([0.0, 1e-9, 2e-9])}
    vectors.update({f"v({name})": np.asarray(values, dtype=float) for name, values in nodes.items()})
    return Waveforms(vectors, "time", "Transient Analysis", "memory")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_in_either_order(reverse):
    devices = [Device("xa", "sky130_fd_pr__nfet_01v8", "da", "g", "s", "0"),
               Device("xb", "sky130_fd_pr__pfet_01v8", "db", "g", "s", "0")]
    waves = _waves(g=[1.0, 1.0, 1.0], s=[0.0, 0.0, 0.0], da=[1.0, 2.1, 1.0], db=[1.0, 1.0, -2.3])
    if reverse:
        devices.reverse()
    report = stress(devices, waves)
    assert report.worst.device == "xb"
    assert report.worst.value == pytest.approx(3.3)
    assert report.worst.pair == "vgd"
    assert report.pairs["vds"].device == "xb"
    assert report.pairs["vds"].value == pytest.approx(2.3)
    assert report.pairs["vds"].time == pytest.approx(2e-9)


def test_negative_difference_counts_by_magnitude():
    devices = [Device("xa", "sky130_fd_pr__pfet_01v8", "d", "g", "s", "s")]
    report = stress(devices, _waves(d=[0, 0, 0], g=[0, 0, 0], s=[3.3, 3.3, 3.3]))
    assert report.pairs["vgs"].value == pytest.approx(3.3)


def test_missing_node_is_refused():
    devices = flatten(CASES / "stress_top.sp")
    waves = read_raw(CASES / "stress_hierarchy.raw.txt")
    del waves["v(xtop.xright.n1)"]
    with pytest.raises(NetlistError, match="xtop.xright.n1"):
        stress(devices, waves)


def test_undefined_subcircuit_is_refused(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nx1 a b missing_cell\n.end\n")
    with pytest.raises(NetlistError, match="missing_cell"):
        flatten(deck)


def test_save_list():
    nodes = save_nodes(CASES / "stress_top.sp", extra_nodes=["PAD", "mid", "0"])
    assert nodes == ["mid", "out", "vddio", "xtop.xleft.g_int", "xtop.xleft.n1",
                     "xtop.xright.g_int", "xtop.xright.n1", "pad"]
    lines = save_lines(nodes, width=40)
    assert lines[0].startswith(".save v(mid)")
    assert all(line.startswith("+ ") for line in lines[1:])
    assert " ".join(lines).count("v(") == len(nodes)


@pytest.mark.parametrize("reverse", [False, True])
def test_devices_above_limit_and_block_worst(reverse):
    devices = [Device("xcore.xa.xm1", "sky130_fd_pr__nfet_01v8", "d1", "g", "s", "0", cell="shifter"),
               Device("xcore.xa.xm2", "sky130_fd_pr__nfet_01v8", "d2", "g", "s", "0", cell="shifter"),
               Device("xring.xm1", "sky130_fd_pr__pfet_01v8", "d3", "g", "s", "0", cell="ring")]
    waves = _waves(g=[0, 0, 0], s=[0, 0, 0], d1=[0, 2.25, 0], d2=[0, 0, 2.31], d3=[1.9, 0, 0])
    if reverse:
        devices.reverse()
    report = stress(devices, waves)
    over = report.above(2.2)
    assert [worst.device for worst in over] == ["xcore.xa.xm2", "xcore.xa.xm1"]
    assert over[0].value == pytest.approx(2.31)
    assert over[0].time == pytest.approx(2e-9)
    blocks = report.by_block()
    assert set(blocks) == {"xcore.xa", "xring"}
    assert blocks["xcore.xa"].device == "xcore.xa.xm2"
    assert blocks["xring"].value == pytest.approx(1.9)
    lines = report.log_lines(2.2)
    assert lines[0].startswith("worst device xcore.xa.xm2 in shifter, vgd 2.3100 V")
    assert "devices above 2.2 V: 2" in lines
    assert not report.above(2.4)


def test_output_switches_leave_keepers_out():
    pull_up, pull_down = output_switches(flatten(CASES / "stacks.sp"), "pad")
    assert [device.name for device in pull_up] == ["xa.xm1", "xb.xm1"]
    assert [device.name for device in pull_down] == ["xa.xm4", "xb.xm4"]
    assert current_probe(pull_up[0]) == "@m.xa.xm1.msky130_fd_pr__pfet_01v8_lvt[id]"
    assert output_switches(flatten(CASES / "stacks.sp"), "other") == ([], [])


def test_output_switches_through_a_drain_resistor():
    resistors = []
    devices = flatten(CASES / "stacks_resistor.sp", resistors=resistors)
    assert resistors == [("xa.xr1", "xa.up_drain", "pad"), ("xb.xr1", "xb.up_drain", "pad")]
    pull_up, pull_down = output_switches(devices, "pad", resistors)
    assert [device.name for device in pull_up] == ["xa.xm1", "xb.xm1"]
    assert [device.name for device in pull_down] == ["xa.xm4", "xb.xm4"]
    assert output_switches(devices, "pad") == ([], pull_down)


def test_root_include_and_dollar_comment(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "pair.spice").write_text(
        ".subckt pair a b\nxm1 a b 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 $ switch\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/cells/pair.spice\nx1 n1 n2 pair $ the pair\n.end\n")
    monkeypatch.setenv("ROOT", str(tmp_path))
    assert flatten(deck) == [Device("x1.xm1", "sky130_fd_pr__nfet_01v8", "n1", "n2", "0", "0")]
