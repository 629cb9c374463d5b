import json
from pathlib import Path

import pytest

from tb.fit_rings import fit
from tb.samples import RingModel, build, class_ends, write
from tb.table import VDD_BOUNDARIES, VDDIO_BOUNDARIES, decode_class, read_table

ROOT = Path(__file__).parent.parent
RTL = ROOT / "rtl" / "controller.sv"
MODEL = ROOT / "tb" / "ring_counts.json"


@pytest.fixture(scope="module")
def table():
    return read_table(RTL)


@pytest.fixture(scope="module")
def samples(table):
    return build(table, RingModel(MODEL))


def test_model_meets_its_runs():
    model = RingModel(MODEL)
    assert model.counts("tt", 1.62, 0.0) == pytest.approx((103.44, 95.634), abs=0.01)
    assert model.counts("sf", 1.98, 70.0) == pytest.approx((146.11, 109.98), abs=0.01)
    assert model.counts("fs", 1.62, 70.0) == pytest.approx((83.915, 97.673), abs=0.01)


def test_fit_known_answer():
    runs = []
    for process in ("tt", "ss", "ff", "sf", "fs"):
        for vdd in (1.62, 1.98):
            for temp in (0.0, 70.0):
                x, y = (vdd - 1.8) / 0.18, (temp - 35) / 35
                runs.append({"process": process, "vdd": vdd, "temp": temp,
                             "count_n": 100 + 20 * x - 4 * y + x * y, "count_p": 90 - 3 * y})
    coefficients = fit(runs)
    assert coefficients["ff"]["count_n"] == pytest.approx([100, 20, -4, 1], abs=1e-3)
    assert coefficients["sf"]["count_p"] == pytest.approx([90, 0, -3, 0], abs=1e-3)


def test_fit_needs_both_ends():
    runs = [{"process": process, "vdd": 1.62, "temp": temp, "count_n": 100, "count_p": 90}
            for process in ("tt", "ss", "ff", "sf", "fs") for temp in (0.0, 70.0, 25.0, 50.0)]
    with pytest.raises(ValueError):
        fit(runs)


def test_garbled_model_fails(tmp_path):
    document = json.loads(MODEL.read_text())
    del document["coefficients"]["sf"]
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(document))
    with pytest.raises(ValueError):
        RingModel(broken)
    (tmp_path / "cut.json").write_text(MODEL.read_text()[:300])
    with pytest.raises(ValueError):
        RingModel(tmp_path / "cut.json")
    with pytest.raises(OSError):
        RingModel(tmp_path / "absent.json")


def test_fixed_seed(table, samples, tmp_path):
    again = build(table, RingModel(MODEL))
    assert [sample.line() for sample in samples] == [sample.line() for sample in again]
    write(samples, tmp_path / "samples.txt")
    lines = (tmp_path / "samples.txt").read_text().splitlines()
    assert int(lines[0]) == len(samples) == len(lines) - 1
    assert all(len(line.split()) == 13 for line in lines[1:])


def test_expected_codes(table, samples):
    for sample in samples:
        assert 1 <= sample.ncode <= 7 and 1 <= sample.pcode <= 7
        vdd_class = decode_class(*sample.second)
        assert sample.ncode == table.ncode(sample.count_n, vdd_class)


def test_class_ends_present(samples):
    assert class_ends(VDDIO_BOUNDARIES, (3.0, 3.6)) == [3.0, 3.139, 3.14, 3.449, 3.45, 3.6]
    assert class_ends(VDD_BOUNDARIES, (1.62, 1.98)) == [1.62, 1.739, 1.74, 1.859, 1.86, 1.98]
    ends = {(sample.vddio, sample.vdd) for sample in samples if sample.kind == "class_end"}
    assert len(ends) == 36
    pairs = {(sample.first, sample.second) for sample in samples if sample.kind == "class_end"}
    assert {(1, 1), (0, 1), (0, 0)} == {first for first, _ in pairs} == {second for _, second in pairs}


def test_both_sides_of_every_threshold(table, samples):
    for vdd_class, row in table.n_rows.items():
        counts = {sample.count_n for sample in samples
                  if sample.kind == "threshold_n" and decode_class(*sample.second) == vdd_class}
        for threshold in row:
            if 1 <= threshold <= 254:
                assert {threshold - 1, threshold} <= counts
    for cell, row in table.p_rows.items():
        metrics = {table.metric(sample.count_n, sample.count_p) for sample in samples
                   if sample.kind == "threshold_p" and (decode_class(*sample.first), decode_class(*sample.second)) == cell}
        for threshold in row:
            if 1 <= threshold <= 254:
                assert {threshold - 1, threshold} <= metrics


def test_every_reset_phase(samples):
    assert {sample.interrupt for sample in samples} == {0, 1, 2, 3, 4}
    assert any(sample.first == (1, 0) for sample in samples)
    assert any(sample.second == (1, 0) for sample in samples)
