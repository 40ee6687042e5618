"""Join the extracted copies of each schematic device drawn with m back into one device.

The layout draws a device that the schematic writes with m (and mult, for the kit's mismatch
area) as m separate gates, and Magic extracts each as its own transistor. This joins each such
group into the schematic's one device, with m and mult restored and the group's summed junction
areas and perimeters, so that the simulated netlist has the schematic's device count and the
layout's capacitances. Devices that the schematic writes one by one stay one by one.

    python3 -m lake_ember.join_parallel EXTRACTED SCHEMATIC TOP OUT
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
JUNCTION_KEYS = ("ad", "as", "pd", "ps")


class JoinError(Exception):
    pass


def logical_lines(path):
    """The lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise JoinError(f"{path}: a continuation line opens the file")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def split_params(words):
    """Positional words, and the name=value words as a dict with lower-case names."""
    nodes, params = [], {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            nodes.append(word)
    return nodes, params


def read_subcircuits(path, seen=None):
    """Every .subckt of a schematic and the files it includes: name -> (ports, instance lines)."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        return {}
    seen.add(path)
    subcircuits = {}
    current = None
    for line in logical_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".include":
            subcircuits.update(read_subcircuits(path.parent / words[1].strip("'\""), seen))
        elif head == ".subckt":
            current = words[1]
            subcircuits[current] = (split_params(words[2:])[0], [])
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            subcircuits[current][1].append(words)
        elif current is not None:
            raise JoinError(f"{path}: line not read in subcircuit {current}: {line}")
    return subcircuits


def multiplied_devices(subcircuits, top):
    """The kit devices with m above 1 in the flattened top cell, with extracted net names."""
    found = []

    def walk(name, nets, prefix):
        ports, instances = subcircuits[name]
        for words in instances:
            nodes, params = split_params(words[1:])
            model, terminals = nodes[-1], nodes[:-1]
            flat = [nets[t] if t in nets else f"{prefix}{t}" for t in terminals]
            if model.startswith(KIT_PREFIX):
                count = int(float(params.get("m", "1")))
                if count > 1:
                    if params.get("mult") != params.get("m"):
                        raise JoinError(f"{words[0]} in {name}: m={params.get('m')} without the same mult")
                    found.append((model, flat, float(params["w"]), float(params["l"]), count,
                                  f"{prefix}{words[0]}"))
            elif model in subcircuits:
                inner_ports = subcircuits[model][0]
                if len(inner_ports) != len(flat):
                    raise JoinError(f"{words[0]} in {name}: {len(flat)} nets for {model}'s {len(inner_ports)} ports")
                walk(model, dict(zip(inner_ports, flat)), f"{prefix}{words[0]}_")
            else:
                raise JoinError(f"{words[0]} in {name}: {model} is neither a kit device nor a subcircuit")

    if top not in subcircuits:
        raise JoinError(f"the schematic has no subcircuit {top}")
    ports = subcircuits[top][0]
    walk(top, {p: p for p in ports}, "")
    return found


def device_key(model, d, g, s, b, w, l):
    return (model, g, b, frozenset((d, s)), round(w, 4), round(l, 4))


def join(extracted_path, schematic_path, top, out_path):
    lines = logical_lines(extracted_path)
    devices = []
    body = []
    header = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if header is not None:
                raise JoinError(f"{extracted_path}: more than one subcircuit")
            header = line
        elif head == ".ends":
            continue
        elif head.startswith("x"):
            nodes, params = split_params(words[1:])
            if len(nodes) != 5 or not nodes[4].startswith(KIT_PREFIX):
                raise JoinError(f"{extracted_path}: not a four-terminal kit device: {line}")
            if "m" in params or "mult" in params:
                raise JoinError(f"{extracted_path}: an extracted device already has m: {line}")
            d, g, s, b, model = nodes
            devices.append((device_key(model, d, g, s, b, float(params["w"]), float(params["l"])),
                            nodes, params))
        elif head.startswith("c") or head.startswith("r"):
            body.append(line)
        else:
            raise JoinError(f"{extracted_path}: line not read: {line}")
    if header is None or header.split()[1] != top:
        raise JoinError(f"{extracted_path}: no subcircuit {top}")

    groups = defaultdict(list)
    for index, (key, _, _) in enumerate(devices):
        groups[key].append(index)

    wanted = multiplied_devices(read_subcircuits(schematic_path), top)
    joined = {}
    for model, (d, g, s, b), w, l, count, name in wanted:
        key = device_key(model, d, g, s, b, w, l)
        members = groups.get(key, [])
        if len(members) != count:
            raise JoinError(f"{name}: the schematic has m={count}, the extraction {len(members)} "
                            f"parallel {model} w={w} l={l} on {d} {g} {s} {b}")
        if key in joined:
            raise JoinError(f"{name}: two schematic devices share the nets of one parallel group")
        joined[key] = members

    out = [f"* {top}, extracted by Magic, with the parallel copies of each schematic device",
           "* written with m joined back into one device with m and mult; generated by",
           "* python3 -m lake_ember.join_parallel from signoff extract's netlist",
           header]
    written = set()
    kept = 0
    for key, nodes, params in devices:
        if key in joined:
            if key in written:
                continue
            written.add(key)
            members = joined[key]
            count = len(members)
            # a copy may be drawn with drain and source swapped, so each junction is summed on its net
            drain = nodes[0]
            sums = dict.fromkeys(JUNCTION_KEYS, 0.0)
            for i in members:
                member_nodes, member_params = devices[i][1], devices[i][2]
                same = member_nodes[0] == drain
                for side, other in (("ad", "as"), ("pd", "ps")):
                    sums[side] += float(member_params[side if same else other])
                    sums[other] += float(member_params[other if same else side])
            sizes = " ".join(f"{k}={sums[k] / count:.6g}" for k in JUNCTION_KEYS)
            out.append(f"X{len(written)}j {' '.join(nodes)} {sizes} w={params['w']} l={params['l']} "
                       f"m={count} mult={count}")
        else:
            kept += 1
            rest = " ".join(f"{k}={v}" for k, v in params.items())
            out.append(f"X{kept} {' '.join(nodes)} {rest}")
    out.extend(body)
    out.append(".ends")
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text("\n".join(out) + "\n")
    return len(devices), kept + len(written)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        before, after = join(*argv)
    except (JoinError, OSError, KeyError, ValueError) as error:
        print(f"join_parallel: error: {error}", file=sys.stderr)
        return 1
    print(f"join_parallel: {before} extracted devices written as {after} in {argv[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
