import argparse
import os
import sys
from dataclasses import dataclass, field

import numpy as np

from measure.raw import RawFileError, read_raw

TRANSISTOR_PREFIXES = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")
KIT_PREFIX = "sky130_fd_pr__"
GROUND = {"0", "gnd"}
PAIRS = ("vgs", "vgd", "vgb", "vds")
MAX_DEPTH = 64
LIMIT = 2.2


class NetlistError(Exception):
    """A netlist that cannot be flattened, or a raw file that lacks a needed node."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    cell: str = field(default="", compare=False)


@dataclass
class Worst:
    pair: str
    value: float
    device: str
    time: float


@dataclass
class StressReport:
    worst: Worst
    pairs: dict
    devices: dict = field(default_factory=dict)
    cells: dict = field(default_factory=dict)

    def above(self, limit):
        """Every device whose worst terminal voltage exceeds limit, largest first."""
        found = [worst for worst in self.devices.values() if worst.value > limit]
        return sorted(found, key=lambda worst: (-worst.value, worst.device))

    def by_block(self):
        """The worst device under each instance of a subcircuit, by instance path."""
        blocks = {}
        for worst in self.devices.values():
            block = worst.device.rpartition(".")[0] or "top"
            if block not in blocks or worst.value > blocks[block].value:
                blocks[block] = worst
        return dict(sorted(blocks.items()))

    def log_lines(self, limit):
        lines = [f"worst device {self.worst.device} in {self.cells.get(self.worst.device) or 'top'}, "
                 f"{self.worst.pair} {self.worst.value:.4f} V at {self.worst.time * 1e9:.3f} ns"]
        over = self.above(limit)
        lines.append(f"devices above {limit:g} V: {len(over)}")
        lines += [f"  over {worst.device} {worst.pair} {worst.value:.4f} V at {worst.time * 1e9:.3f} ns"
                  for worst in over]
        lines += [f"  block {block} ({self.cells.get(worst.device) or 'top'}) worst "
                  f"{worst.device.rpartition('.')[2]} {worst.pair} "
                  f"{worst.value:.4f} V at {worst.time * 1e9:.3f} ns"
                  for block, worst in self.by_block().items()]
        return lines


@dataclass
class _Subckt:
    name: str
    ports: list
    parent: object
    instances: list = field(default_factory=list)
    definitions: dict = field(default_factory=dict)


def _strip_comment(line):
    quote = None
    depth = 0
    for index, char in enumerate(line):
        if quote:
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
        elif char == "{":
            depth += 1
        elif char == "}":
            depth = max(depth - 1, 0)
        elif char in "$;" and depth == 0 and (index == 0 or line[index - 1] in " \t"):
            # a dollar that starts a word, such as $ROOT, is a variable, not a comment
            if char == "$" and index + 1 < len(line) and line[index + 1] not in " \t":
                continue
            return line[:index]
    return line


def _tokens(line):
    tokens = []
    current = ""
    quote = None
    depth = 0
    for char in line:
        if quote:
            current += char
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
            current += char
        elif char == "{":
            depth += 1
            current += char
        elif char == "}":
            depth = max(depth - 1, 0)
            current += char
        elif char in " \t" and depth == 0:
            if current:
                tokens.append(current)
                current = ""
        else:
            current += char
    if current:
        tokens.append(current)

    joined = []
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token == "=" and joined and index + 1 < len(tokens):
            joined[-1] += "=" + tokens[index + 1]
            index += 2
            continue
        if token.endswith("=") and index + 1 < len(tokens) and "=" not in token[:-1]:
            joined.append(token + tokens[index + 1])
            index += 2
            continue
        if token.startswith("=") and joined:
            joined[-1] += token
            index += 1
            continue
        joined.append(token)
        index += 1
    return joined


def _unquote(text):
    text = text.strip()
    if len(text) >= 2 and text[0] == text[-1] and text[0] in "'\"":
        return text[1:-1]
    return text


def _physical_lines(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from error


def _logical_lines(path, has_title, seen, section=None):
    """Yield joined, comment-free lines of a file and of the files it includes."""
    real = os.path.realpath(path)
    key = (real, section)
    if key in seen:
        return
    seen.add(key)
    lines = _physical_lines(path)
    if has_title and lines:
        lines = lines[1:]

    joined = []
    for raw_line in lines:
        stripped = raw_line.strip()
        if not stripped or stripped[0] == "*":
            continue
        if stripped[0] == "+":
            if joined:
                joined[-1] += " " + stripped[1:]
            continue
        joined.append(stripped)

    in_section = section is None
    in_control = False
    for line in joined:
        head = line.split(None, 1)[0].lower()
        if section is not None:
            if head == ".lib" and not in_section and len(line.split()) == 2:
                in_section = line.split()[1].lower() == section
                continue
            if head == ".endl":
                if in_section:
                    return
                continue
            if not in_section:
                continue
        if head == ".control":
            in_control = True
            continue
        if head == ".endc":
            in_control = False
            continue
        if in_control:
            continue
        if head == ".end":
            return
        if head[0] not in "xm." or head in (".model", ".param", ".option", ".options", ".meas",
                                          ".measure", ".save", ".print", ".ic", ".nodeset",
                                          ".temp", ".tran", ".op", ".dc", ".ac", ".noise"):
            continue
        line = _strip_comment(line)
        if head in (".include", ".inc", ".lib"):
            parts = line.split(None, 1)
            if len(parts) < 2:
                raise NetlistError(f"{path}: {head} without a file")
            argument = parts[1].strip()
            if head == ".lib":
                words = argument.rsplit(None, 1)
                if len(words) != 2:
                    continue
                target, wanted = _unquote(words[0]), words[1].lower()
            else:
                target, wanted = _unquote(argument), None
            yield from _logical_lines(_resolve(target, path), False, seen, wanted)
            continue
        yield line.lower()


def _resolve(target, including):
    # signoff gives a deck the project's root as $ROOT; outside signoff it is the working folder
    if target.startswith("$ROOT/"):
        target = os.path.join(os.environ.get("ROOT", os.getcwd()), target[len("$ROOT/"):])
    target = os.path.expanduser(target)
    if os.path.isabs(target):
        candidates = [target]
    else:
        candidates = [os.path.join(os.path.dirname(including), target), target]
    for candidate in candidates:
        if os.path.exists(candidate):
            return candidate
    raise NetlistError(f"{including}: included file {target} not found")


def _parse(deck, extra_files):
    top = _Subckt(name="", ports=[], parent=None)
    globals_ = set(GROUND)
    seen = set()
    sources = [(deck, True)] + [(path, False) for path in extra_files]
    for path, has_title in sources:
        scope = top
        for line in _logical_lines(path, has_title, seen):
            tokens = _tokens(line)
            head = tokens[0]
            if head == ".subckt":
                if len(tokens) < 2:
                    raise NetlistError(f"{path}: .subckt without a name")
                ports = []
                for token in tokens[2:]:
                    if "=" in token or token == "params:":
                        break
                    ports.append(token)
                child = _Subckt(name=tokens[1], ports=ports, parent=scope)
                scope.definitions[tokens[1]] = child
                scope = child
            elif head == ".ends":
                if scope is top:
                    raise NetlistError(f"{path}: .ends without .subckt")
                scope = scope.parent
            elif head == ".global":
                globals_.update(tokens[1:])
            elif head[0] == "x":
                words = [token for token in tokens[1:] if token != "params:"]
                positional = []
                for token in words:
                    if "=" in token:
                        break
                    positional.append(token)
                if not positional:
                    raise NetlistError(f"{path}: instance {head} names no subcircuit")
                scope.instances.append((head, positional[:-1], positional[-1]))
            elif head[0] == "m":
                if len(tokens) < 6:
                    raise NetlistError(f"{path}: transistor {head} has too few fields")
                if tokens[5].startswith(TRANSISTOR_PREFIXES):
                    scope.instances.append((head, tokens[1:5], tokens[5]))
        if scope is not top:
            raise NetlistError(f"{path}: .subckt {scope.name} has no .ends")
    return top, globals_


def _lookup(scope, name):
    while scope is not None:
        if name in scope.definitions:
            return scope.definitions[name]
        scope = scope.parent
    return None


def flatten(deck, extra_files=(), resistors=None):
    """Every kit transistor under the deck's top level, with nodes named as ngspice names them.

    The first line of deck is its title. extra_files are plain netlists (such as
    the cells.spice of a run folder) that are read after it, unless it includes them.
    A list given as resistors receives each kit poly resistor as (name, end, end).
    """
    top, globals_ = _parse(deck, extra_files)
    devices = []

    def node_name(node, prefix, mapping):
        if node in GROUND:
            return "0"
        if node in mapping:
            return mapping[node]
        if node in globals_:
            return node
        return prefix + node

    def expand(scope, prefix, mapping, depth, cell=""):
        if depth > MAX_DEPTH:
            raise NetlistError(f"hierarchy deeper than {MAX_DEPTH} at {prefix}")
        for name, nodes, model in scope.instances:
            nodes = [node_name(node, prefix, mapping) for node in nodes]
            full_name = prefix + name
            if model.startswith(TRANSISTOR_PREFIXES):
                if len(nodes) != 4:
                    raise NetlistError(f"{full_name}: {model} needs 4 nodes, has {len(nodes)}")
                devices.append(Device(full_name, model, *nodes, cell=cell))
                continue
            if model.startswith(KIT_PREFIX):
                if resistors is not None and "__res_" in model and len(nodes) >= 2:
                    resistors.append((full_name, nodes[0], nodes[1]))
                continue
            definition = _lookup(scope, model)
            if definition is None:
                raise NetlistError(f"{full_name}: subcircuit {model} is not defined")
            if len(definition.ports) != len(nodes):
                raise NetlistError(
                    f"{full_name}: {model} has {len(definition.ports)} ports, "
                    f"the instance gives {len(nodes)} nodes")
            expand(definition, full_name + ".", dict(zip(definition.ports, nodes)), depth + 1,
                   definition.name)

    expand(top, "", {}, 0)
    return devices


def run_files(path):
    """The deck and cell netlist of a signoff run folder, or a deck file alone."""
    if os.path.isdir(path):
        deck = os.path.join(path, "run.sp")
        cells = os.path.join(path, "cells.spice")
        if not os.path.exists(deck):
            raise NetlistError(f"{path} holds no run.sp")
        return deck, [cells] if os.path.exists(cells) else []
    return path, []


def needed_nodes(devices):
    nodes = set()
    for device in devices:
        nodes.update((device.drain, device.gate, device.source, device.bulk))
    nodes.discard("0")
    return sorted(nodes)


def stress(devices, waves):
    """Largest |Vgs|, |Vgd|, |Vgb| and |Vds| of all devices over the whole record."""
    if not devices:
        raise NetlistError("no kit transistors to check")
    missing = [node for node in needed_nodes(devices) if node not in waves]
    if missing:
        shown = ", ".join(missing[:10])
        more = f" and {len(missing) - 10} more" if len(missing) > 10 else ""
        raise NetlistError(f"raw file {waves.path} lacks node(s) {shown}{more}")

    time = waves.time
    zero = np.zeros_like(time)
    cache = {}

    def voltage(node):
        if node == "0":
            return zero
        if node not in cache:
            cache[node] = np.asarray(waves[node], dtype=float)
        return cache[node]

    pairs = {pair: Worst(pair, -1.0, "", 0.0) for pair in PAIRS}
    per_device = {}
    for device in devices:
        drain, gate, source, bulk = (voltage(node) for node in
                                     (device.drain, device.gate, device.source, device.bulk))
        for pair, difference in (("vgs", gate - source), ("vgd", gate - drain),
                                 ("vgb", gate - bulk), ("vds", drain - source)):
            magnitude = np.abs(difference)
            index = int(np.argmax(magnitude))
            found = Worst(pair, float(magnitude[index]), device.name, float(time[index]))
            if found.value > pairs[pair].value:
                pairs[pair] = found
            if device.name not in per_device or found.value > per_device[device.name].value:
                per_device[device.name] = found

    worst = pairs[PAIRS[0]]
    for pair in PAIRS[1:]:
        if pairs[pair].value > worst.value:
            worst = pairs[pair]
    return StressReport(worst=worst, pairs=pairs, devices=per_device,
                        cells={device.name: device.cell for device in devices})


def stress_of_run(run, raw_path):
    deck, extra = run_files(run)
    return stress(flatten(deck, extra), read_raw(raw_path))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.stress",
        description="Print the largest terminal voltage of any kit transistor in a run.")
    parser.add_argument("run", help="signoff run folder (run.sp and cells.spice) or a deck")
    parser.add_argument("raw", help="ngspice raw file of that run")
    parser.add_argument("--name", default="stress", help="figure name to print (default: stress)")
    parser.add_argument("--limit", type=float, default=LIMIT,
                        help=f"list every device above this voltage (default: {LIMIT:g})")
    arguments = parser.parse_args(argv)
    try:
        report = stress_of_run(arguments.run, arguments.raw)
    except (NetlistError, RawFileError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.name} = {report.worst.value:.6g}")
    for pair in PAIRS:
        print(f"{arguments.name}_{pair} = {report.pairs[pair].value:.6g}")
    for line in report.log_lines(arguments.limit):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())


def output_switches(devices, pad, resistors=()):
    """Switched devices of the stacks on pad, as (pull-up, pull-down) lists.

    A cascode has a channel terminal on pad, or on a node that a resistor of resistors
    joins to pad; its switch is a device of the same type whose channel meets the
    cascode's other terminal, away from pad. Keepers on the middle node are of the
    other type and are left out.
    """
    def kind(device):
        return "p" if "pfet" in device.model else "n"

    outputs = {pad}
    for _, first, second in resistors:
        if pad in (first, second):
            outputs.add(second if first == pad else first)
    pull_up, pull_down = [], []
    for cascode in devices:
        ends = (cascode.drain, cascode.source)
        if not outputs.intersection(ends):
            continue
        middle = cascode.source if cascode.drain in outputs else cascode.drain
        if middle == "0" or middle in outputs:
            continue
        for device in devices:
            if device is cascode or kind(device) != kind(cascode):
                continue
            side = pull_up if kind(device) == "p" else pull_down
            if (middle in (device.drain, device.source) and not outputs.intersection((device.drain, device.source))
                    and device not in side):
                side.append(device)
    return pull_up, pull_down


def current_probe(device):
    """ngspice name of the drain current of a kit transistor instanced as a subcircuit."""
    return f"@m.{device.name}.m{device.model}[id]"
