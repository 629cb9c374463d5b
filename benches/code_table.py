import argparse
import itertools
import math
import re
import sys

import numpy as np

# (lowest, aim, highest) slew of each edge in V/ns; the fall aims higher, because its delay
# budget needs at least 0.7 V/ns at slow NMOS and low VDD
WINDOWS = {"rise": (0.6, 0.8, 1.0), "fall": (0.7, 0.84, 1.0)}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
VDD_BOUNDARIES = (1.74, 1.86)
VDDIO_BOUNDARIES = (3.14, 3.45)
LINE = re.compile(r"^(\w+) (\w+)((?: \w+=[-\d.e]+)*): (.*)$")


def read_runs(paths):
    """{(bench, process, conditions): {figure: value}} from signoff sim output."""
    runs = {}
    for path in paths:
        with open(path) as handle:
            for line in handle:
                match = LINE.match(line.strip())
                if not match:
                    continue
                bench, process, conditions, figures = match.groups()
                where = dict(item.split("=") for item in conditions.split())
                where = tuple(sorted((key, float(value)) for key, value in where.items()))
                values = {}
                for item in figures.split(", "):
                    if "=" in item:
                        name, value = item.split("=", 1)
                        try:
                            values[name] = float(value.split("..")[0])
                        except ValueError:
                            pass
                runs.setdefault((bench, process, where), {}).update(values)
    return runs


def condition(where, *keys):
    table = dict(where)
    return tuple(table[key] for key in keys)


def class_of(value, boundaries):
    """Every class that a reading at value can give; a boundary reads as either side."""
    low, high = boundaries
    classes = set()
    if value <= low + 1e-6:
        classes.add(0)
    if low - 1e-6 <= value <= high + 1e-6:
        classes.add(1)
    if value >= high - 1e-6:
        classes.add(2)
    return sorted(classes)


class SlewModel:
    """log slew = log(code * unit) + a + b log(code * unit) + c log(code) + d vddio + e temp,
    per edge, because the unit current is taken at mid-rail and the edge spans 20 to 80%."""

    def __init__(self, samples):
        rows = np.array([self.features(code, unit, vddio, temp) for code, unit, vddio, temp, _ in samples])
        target = np.array([math.log(slew) - math.log(code * unit) for code, unit, _, _, slew in samples])
        self.weights, *_ = np.linalg.lstsq(rows, target, rcond=None)
        fitted = rows @ self.weights
        self.error = float(np.max(np.abs(np.exp(target - fitted) - 1)))

    @staticmethod
    def features(code, unit, vddio, temp):
        return [1.0, math.log(code * unit), math.log(code), vddio, temp / 100]

    def slew(self, code, unit, vddio, temp):
        drive = code * unit
        return drive * math.exp(float(np.dot(self.weights, self.features(code, unit, vddio, temp))))


def log_window(edge):
    low, aim, high = WINDOWS[edge]
    return math.log(low / aim), math.log(high / aim)


def cost(error, window=log_window("rise")):
    """A miss of the edge's window costs far more than any distance from its aim."""
    low, high = window
    excess = max(0.0, error - high) + max(0.0, low - error)
    return 100.0 * excess * excess + error * error


def fit_thresholds(points, window=log_window("rise")):
    """Six ascending thresholds for code = 1 + #{t > metric}, and the summed cost.

    points are (metric, errors) with errors[k - 1] the log error of code k. Codes are
    assigned non-increasing in the metric by dynamic programming at the least summed cost,
    and each threshold is put midway between the last metric of a code and the first of the
    next lower code. Codes that no point needs are never given.
    """
    points = sorted(points, key=lambda point: point[0])
    total = [[0.0] * 7 for _ in points]
    choice = [[0] * 7 for _ in points]
    for index, (_, errors) in enumerate(points):
        for code in range(7):
            if index == 0:
                previous, best = 0.0, code
            else:
                best = min(range(code, 7), key=lambda other: total[index - 1][other])
                previous = total[index - 1][best]
            total[index][code] = cost(errors[code], window) + previous
            choice[index][code] = best
    code = min(range(7), key=lambda other: total[-1][other])
    summed = total[-1][code]
    codes = [0] * len(points)
    for index in range(len(points) - 1, -1, -1):
        codes[index] = code
        code = choice[index][code]
    thresholds = []
    for boundary in range(1, 7):
        above = [metric for (metric, _), code in zip(points, codes) if code <= boundary - 1]
        below = [metric for (metric, _), code in zip(points, codes) if code >= boundary]
        if not below:
            thresholds.append(0)
        elif not above:
            thresholds.append(255)
        else:
            thresholds.append(int(math.floor((max(below) + min(above)) / 2)) + 1)
    return sorted(thresholds), summed


def skew_metric(count_p, count_n, weight):
    """count_p corrected by the P/N skew, in the controller's integer arithmetic."""
    return max(0, min(255, count_p + (((count_p - count_n) * weight) >> 4)))


def code_from_count(count, thresholds):
    return 1 + sum(1 for threshold in thresholds if threshold > count)


def read_table(path):
    """The thresholds and weight printed by an earlier run of this script."""
    text = open(path).read()
    vector = re.compile(r"\{((?:8'd\d+, ){5}8'd\d+)\},?  // (vddio class (\d), )?vdd class (\d)")
    n_thresholds, p_thresholds = {}, {}
    for match in vector.finditer(text):
        values = sorted(int(item[3:]) for item in match.group(1).split(", "))
        if match.group(3) is None:
            n_thresholds[int(match.group(4))] = values
        else:
            p_thresholds[(int(match.group(3)), int(match.group(4)))] = values
    weight = int(re.search(r"SKEW_WEIGHT = (\d+);", text).group(1))
    return n_thresholds, weight, p_thresholds


def rtl_vector(thresholds):
    return "{" + ", ".join(f"8'd{value}" for value in reversed(thresholds)) + "}"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("logs", nargs="+", help="signoff sim output files")
    parser.add_argument("--verify", action="store_true", help="judge ctl_slew runs at the chosen codes")
    parser.add_argument("--todo", help="write the ctl_slew runs still needed to this file")
    parser.add_argument("--table", help="judge the table printed in this earlier output instead of fitting one")
    arguments = parser.parse_args(argv)
    runs = read_runs(arguments.logs)

    counts = {}
    units = {}
    slews = {}
    for (bench, process, where), values in runs.items():
        if bench == "det_count":
            counts[(process,) + condition(where, "vdd", "temp")] = (values["count_n"], values["count_p"])
        elif bench == "core_unit":
            units[(process,) + condition(where, "vdd", "vddio", "temp")] = (values["unit_pull_down"], values["unit_pull_up"])
        elif bench == "ctl_slew" and "slew_rise" in values:
            key = (process,) + condition(where, "vdd", "vddio", "temp", "code")
            slews[key] = (values["slew_rise"], values["slew_fall"])

    rise_samples, fall_samples = [], []
    for (process, vdd, vddio, temp, code), (rise, fall) in slews.items():
        if (process, vdd, vddio, temp) in units:
            down, up = units[(process, vdd, vddio, temp)]
            rise_samples.append((code, up, vddio, temp, rise))
            fall_samples.append((code, down, vddio, temp, fall))
    rise_model, fall_model = SlewModel(rise_samples), SlewModel(fall_samples)
    print(f"# slew model from {len(rise_samples)} ctl_slew runs: rise within {100 * rise_model.error:.1f}%, "
          f"fall within {100 * fall_model.error:.1f}%")

    conditions = sorted(key for key in units if key[0:2] + key[3:4] in counts)

    def log_errors(model, unit, vddio, temp, edge):
        aim = WINDOWS[edge][1]
        return [math.log(model.slew(code, unit, vddio, temp) / aim) for code in range(1, 8)]

    n_points = {vdd_class: [] for vdd_class in range(3)}
    for process, vdd, vddio, temp in conditions:
        count_n, _ = counts[(process, vdd, temp)]
        errors = log_errors(fall_model, units[(process, vdd, vddio, temp)][0], vddio, temp, "fall")
        for vdd_class in class_of(vdd, VDD_BOUNDARIES):
            n_points[vdd_class].append((int(count_n), errors))
    n_thresholds = {vdd_class: fit_thresholds(points, log_window("fall"))[0] for vdd_class, points in n_points.items()}

    best = None
    for weight in range(0, 65, 2):
        cells = {cell: [] for cell in itertools.product(range(3), range(3))}
        for process, vdd, vddio, temp in conditions:
            count_n, count_p = counts[(process, vdd, temp)]
            metric = skew_metric(int(count_p), int(count_n), weight)
            errors = log_errors(rise_model, units[(process, vdd, vddio, temp)][1], vddio, temp, "rise")
            for vddio_class in class_of(vddio, VDDIO_BOUNDARIES):
                for vdd_class in class_of(vdd, VDD_BOUNDARIES):
                    cells[(vddio_class, vdd_class)].append((metric, errors))
        fitted = {cell: fit_thresholds(points)[0] for cell, points in cells.items()}
        error = 0.0
        for cell, points in cells.items():
            for metric, errors in points:
                error += cost(errors[code_from_count(metric, fitted[cell]) - 1])
        if best is None or error < best[0]:
            best = (error, weight, fitted)
    _, skew_weight, p_thresholds = best
    if arguments.table:
        n_thresholds, skew_weight, p_thresholds = read_table(arguments.table)

    print("localparam logic [143:0] N_THRESHOLDS = {")
    for vdd_class in (2, 1, 0):
        end = "," if vdd_class else ""
        print(f"    {rtl_vector(n_thresholds[vdd_class])}{end}  // vdd class {vdd_class}")
    print("};")
    print(f"localparam int SKEW_WEIGHT = {skew_weight};")
    print("localparam logic [431:0] P_THRESHOLDS = {")
    cells = sorted(p_thresholds, reverse=True)
    for index, cell in enumerate(cells):
        end = "," if index < len(cells) - 1 else ""
        print(f"    {rtl_vector(p_thresholds[cell])}{end}  // vddio class {cell[0]}, vdd class {cell[1]}")
    print("};")

    worst = {"rise": (9, None, 0, None), "fall": (9, None, 0, None)}
    todo = {}
    rows = []
    for process, vdd, vddio, temp in conditions:
        count_n, count_p = counts[(process, vdd, temp)]
        down, up = units[(process, vdd, vddio, temp)]
        metric = skew_metric(int(count_p), int(count_n), skew_weight)
        for vddio_class in class_of(vddio, VDDIO_BOUNDARIES):
            for vdd_class in class_of(vdd, VDD_BOUNDARIES):
                ncode = code_from_count(int(count_n), n_thresholds[vdd_class])
                pcode = code_from_count(metric, p_thresholds[(vddio_class, vdd_class)])
                for edge, code, unit, model in (("rise", pcode, up, rise_model), ("fall", ncode, down, fall_model)):
                    key = (process, vdd, vddio, temp, float(code))
                    if key in slews:
                        value, source = slews[key][0 if edge == "rise" else 1], "run"
                    else:
                        value, source = model.slew(code, unit, vddio, temp), "model"
                        todo[key] = min(todo.get(key, 9.0), abs(math.log(value / WINDOWS[edge][1])))
                    rows.append((process, vdd, vddio, temp, vddio_class, vdd_class, edge, code, value, source))
                    low, low_at, high, high_at = worst[edge]
                    if value < low:
                        low, low_at = value, rows[-1]
                    if value > high:
                        high, high_at = value, rows[-1]
                    worst[edge] = (low, low_at, high, high_at)

    misses = [row for row in rows if not WINDOWS[row[6]][0] <= row[8] <= WINDOWS[row[6]][2]]
    for edge in ("rise", "fall"):
        low, low_at, high, high_at = worst[edge]
        print(f"# slew_{edge}: {low:.3f} to {high:.3f} V/ns")
        print(f"#   lowest  {low_at}")
        print(f"#   highest {high_at}")
    windows = ", ".join(f"{edge} {low} to {high} V/ns" for edge, (low, _, high) in WINDOWS.items())
    print(f"# {len(rows)} edge cases, {len(misses)} outside their windows ({windows}), "
          f"{sum(1 for row in rows if row[9] == 'model')} from the model")
    for row in misses:
        print("#   miss", row)
    if arguments.todo:
        with open(arguments.todo, "w") as handle:
            for (process, vdd, vddio, temp, code), distance in sorted(todo.items(), key=lambda item: -item[1]):
                handle.write(f"{process} {vdd} {vddio} {temp:g} {code:g} {distance:.3f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
