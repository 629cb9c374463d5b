from pathlib import Path

import pytest

from tb.table import TableError, comparator_bits, decode_class, read_table, VDD_BOUNDARIES, VDDIO_BOUNDARIES

ROOT = Path(__file__).parent.parent
RTL = ROOT / "rtl" / "controller.sv"

SMALL = """
    localparam logic [143:0] N_THRESHOLDS = {
        {8'd255, 8'd200, 8'd150, 8'd100, 8'd0, 8'd0},   // vdd high
        {8'd255, 8'd255, 8'd140, 8'd90, 8'd0, 8'd0},    // vdd nominal
        {8'd255, 8'd255, 8'd130, 8'd80, 8'd60, 8'd0}    // vdd low
    };
    localparam int SKEW_WEIGHT = 20;
    localparam logic [431:0] P_THRESHOLDS = {
        ROWS
    };
"""


def small_rtl(tmp_path, rows=None, text=SMALL):
    if rows is None:
        rows = [f"{{8'd255, 8'd255, 8'd255, 8'd{100 + 10 * (3 * vddio + vdd)}, 8'd50, 8'd0}},  // vddio {names[vddio]}, vdd {names[vdd]}"
                for vddio in range(3) for vdd in range(3)]
    path = tmp_path / "controller.sv"
    path.write_text(text.replace("ROWS", "\n        ".join(rows)))
    return path


names = ("low", "nominal", "high")


def test_project_table_known_answer():
    table = read_table(RTL)
    assert table.weight == 16

    # 130 + floor(30 * 16 / 16) = 160, above the nominal row's 128 and under its 255s
    assert table.metric(100, 130) == 160
    assert table.pcode(100, 130, 1, 1) == 5
    assert table.metric(130, 100) == 70
    assert table.pcode(130, 100, 1, 1) == 7

    # 156 and 127 lie above 120 in the nominal row, 113 not in the high one
    assert table.ncode(120, 1) == 5
    assert table.ncode(120, 2) == 4
    assert table.ncode(97, 2) == 5
    assert table.ncode(83, 0) == 6


def test_rows_follow_their_labels(tmp_path):
    rows = [f"{{8'd255, 8'd255, 8'd255, 8'd{100 + 10 * (3 * vddio + vdd)}, 8'd50, 8'd0}},  // vddio {names[vddio]}, vdd {names[vdd]}"
            for vddio in range(3) for vdd in range(3)]
    table = read_table(small_rtl(tmp_path, list(reversed(rows))))
    assert table.p_rows[(2, 0)] == [255, 255, 255, 160, 50, 0]
    assert table.p_rows[(0, 2)] == [255, 255, 255, 120, 50, 0]
    assert table.n_rows[2] == [255, 200, 150, 100, 0, 0]

    # metric 100 + floor(20 * 20 / 16) = 125: under 160, over 120
    assert table.pcode(80, 100, 2, 0) == 5
    assert table.pcode(80, 100, 0, 2) == 4


def test_saturation_and_clamps():
    table = read_table(RTL)
    assert table.metric(20, 250) == 255
    assert table.metric(250, 20) == 0
    assert table.metric(300, 150) == table.metric(255, 150)
    assert table.ncode(300, 1) == table.ncode(255, 1)


def test_missing_row_fails(tmp_path):
    rows = [f"{{8'd255, 8'd255, 8'd255, 8'd100, 8'd50, 8'd0}},  // vddio {names[vddio]}, vdd {names[vdd]}"
            for vddio in range(3) for vdd in range(3)][:-1]
    with pytest.raises(TableError):
        read_table(small_rtl(tmp_path, rows))


@pytest.mark.parametrize("damage", [
    ("8'd255, 8'd255, 8'd130, 8'd80, 8'd60, 8'd0}    // vdd low", "8'd255, 8'd130, 8'd80, 8'd60, 8'd0}    // vdd low"),
    ("8'd130", "8'd300"),
    ("8'd130", "8'hff"),
    ("// vdd low", "// vdd medium"),
    ("// vdd low", ""),
    ("localparam int SKEW_WEIGHT = 20;", ""),
])
def test_garbled_table_fails(tmp_path, damage):
    text = SMALL.replace(*damage)
    with pytest.raises(TableError):
        read_table(small_rtl(tmp_path, text=text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_table(tmp_path / "absent.sv")


def test_class_decoding():
    assert decode_class(0, 0) == 0
    assert decode_class(0, 1) == 1
    assert decode_class(1, 1) == 2
    assert decode_class(1, 0) == 1
    assert comparator_bits(3.139, VDDIO_BOUNDARIES) == (0, 0)
    assert comparator_bits(3.14, VDDIO_BOUNDARIES) == (0, 1)
    assert comparator_bits(3.45, VDDIO_BOUNDARIES) == (1, 1)
    assert comparator_bits(1.739, VDD_BOUNDARIES) == (0, 0)
    assert comparator_bits(1.86, VDD_BOUNDARIES) == (1, 1)
