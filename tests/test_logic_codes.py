import subprocess
import sys
from pathlib import Path

import pytest

from tb.bench import BenchError, figure
from tb.codes import controller_codes, read_samples
from tb.table import read_table

ROOT = Path(__file__).parent.parent


def test_codes_known_answer(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("# count_n count_p vddio_class vdd_class\n100 130 1 1\n130 100 1 1\n120 110 0 2\n300 20 2 0\n")
    result = subprocess.run([sys.executable, "-m", "tb.codes", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:4] == ["5 5", "4 7", "4 7", "1 7"]

    table = read_table(ROOT / "rtl" / "controller.sv")
    samples = read_samples(path)
    expected = [(table.ncode(n, vdd), table.pcode(n, p, vddio, vdd)) for n, p, vddio, vdd in samples]
    assert [tuple(map(int, line.split())) for line in result.stdout.splitlines()] == expected


@pytest.mark.parametrize("text", ["100 130 1\n", "100 130 1 x\n", "100 130 3 1\n", "100 -1 1 1\n", "", "# only\n"])
def test_garbled_samples_fail(tmp_path, text):
    path = tmp_path / "samples.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_samples(path)
    result = subprocess.run([sys.executable, "-m", "tb.codes", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""


def test_missing_samples_fail(tmp_path):
    result = subprocess.run([sys.executable, "-m", "tb.codes", str(tmp_path / "absent.txt")], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""


def test_broken_rtl_fails(tmp_path):
    rtl = tmp_path / "controller.sv"
    rtl.write_text((ROOT / "rtl" / "controller.sv").read_text().replace("endmodule", "", 1))
    with pytest.raises(BenchError):
        controller_codes([(120, 110, 1, 1)], rtl)


def test_figure_must_be_printed_once():
    assert figure("samples = 3\nlogic.failures = 2\n", "logic.failures") == 2
    with pytest.raises(BenchError):
        figure("samples = 3\n", "logic.failures")
    with pytest.raises(BenchError):
        figure("logic.failures = 0\nlogic.failures = 0\n", "logic.failures")
