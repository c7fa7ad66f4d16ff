"""Split the capacitance of each floating rppd body equally onto the two ends of its resistor.

Magic gives the poly body of an rppd a node of its own that the written resistor never
touches. The body is named in the resistor's device record of Magic's .ext, and that name is
the body's corner in internal units, which signoff writes as a net name in microns
(a_n7860_5650# becomes net_n39_3_28_25). The resistor is found by its ends and length in
Magic's own SPICE netlist, whose device names the folded netlist keeps."""

import argparse
import re
import sys
from collections import defaultdict

from merge_fingers import joined_lines, number

BODIES = 18


def element_nodes(words):
    """Nodes and model of an X line, which end where the parameters begin."""
    end = next((k for k, word in enumerate(words) if "=" in word), len(words))
    if end < 3:
        raise ValueError(f"device without nodes: {' '.join(words)}")
    return words[1:end - 1], words[end - 1]


def two_terminal(words):
    if len(words) != 4:
        raise ValueError(f"not a two-terminal element: {' '.join(words)}")
    return words[1], words[2], number(words[3])


def resistors(lines):
    """rppd devices of a netlist as name -> (end, end, length in um)."""
    found = {}
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        nodes, model = element_nodes(words)
        if model != "rppd":
            continue
        values = dict(word.split("=", 1) for word in words[len(nodes) + 2:])
        if len(nodes) != 3 or "l" not in values:
            raise ValueError(f"rppd without two ends, bulk and length: {line}")
        found[words[0]] = (nodes[0], nodes[1], number(values["l"]) * 1e6)
    return found


def magic_bodies(ext_text):
    """Body node, the two ends and the length in um of every rppd in a Magic .ext file."""
    scale = None
    bodies = []
    for line in ext_text.splitlines():
        words = line.split()
        if words[:1] == ["scale"]:
            if len(words) != 4:
                raise ValueError(f"scale line without three values: {line}")
            scale = float(words[3]) / 100
        if words[:3] != ["device", "rsubckt", "rppd"]:
            continue
        names = re.findall(r'"([^"]*)"', line)
        length = re.search(r"\sl=(\d+)\s", line)
        if len(names) != 4 or not length:
            raise ValueError(f"rppd record without body, ends or length: {line}")
        bodies.append((names[1], names[2], names[3], int(length.group(1))))
    if scale is None:
        raise ValueError("no scale line in the .ext file")
    return [(body, first, second, length * scale) for body, first, second, length in bodies], scale


def micron_name(node, scale):
    """signoff's net name for an unlabelled Magic node, from its corner in microns."""
    match = re.fullmatch(r"a_(n?\d+)_(n?\d+)#", node)
    if not match:
        raise ValueError(f"body node without a position: {node}")

    def microns(text):
        value = int(text.replace("n", "-")) * scale
        digits = f"{abs(value):.4f}".rstrip("0").rstrip(".") or "0"
        return ("n" if digits != "0" and value < 0 else "") + digits.replace(".", "_")

    return f"net_{microns(match.group(1))}_{microns(match.group(2))}"


def floating_nets(lines):
    """Nets on capacitors and ground ties alone, never on a device or a port."""
    ports, on_device, on_capacitor = set(), {"0"}, set()
    subcircuits = 0
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.":
            if words and words[0].lower() == ".subckt":
                ports.update(word for word in words[2:] if "=" not in word)
                subcircuits += 1
            continue
        kind = words[0][0].lower()
        if kind == "x":
            on_device.update(element_nodes(words)[0])
        elif kind == "c":
            on_capacitor.update(two_terminal(words)[:2])
        elif kind == "r":
            first, second, _ = two_terminal(words)
            if "0" not in (first, second):
                on_device.update((first, second))
        else:
            raise ValueError(f"unexpected element: {line}")
    if subcircuits != 1:
        raise ValueError(f"{subcircuits} subcircuits, expected one")
    return on_capacitor - on_device - ports


def match(lines, ext_text, magic_text):
    """Floating body net -> (resistor, end, end) of the folded netlist."""
    folded = resistors(lines)
    magic = resistors(joined_lines(magic_text))
    records, scale = magic_bodies(ext_text)
    floating = floating_nets(lines)

    found = {}
    for body, first, second, length in records:
        names = [name for name, (a, b, l) in magic.items()
                 if {a, b} == {first, second} and abs(l - length) < 1e-3]
        if len(names) != 1:
            raise ValueError(f"body {body} matches {len(names)} resistors of the Magic netlist")
        name = names[0]
        if name not in folded or abs(folded[name][2] - length) > 1e-3:
            raise ValueError(f"resistor {name} differs between the Magic and folded netlists")
        net = micron_name(body, scale)
        if net not in floating:
            raise ValueError(f"body {body} of {name} is not a floating net ({net})")
        if net in found:
            raise ValueError(f"net {net} is the body of both {found[net][0]} and {name}")
        found[net] = (name,) + folded[name][:2]

    unmatched = sorted(floating - set(found))
    if unmatched:
        raise ValueError(f"floating nets that are no resistor body: {' '.join(unmatched)}")
    return found


def split(text, ext_text, magic_text, bodies=BODIES):
    lines = joined_lines(text)
    found = match(lines, ext_text, magic_text)
    if len(found) != bodies:
        raise ValueError(f"{len(found)} floating bodies, expected {bodies}")

    def shares(node):
        if node in found:
            _, first, second = found[node]
            return [(first, 0.5), (second, 0.5)]
        return [(node, 1.0)]

    out, names = [], {line.split()[0] for line in lines if line.split()}
    moved = defaultdict(float)
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "cCrR":
            out.append(line)
            continue
        first, second, value = two_terminal(words)
        if first not in found and second not in found:
            out.append(line)
            continue

        # the ground tie goes with its body
        if words[0][0] in "rR":
            continue

        # a body's share on its own end is dropped as a capacitor across one node
        pieces = [(a, b, value * weight_a * weight_b)
                  for a, weight_a in shares(first) for b, weight_b in shares(second) if a != b]
        for k, (a, b, share) in enumerate(pieces):
            name = f"{words[0]}_{k}"
            if name in names:
                raise ValueError(f"element name {name} already taken")
            out.append(f"{name} {a} {b} {share:.6g}")
        for node in (first, second):
            if node in found:
                moved[node] += value
    return "\n".join(out) + "\n", found, moved


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folded", help="folded netlist (build/layout/vco.spice)")
    parser.add_argument("ext", help="Magic's .ext of the same extraction")
    parser.add_argument("magic", help="Magic's SPICE netlist of the same extraction")
    parser.add_argument("output")
    parser.add_argument("--bodies", type=int, default=BODIES, help="number of floating bodies expected")
    args = parser.parse_args()
    with open(args.folded) as folded, open(args.ext) as ext, open(args.magic) as magic:
        text, found, moved = split(folded.read(), ext.read(), magic.read(), args.bodies)
    with open(args.output, "w") as target:
        target.write(f"* generated by layout/split_bodies.py from {args.folded}\n" + text)
    for net in sorted(found):
        name, first, second = found[net]
        print(f"{net:18s} {name:6s} {first:8s} {second:8s} {moved[net] * 1e15:6.2f} fF")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as err:
        print(f"split_bodies: {err}", file=sys.stderr)
        sys.exit(1)
