import sys
from pathlib import Path

import numpy as np

from .netlist import NetlistError, logical_lines, spice_number
from .report_cli import folder_parser, run_report
from .sparams import MeasurementError, Z0, read_wrdata

LEAF_PINS = {
    "pi180": ("in", "out", "hp_a", "hp_b", "lp_a", "lp_b"),
    "tee45": ("in", "mid", "out", "tank"),
    "tee11": ("in", "mid", "out", "tank"),
    "tee22": ("in", "mid", "out", "tank"),
    "pi90": ("in", "out", "hp_a", "hp_b", "lp_a", "lp_b"),
}
STAGE_ORDER = ("pi180", "tee45", "tee11", "tee22", "pi90")
BIT_OF_STAGE = {"pi180": 4, "pi90": 3, "tee45": 2, "tee22": 1, "tee11": 0}
AC_GROUND = {"vss", "vdd", "bit"}
LEAF_STATES = (0, 1)
# series loss of the lumped inductor, omega L / Q at 60 GHz with Q = 10
INDUCTOR_LOSS_PER_HENRY = 3.769911e10


# LEAF ADMITTANCES

def read_leaf_ports(folder):
    """Short-circuit admittance of each leaf, keyed by leaf, shaped (state, point, pin, pin)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: run folder not found")
    ports = max(len(pins) for pins in LEAF_PINS.values())
    frequency = None
    admittance = {leaf: None for leaf in LEAF_PINS}
    for state in LEAF_STATES:
        for port in range(1, ports + 1):
            path = folder / f"state_{state}_port_{port}.dat"
            vectors = read_wrdata(path)
            if frequency is None:
                frequency = vectors["frequency"]
            elif vectors["frequency"].shape != frequency.shape or np.any(vectors["frequency"] != frequency):
                raise MeasurementError(f"{path}: frequency grid differs from the first file's")
            for leaf, pins in LEAF_PINS.items():
                if port > len(pins):
                    continue
                if admittance[leaf] is None:
                    admittance[leaf] = np.zeros((len(LEAF_STATES), frequency.size, len(pins), len(pins)), complex)
                for row in range(len(pins)):
                    name = f"{leaf}_{row + 1}"
                    if name not in vectors or not np.iscomplexobj(vectors[name]):
                        raise MeasurementError(f"{path}: complex vector {name} is missing")
                    admittance[leaf][state, :, row, port - 1] = vectors[name]
    return frequency, admittance


def reciprocity_error(admittance):
    """Largest |Y - Y^T| of any leaf, relative to its largest |Y|; a passive linear leaf gives about 0."""
    worst = 0.0
    for values in admittance.values():
        scale = np.max(np.abs(values))
        if not scale > 0:
            raise MeasurementError("a leaf has an all-zero admittance")
        worst = max(worst, float(np.max(np.abs(values - np.swapaxes(values, -1, -2))) / scale))
    return worst


# WRAPPERS

def read_wrappers(path):
    """Each stage wrapper's leaf instance, inductors and capacitors, keyed by stage."""
    wrappers, current = {}, None
    for number, line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            current = None
            if name.endswith("_stage") and name[:-len("_stage")] in LEAF_PINS:
                current = {"pins": words[2:], "core": None, "inductors": {}, "capacitors": {}}
                wrappers[name[:-len("_stage")]] = current
            continue
        if keyword == ".ends" or current is None:
            continue
        nets = [word for word in words[1:] if "=" not in word]
        if keyword.startswith("x") and nets and nets[-1] in LEAF_PINS:
            current["core"] = nets[:-1]
        elif keyword.startswith("x") and nets and nets[-1] == "inductor":
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(nets) != 3 or "l" not in values:
                raise NetlistError(f"{path}:{number}: cannot read inductor {words[0]}")
            current["inductors"][keyword] = (nets[0], nets[1], spice_number(values["l"]))
        elif keyword.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"{path}:{number}: cannot read capacitor {words[0]}")
            current["capacitors"][keyword] = (words[1], words[2], spice_number(words[3]))
        else:
            raise NetlistError(f"{path}:{number}: {words[0]} is neither a leaf, an inductor nor a capacitor")
    for stage in STAGE_ORDER:
        if stage not in wrappers or wrappers[stage]["core"] is None:
            raise NetlistError(f"{path}: no wrapper {stage}_stage with its leaf")
    return wrappers


def stage_admittance(frequency, leaf_y, wrapper, inductors, extra=()):
    """Two-port admittance of a wrapper at its in and out pins, shaped (state, point, 2, 2).

    inductors maps the wrapper's inductor names to henries; extra holds
    (net, net, farads) placed beside the leaf. Nodal analysis, then Kron
    reduction onto the ports: Y = Ypp - Ypi Yii^-1 Yip.
    """
    port_in, port_out = wrapper["pins"][:2]
    leaf_nets = wrapper["core"][:leaf_y.shape[-1]]
    nodes = [port_in, port_out]
    for net in list(leaf_nets) + [net for first, second, _ in wrapper["inductors"].values() for net in (first, second)]:
        if net not in nodes and net not in AC_GROUND:
            nodes.append(net)
    index = {net: position for position, net in enumerate(nodes)}
    omega = 2 * np.pi * np.asarray(frequency)
    total = np.zeros(leaf_y.shape[:2] + (len(nodes), len(nodes)), complex)

    for row, row_net in enumerate(leaf_nets):
        for column, column_net in enumerate(leaf_nets):
            if row_net in index and column_net in index:
                total[..., index[row_net], index[column_net]] += leaf_y[..., row, column]

    def branch(first, second, admittance):
        for net in (first, second):
            if net in index:
                total[..., index[net], index[net]] += admittance
        if first in index and second in index:
            total[..., index[first], index[second]] -= admittance
            total[..., index[second], index[first]] -= admittance

    for name, (first, second, _) in wrapper["inductors"].items():
        henries = inductors[name]
        branch(first, second, 1 / (henries * INDUCTOR_LOSS_PER_HENRY + 1j * omega * henries))
    for first, second, farads in list(wrapper["capacitors"].values()) + list(extra):
        branch(first, second, 1j * omega * farads)

    ports, inner = total[..., :2, :2], total[..., 2:, 2:]
    across, back = total[..., :2, 2:], total[..., 2:, :2]
    return ports - across @ np.linalg.solve(inner, back)


# CASCADE

def abcd_from_y(y):
    """A = -Y22/Y21, B = -1/Y21, C = -det(Y)/Y21, D = -Y11/Y21."""
    y11, y12, y21, y22 = y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]
    abcd = np.empty(y.shape, complex)
    abcd[..., 0, 0] = -y22 / y21
    abcd[..., 0, 1] = -1 / y21
    abcd[..., 1, 0] = -(y11 * y22 - y12 * y21) / y21
    abcd[..., 1, 1] = -y11 / y21
    return abcd


def s_from_abcd(abcd, z0=Z0):
    """Two-port S in z0 from ABCD, with d = A + B/z0 + C z0 + D."""
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    denominator = a + b / z0 + c * z0 + d
    s = np.empty(abcd.shape, complex)
    s[..., 0, 0] = (a + b / z0 - c * z0 - d) / denominator
    s[..., 0, 1] = 2 * (a * d - b * c) / denominator
    s[..., 1, 0] = 2 / denominator
    s[..., 1, 1] = (-a + b / z0 - c * z0 + d) / denominator
    return s


def chain_s(stage_abcd):
    """S of the 32 states, shaped (32, point, 2, 2), from each stage's ABCD shaped (state, point, 2, 2)."""
    words = np.arange(32)
    product = None
    for stage in STAGE_ORDER:
        matrices = stage_abcd[stage][(words >> BIT_OF_STAGE[stage]) & 1]
        product = matrices if product is None else product @ matrices
    return s_from_abcd(product)


# REPORT

def main(argv=None):
    parser = folder_parser("python3 -m mobius_vane.leaf_network",
                           "Check the leaf admittances of a leaf_ports run folder.")
    arguments = parser.parse_args(argv)

    def lines(folder):
        frequency, admittance = read_leaf_ports(folder)
        return [f"points = {frequency.size}", f"reciprocity_error = {reciprocity_error(admittance):.6g}"]

    return run_report("leaf_network", arguments.folder, lines)


if __name__ == "__main__":
    sys.exit(main())
