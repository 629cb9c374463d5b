import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("crossings", Path(__file__).parent.parent / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_device_named_by_its_cell():
    assert crossings.device_of("xtop.xcore.xxshifter2_xm16") == "level_shifter XM16"
    assert crossings.device_of("xcore.xxoutput_xm8") == "output_stage XM8"
    assert crossings.device_of("xtop.xring_n.xm3") == "ring_n XM3"
    assert crossings.device_of("xtop.xring_p.xm3") == "ring_p XM3"


def test_worst_device_of_two_runs_in_both_orders(tmp_path):
    for order in (("a", "b"), ("b", "a")):
        folder = tmp_path / "".join(order)
        for name, volts in zip(order, (2.1, 2.3) if order[0] == "a" else (2.3, 2.1)):
            (folder / name).mkdir(parents=True)
            (folder / name / "post.log").write_text(
                f"stress = {volts}\nworst device xcore.xxoutput_xm{8 if volts > 2.2 else 2} in driver_core, vds {volts} V at 1 ns\n")
        assert crossings.worst_device(folder) == (2.3, "output_stage XM8")


def test_no_stress_log_gives_no_device(tmp_path):
    assert crossings.worst_device(tmp_path) is None
