"""Merge the fingers of Magic's flat extraction back into one device per schematic device.

Magic writes one device a finger, which would triple the driver bench's run time. Parallel
fingers of one model, length and set of nets become one device with the widths, junction areas
and perimeters summed and nf set to their count; like MIM capacitors in parallel become one
with m set to their count. Dummies (drain, gate and source on one net) are dropped. Every
wiring capacitance that Magic found is kept as it is.
"""

import argparse
import re
import sys
from collections import defaultdict

PORTS = "DIN OE NCODE0 NCODE1 NCODE2 PCODE0 PCODE1 PCODE2 VN VP VPS PAD VDD VDDIO VSS".split()
SUMMED = ("w", "ad", "as", "pd", "ps")


def logical_lines(path):
    lines = []
    for line in open(path):
        line = line.rstrip("\n")
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        raise ValueError(f"cannot read the number {text}")
    return float(match[1]) * scale.get(match[2], 1.0)


def read_layout(path, top):
    devices, capacitors, inside = [], [], False
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == top
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("x"):
            count = 2 if "cap_mim" in line else 4
            values = dict(word.split("=", 1) for word in words[count + 2:])
            devices.append({"nets": words[1:count + 1], "model": words[count + 1],
                            **{key.lower(): number(value) for key, value in values.items()}})
        elif keyword.startswith("c"):
            capacitors.append((words[1], words[2], number(words[3])))
    if not devices:
        raise SystemExit(f"no devices in the subcircuit {top} of {path}")
    return devices, capacitors


def schematic_names(path, top):
    """{device key: flat schematic name}, for the devices that one key names alone."""
    cells, current = {}, None
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = cells.setdefault(words[1].lower(), {"ports": [w for w in words[2:] if "=" not in w], "lines": []})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
    names = defaultdict(list)
    for words in cells[top.lower()]["lines"]:
        if not words[0].lower().startswith("x"):
            continue
        nets, cell = words[1:-1], words[-1].lower()
        if cell not in cells:
            continue
        ports = dict(zip(cells[cell]["ports"], nets))
        for inner in cells[cell]["lines"]:
            if not inner[0].lower().startswith("x"):
                continue
            count = 2 if "cap_mim" in " ".join(inner) else 4
            flat = [ports.get(net, f"{words[0]}_{net}") for net in inner[1:count + 1]]
            values = {key.lower(): value for key, value in (word.split("=", 1) for word in inner[count + 2:] if "=" in word)}
            names[key_of(flat, inner[count + 1], number(values["l"]), number(values.get("w", "0")))].append(f"{words[0]}_{inner[0]}")
    return {key: found[0] for key, found in names.items() if len(found) == 1}


def key_of(nets, model, length, width=0.0):
    """Fingers in parallel share a key; a capacitor keeps its plates in order and its size."""
    if len(nets) == 2:
        return (model.lower(), round(length, 4), round(width, 4), *(net.lower() for net in nets))
    drain, gate, source, body = (net.lower() for net in nets)
    return (model.lower(), round(length, 4), gate, body, frozenset((drain, source)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("layout", help="Magic's flat netlist")
    parser.add_argument("schematic", help="the schematic netlist of driver_core and its cells")
    parser.add_argument("output", help="the merged netlist")
    parser.add_argument("--top", default="driver_core_flat", help="Magic's subcircuit")
    parser.add_argument("--devices-only", help="also write the merged devices alone, for netgen")
    arguments = parser.parse_args(argv)

    devices, capacitors = read_layout(arguments.layout, arguments.top)
    names = schematic_names(arguments.schematic, "driver_core")
    groups, order = defaultdict(list), []
    dropped = 0
    for one in devices:
        if len(one["nets"]) == 4 and len(set(one["nets"][:3])) == 1:
            dropped += 1
            continue
        key = key_of(one["nets"], one["model"], one["l"], one.get("w", 0.0))
        if key not in groups:
            order.append(key)
        groups[key].append(one)

    lines = []
    for n, key in enumerate(order):
        fingers = groups[key]
        first = fingers[0]
        total = {field: sum(one.get(field, 0.0) for one in fingers) for field in SUMMED}
        name = "X" + names.get(key, f"m{n}")
        if len(first["nets"]) == 2:
            lines.append(f"{name} {' '.join(first['nets'])} {first['model']} w={first['w']:.6g} l={first['l']:.6g} m={len(fingers)}")
            continue
        lines.append(f"{name} {' '.join(first['nets'])} {first['model']} w={total['w']:.6g} l={first['l']:.6g} nf={len(fingers)} "
                     f"ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g}")
    wiring = [f"C{n} {a} {b} {farads:.6g}" for n, (a, b, farads) in enumerate(capacitors) if a != b and farads > 0]

    header = [f"* driver_core, extracted by Magic (capacitance only), {len(devices)} fingers merged into {len(lines)} devices",
              f"* {dropped} dummy fingers dropped; {sum(c for *_, c in capacitors) * 1e15:.1f} fF of wiring"]
    with open(arguments.output, "w") as out:
        out.write("\n".join([*header, f".subckt driver_core {' '.join(PORTS)}", *lines, *wiring, ".ends driver_core", ""]))
    if arguments.devices_only:
        with open(arguments.devices_only, "w") as out:
            out.write("\n".join([f".subckt driver_core {' '.join(PORTS)}", *lines, ".ends driver_core", ""]))
    print(f"{len(devices)} fingers, {dropped} of them dummies, merged into {len(lines)} devices; "
          f"{len(wiring)} capacitors, {sum(c for *_, c in capacitors) * 1e15:.1f} fF", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
