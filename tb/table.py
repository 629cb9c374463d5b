import re

from benches.code_table import code_from_count, skew_metric

CLASS_NAMES = ("low", "nominal", "high")
VDDIO_BOUNDARIES = (3.14, 3.45)
VDD_BOUNDARIES = (1.74, 1.86)

VECTOR = re.compile(r"localparam\s+logic\s*\[(\d+):0\]\s*(\w+)\s*=\s*\{(.*?)\};", re.S)
ROW = re.compile(r"^\s*\{([^{}]*)\},?\s*//\s*(.+?)\s*$")
VALUE = re.compile(r"^8'd(\d+)$")
WEIGHT = re.compile(r"localparam\s+int\s+SKEW_WEIGHT\s*=\s*(\d+)\s*;")


class TableError(ValueError):
    pass


class CodeTable:
    """The controller's thresholds, keyed by the class names in the comment of each row."""

    def __init__(self, n_rows, p_rows, weight):
        self.n_rows = n_rows
        self.p_rows = p_rows
        self.weight = weight

    def ncode(self, count_n, vdd_class):
        return code_from_count(saturate(count_n), self.n_rows[vdd_class])

    def pcode(self, count_n, count_p, vddio_class, vdd_class):
        metric = skew_metric(saturate(count_p), saturate(count_n), self.weight)
        return code_from_count(metric, self.p_rows[(vddio_class, vdd_class)])

    def metric(self, count_n, count_p):
        return skew_metric(saturate(count_p), saturate(count_n), self.weight)


def saturate(count):
    return min(int(count), 255)


def class_index(name):
    if name not in CLASS_NAMES:
        raise TableError(f"unknown class {name!r}")
    return CLASS_NAMES.index(name)


def parse_rows(name, width, body):
    rows = {}
    lines = [line for line in body.splitlines() if line.strip()]
    for line in lines:
        match = ROW.match(line)
        if not match:
            raise TableError(f"{name}: unreadable row {line.strip()!r}")
        items = [item.strip() for item in match.group(1).split(",")]
        values = []
        for item in items:
            value = VALUE.match(item)
            if not value or int(value.group(1)) > 255:
                raise TableError(f"{name}: {item!r} is no 8-bit threshold")
            values.append(int(value.group(1)))
        if len(values) != 6:
            raise TableError(f"{name}: row {match.group(2)!r} has {len(values)} thresholds, not 6")
        label = match.group(2)
        if label in rows:
            raise TableError(f"{name}: row {label!r} twice")
        rows[label] = values
    if 48 * len(rows) != width + 1:
        raise TableError(f"{name}: {len(rows)} rows in a {width + 1}-bit vector")
    return rows


def read_table(path):
    text = open(path).read()
    vectors = {match.group(2): (int(match.group(1)), match.group(3)) for match in VECTOR.finditer(text)}
    for name in ("N_THRESHOLDS", "P_THRESHOLDS"):
        if name not in vectors:
            raise TableError(f"{path}: no {name}")
    weight = WEIGHT.search(text)
    if not weight:
        raise TableError(f"{path}: no SKEW_WEIGHT")

    n_rows = {}
    for label, values in parse_rows("N_THRESHOLDS", *vectors["N_THRESHOLDS"]).items():
        words = label.split()
        if len(words) != 2 or words[0] != "vdd":
            raise TableError(f"N_THRESHOLDS: row label {label!r}")
        n_rows[class_index(words[1])] = values

    p_rows = {}
    for label, values in parse_rows("P_THRESHOLDS", *vectors["P_THRESHOLDS"]).items():
        parts = [part.split() for part in label.split(",")]
        if len(parts) != 2 or parts[0][:1] != ["vddio"] or parts[1][:1] != ["vdd"] or len(parts[0]) != 2 or len(parts[1]) != 2:
            raise TableError(f"P_THRESHOLDS: row label {label!r}")
        p_rows[(class_index(parts[0][1]), class_index(parts[1][1]))] = values

    if sorted(n_rows) != [0, 1, 2]:
        raise TableError("N_THRESHOLDS: a vdd class is missing")
    if sorted(p_rows) != [(vddio, vdd) for vddio in range(3) for vdd in range(3)]:
        raise TableError("P_THRESHOLDS: a class pair is missing")
    return CodeTable(n_rows, p_rows, int(weight.group(1)))


def decode_class(high, low):
    """Comparator pair as the controller reads it; the impossible 10 is nominal."""
    return {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 1}[(int(high), int(low))]


def comparator_bits(value, boundaries):
    """(above_high_boundary, above_low_boundary) for a supply; a value on a boundary reads above it."""
    low, high = boundaries
    return int(value >= high), int(value >= low)
