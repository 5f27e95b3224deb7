import argparse
import sys
from pathlib import Path

from .netlist import NetlistError, spice_number

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
# each finger's drain-side and source-side keys, exchanged when a finger is turned
TURNED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


# DEVICE LINES

def parse_mos(line, number, path):
    """Nets, model and parameters of one MOS instance line, or None for any other line."""
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return None
    nets = [word for word in words[1:] if "=" not in word]
    if not nets or nets[-1].lower() not in MOS_MODELS:
        return None
    if len(nets) != 5:
        raise NetlistError(f"{path}:{number}: {words[0]} has {len(nets) - 1} nets, a MOS needs 4")
    parameters = {}
    for word in words[1:]:
        if "=" not in word:
            continue
        key, _, value = word.partition("=")
        if not key or not value:
            raise NetlistError(f"{path}:{number}: cannot read '{word}' on {words[0]}")
        parameters[key.lower()] = value
    for key in SUMMED + ("l",):
        if key not in parameters:
            raise NetlistError(f"{path}:{number}: {words[0]} has no {key}=")
        try:
            spice_number(parameters[key])
        except NetlistError as error:
            raise NetlistError(f"{path}:{number}: {words[0]}: {error}") from None
    if spice_number(parameters.get("ng", "1")) != 1 or spice_number(parameters.get("m", "1")) != 1:
        raise NetlistError(f"{path}:{number}: {words[0]} is not a single finger (ng or m above 1)")
    drain, gate, source, bulk, model = nets
    return {"name": words[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model.lower(), "parameters": parameters}


def group_key(device):
    """Fingers in parallel: one model, gate, bulk, pair of nets and every parameter but the summed ones."""
    fixed = tuple(sorted((key, value) for key, value in device["parameters"].items() if key not in SUMMED))
    pair = tuple(sorted((device["drain"], device["source"])))
    return device["model"], device["gate"], device["bulk"], pair, fixed


def merged_line(fingers):
    """One device with ng equal to the finger count, oriented as the first finger."""
    first = fingers[0]
    totals = dict.fromkeys(SUMMED, 0.0)
    for finger in fingers:
        turned = finger["drain"] != first["drain"]
        for key in SUMMED:
            source_key = TURNED.get(key, key) if turned else key
            totals[key] += spice_number(finger["parameters"][source_key])
    words = [first["name"], first["drain"], first["gate"], first["source"], first["bulk"], first["model"]]
    words += [f"{key}={totals[key]:.6g}" for key in ("ad", "pd", "as", "ps")]
    words += [f"w={totals['w']:.6g}"]
    for key, value in first["parameters"].items():
        if key not in SUMMED + ("ng", "m"):
            words.append(f"{key}={value}")
    words.append(f"ng={len(fingers)}")
    return " ".join(words)


# NETLIST

def merge_netlist(text, path="netlist"):
    """The netlist with every group of parallel MOS fingers written as one device; other lines as they are."""
    lines = text.splitlines()
    for number, line in enumerate(lines, start=1):
        if line.startswith("+"):
            raise NetlistError(f"{path}:{number}: continuation lines are not read here")

    devices = {}
    for number, line in enumerate(lines, start=1):
        device = parse_mos(line, number, path)
        if device:
            devices[number] = device
    if not devices:
        raise NetlistError(f"{path}: holds no {' or '.join(MOS_MODELS)} device")

    groups = {}
    for number, device in devices.items():
        groups.setdefault(group_key(device), []).append(number)

    output = []
    for number, line in enumerate(lines, start=1):
        if number not in devices:
            output.append(line)
            continue
        members = groups[group_key(devices[number])]
        if len(members) == 1:
            output.append(line)
        elif number == members[0]:
            output.append(merged_line([devices[member] for member in members]))
    return "\n".join(output) + "\n", {key: len(members) for key, members in groups.items()}


def merge_file(source, target):
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise NetlistError(f"{source} is missing")
    text, groups = merge_netlist(source.read_text(), source)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return groups


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mobius_vane.merge_fingers",
        description="Merge the parallel single-finger MOS devices of an extracted netlist into ng devices.")
    parser.add_argument("source", nargs="+", help="extracted netlists")
    parser.add_argument("--output", required=True, help="folder for the merged netlists, same file names")
    arguments = parser.parse_args(argv)
    for source in arguments.source:
        target = Path(arguments.output) / Path(source).name
        try:
            groups = merge_file(source, target)
        except NetlistError as error:
            print(f"merge_fingers: {error}", file=sys.stderr)
            return 1
        fingers = sum(groups.values())
        print(f"{target}: {fingers} MOS fingers as {len(groups)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
