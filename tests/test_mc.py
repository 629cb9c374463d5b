import numpy as np
import pytest

from model import mc


def test_spread_is_the_5_to_95_percent_range_over_the_median():
    values = np.linspace(1.0, 3.0, 2001)
    assert mc.spread(values) == pytest.approx((2.9 - 1.1) / 2.0, rel=1e-3)
    assert mc.spread(2 * values) == pytest.approx(mc.spread(values))


def test_supply_class_follows_the_boundaries_and_their_offset():
    boundaries = (3.14, 3.45)
    assert [mc.supply_class(value, boundaries, 0.0) for value in (3.0, 3.2, 3.6)] == [0, 1, 2]
    assert mc.supply_class(3.16, boundaries, 0.03) == 0
    assert mc.supply_class(3.16, boundaries, -0.03) == 1


def test_bits_of_a_code():
    assert mc.bits(6) == [0, 1, 1]
    assert mc.bits(1) == [1, 0, 0]


def test_missing_or_short_mismatch_table_fails(tmp_path):
    with pytest.raises(OSError):
        mc.read_mismatch(tmp_path / "none.toml")
    short = tmp_path / "short.toml"
    short.write_text("vdd_boundary_sigma = 0.006\n")
    with pytest.raises(mc.MonteCarloError):
        mc.read_mismatch(short)


def fits_on(folder, text):
    for process in mc.PROCESSES:
        (folder / process).mkdir(parents=True)
        (folder / process / "cells.spice").write_text(f"* The cells of bench model\n{text}")


def test_fits_on_the_same_netlist_pass_whatever_their_title(tmp_path):
    fits_on(tmp_path / "fits", ".subckt a x\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench mc\n.subckt a x\n.ends\n")
    mc.check_netlist(tmp_path / "fits", netlist)


def test_fits_on_another_netlist_or_missing_fail(tmp_path):
    fits_on(tmp_path / "fits", ".subckt a x\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt a y\n.ends\n")
    with pytest.raises(mc.MonteCarloError, match="another netlist"):
        mc.check_netlist(tmp_path / "fits", netlist)
    with pytest.raises(mc.MonteCarloError, match="missing"):
        mc.check_netlist(tmp_path / "none", netlist)
