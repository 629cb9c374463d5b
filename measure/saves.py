import argparse
import sys

from measure.stress import NetlistError, current_probe, flatten, needed_nodes, output_switches, run_files


def save_nodes(deck, extra_files=(), extra_nodes=(), currents_on=None):
    """Nodes that the stress check needs, then the extra nodes, each once.

    With currents_on naming a pad node, the drain currents of the output stacks'
    switches on it come last, as @m...[id] probes.
    """
    resistors = []
    devices = flatten(deck, extra_files, resistors)
    nodes = needed_nodes(devices)
    for node in extra_nodes:
        node = node.lower()
        if node not in nodes and node not in ("0", "gnd"):
            nodes.append(node)
    if currents_on is not None:
        pull_up, pull_down = output_switches(devices, currents_on.lower(), resistors)
        if not pull_up or not pull_down:
            raise NetlistError(f"no pull-up and pull-down stacks on {currents_on}")
        nodes += [current_probe(device) for device in pull_up + pull_down]
    return nodes


def save_lines(nodes, command=False, width=100):
    """Nodes as a .save card (or a save command for .control), wrapped with + lines."""
    lines = []
    current = "save" if command else ".save"
    for node in nodes:
        item = node if node.startswith("@") else f"v({node})"
        if len(current) + 1 + len(item) > width and current not in ("save", ".save", "+"):
            lines.append(current)
            current = "+"
        current += " " + item
    lines.append(current)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.saves",
        description="Print the save list that the stress check of a deck needs.")
    parser.add_argument("deck", help="deck whose first line is its title, or a signoff run folder")
    parser.add_argument("netlists", nargs="*", help="further netlists without a title (cell netlists)")
    parser.add_argument("--extra", nargs="+", default=[], metavar="NODE",
                        help="further nodes to save, such as those other measurements read")
    parser.add_argument("--currents", metavar="PAD",
                        help="also save the drain currents of the switches of the stacks on PAD")
    parser.add_argument("--command", action="store_true",
                        help="print a save command for a .control block instead of a .save card")
    arguments = parser.parse_args(argv)

    try:
        deck, cells = run_files(arguments.deck)
        nodes = save_nodes(deck, cells + arguments.netlists, arguments.extra, arguments.currents)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(save_lines(nodes, arguments.command)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
