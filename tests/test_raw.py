import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.raw import RawFileError, read_raw

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rc_step(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the binary raw file cannot be made")
    folder = tmp_path_factory.mktemp("rc_step")
    subprocess.run([ngspice, "-b", str(CASES / "rc_step.sp")], cwd=folder,
                   capture_output=True, check=True, timeout=120)
    return folder


def test_ascii_names_and_values():
    waves = read_raw(CASES / "edges.raw.txt")
    assert list(waves) == ["time", "v(din)", "v(pad)", "i(vddio)"]
    assert waves.time[4] == pytest.approx(6e-9)
    assert waves["pad"][4] == pytest.approx(3.3)
    assert waves["V(PAD)"] is waves["v(pad)"]
    assert waves["vddio#branch"][0] == pytest.approx(-2e-3)
    assert "pad" in waves and "nothing" not in waves
    with pytest.raises(KeyError):
        waves["nothing"]


def test_binary_matches_ascii_and_theory(rc_step):
    binary = read_raw(rc_step / "rc_step_binary.raw")
    ascii_ = read_raw(rc_step / "rc_step_ascii.raw")
    assert set(binary) == {"time", "v(in)", "v(out)", "i(v1)"}
    np.testing.assert_allclose(binary.time, ascii_.time, rtol=1e-12)
    np.testing.assert_allclose(binary["out"], ascii_["out"], rtol=1e-9, atol=1e-12)
    value = np.interp(3e-9, binary.time, binary["out"])
    assert value == pytest.approx(1 - np.exp(-2), rel=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")


def test_garbled_ascii_fails():
    with pytest.raises(RawFileError, match="garbled"):
        read_raw(CASES / "edges_garbled.raw.txt")


def test_truncated_ascii_fails(tmp_path):
    lines = (CASES / "edges.raw.txt").read_text().splitlines(keepends=True)
    short = tmp_path / "short.raw"
    short.write_text("".join(lines[:-12]))
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(short)


def test_truncated_binary_fails(rc_step, tmp_path):
    data = (rc_step / "rc_step_binary.raw").read_bytes()
    short = tmp_path / "short.raw"
    short.write_bytes(data[:-100])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(short)


def test_garbled_binary_header_fails(rc_step, tmp_path):
    data = (rc_step / "rc_step_binary.raw").read_bytes()
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(b"No. Points:", b"No. Pints:", 1))
    with pytest.raises(RawFileError):
        read_raw(garbled)


def test_trailing_bytes_fail(rc_step, tmp_path):
    data = (rc_step / "rc_step_binary.raw").read_bytes()
    longer = tmp_path / "longer.raw"
    longer.write_bytes(data + b"\x00" * 16)
    with pytest.raises(RawFileError, match="unexpected bytes"):
        read_raw(longer)


def test_device_current_found_without_its_wrapper():
    waves = read_raw(CASES / "edges.raw.txt")
    current = waves["i(vddio)"]
    waves = type(waves)({"time": waves.time, "i(@m.x1.xm1.msky130_fd_pr__nfet_01v8[id])": current},
                        "time", waves.plotname, waves.path)
    assert waves["@m.x1.xm1.msky130_fd_pr__nfet_01v8[id]"] is current
    assert "@m.x1.xm2.msky130_fd_pr__nfet_01v8[id]" not in waves
