"""Reduce Magic's finger-by-finger extraction to the netlist that the benches simulate.

Magic extracts every finger of a drawn transistor and every unit of a MIM array as a device of
its own. This script writes the same circuit with

- parallel fingers merged: kit devices of one model and size whose terminals join the same nets
  become one instance with m = N, which carries their summed current and capacitance, and
  mult = N (mf = N for a MIM capacitor), which the kit's mismatch models divide the device area by,
  so the one threshold draw of the merged device has the spread of the mean of N independent
  fingers' draws;
- shorted dummies dropped: a transistor whose drain, gate and source are one net, or a MIM
  capacitor whose plates are one net, carries no current and no signal charge;
- every wiring capacitor, resistor and other device kept as Magic extracted it.

The merge is exact for the nominal runs. With mismatch it keeps the spread of each group's mean
threshold and drops the spread between fingers of one group, which moves the group's current only
in second order.

    python3 tools/reduce_extracted.py build/extracted/CELL.spice build/reduced/CELL.spice
"""

import sys
from collections import OrderedDict

# the mismatch parameter that divides the device area, by device kind
AREA_MULTIPLIER = {"mos": "mult", "mim": "mf"}


def logical_lines(text):
    """Join SPICE continuation lines ('+' in the first column) to the line before."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parse_device(line):
    """An X line of a kit device: name, nets, model and its parameters (kept in order)."""
    words = line.split()
    position = next(i for i, word in enumerate(words) if "=" in word)
    name, nets, model = words[0], words[1 : position - 1], words[position - 1]
    parameters = OrderedDict(word.split("=", 1) for word in words[position:])
    return name, nets, model, parameters


def kind_of(model, nets):
    if "cap_mim" in model and len(nets) == 2:
        return "mim"
    if ("fet" in model) and len(nets) == 4:
        return "mos"
    return "other"


def is_dummy(kind, nets):
    if kind == "mos":
        drain, gate, source, _ = nets
        return drain == gate == source
    return nets[0] == nets[1]


def group_key(kind, nets, model, parameters):
    """Fingers that may be merged: one model and size, and the same nets on the same terminals.

    A transistor's drain and source are interchangeable, so they are taken as a pair in order.
    """
    size = tuple((key, parameters[key]) for key in ("w", "l") if key in parameters)
    if kind == "mos":
        drain, gate, source, bulk = nets
        ends = tuple(sorted((drain, source)))
        return (kind, model, size, ends, gate, bulk)
    return (kind, model, size, tuple(nets))


def merged_line(name, kind, model, fingers):
    """One instance for a group of fingers, with the drain and source junctions summed per net."""
    count = len(fingers)
    first_nets, first_parameters = fingers[0]
    parameters = OrderedDict(first_parameters)
    if kind == "mos":
        drain, gate, source, bulk = first_nets
        # junction area and perimeter on each end net, summed over the fingers, then shared out
        # over the N copies that m = N makes
        on_net = {drain: [0.0, 0.0], source: [0.0, 0.0]}
        for nets, finger in fingers:
            on_net[nets[0]][0] += float(finger.get("ad", 0))
            on_net[nets[0]][1] += float(finger.get("pd", 0))
            on_net[nets[2]][0] += float(finger.get("as", 0))
            on_net[nets[2]][1] += float(finger.get("ps", 0))
        if drain != source:
            parameters["ad"] = f"{on_net[drain][0] / count:.6g}"
            parameters["pd"] = f"{on_net[drain][1] / count:.6g}"
            parameters["as"] = f"{on_net[source][0] / count:.6g}"
            parameters["ps"] = f"{on_net[source][1] / count:.6g}"
        else:
            # drain and source on one net: split the summed junction evenly
            parameters["ad"] = parameters["as"] = f"{on_net[drain][0] / (2 * count):.6g}"
            parameters["pd"] = parameters["ps"] = f"{on_net[drain][1] / (2 * count):.6g}"
    if count > 1:
        parameters["m"] = str(count)
        parameters[AREA_MULTIPLIER[kind]] = str(count)
    words = [name, *first_nets, model] + [f"{key}={value}" for key, value in parameters.items()]
    return " ".join(words)


def reduce_netlist(text):
    lines = logical_lines(text)
    if any(line[:1] in ("X", "x") and (" m=" in line or " mult=" in line or " mf=" in line)
           for line in lines):
        raise ValueError("the netlist already carries multipliers: it is not Magic's extraction")
    out, groups, counts = [], OrderedDict(), {"fingers": 0, "dummies": 0}
    devices_at = None
    for line in lines:
        if line[:1] in ("X", "x"):
            name, nets, model, parameters = parse_device(line)
            kind = kind_of(model, nets)
            if kind == "other":
                out.append(line)  # resistors and anything else stay as extracted
                continue
            counts["fingers"] += 1
            if is_dummy(kind, nets):
                counts["dummies"] += 1
                continue
            key = group_key(kind, nets, model, parameters)
            groups.setdefault(key, []).append((nets, parameters))
            if devices_at is None:
                devices_at = len(out)
                out.append(None)  # the merged devices go where the first device stood
            continue
        out.append(line)
    if devices_at is None:
        raise ValueError("the netlist holds no kit device")
    merged = [merged_line(f"X{index}", key[0], key[1], fingers)
              for index, (key, fingers) in enumerate(groups.items())]
    out[devices_at:devices_at + 1] = merged
    summary = (f"* reduced by tools/reduce_extracted.py: {counts['fingers']} extracted devices, "
               f"{counts['dummies']} shorted dummies dropped, {len(merged)} instances after merging "
               f"parallel fingers")
    return "\n".join([out[0], summary] + out[1:]) + "\n", counts, len(merged)


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    source, target = arguments
    with open(source) as handle:
        text = handle.read()
    try:
        reduced, counts, instances = reduce_netlist(text)
    except ValueError as error:
        print(f"{source}: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(reduced)
    print(f"{target}: {counts['fingers']} devices, {counts['dummies']} dummies dropped, "
          f"{instances} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
