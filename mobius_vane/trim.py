import argparse
import json
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .figures import BAND, CENTER_FREQUENCY, LSB_DEG, wrap_180
from .leaf_network import (LEAF_PINS, STAGE_ORDER, abcd_from_y, chain_s, read_leaf_ports, read_wrappers,
                           s_from_abcd, stage_admittance)
from .netlist import NetlistError, instances, spice_number
from .sparams import MeasurementError, Z0

ROOT = Path(__file__).resolve().parents[1]
WRAPPERS = ROOT / "circuits" / "mobius_vane.spice"
LIMITS = ROOT / "signoff" / "mobius_vane.limits.toml"
CORNER_CAPS = Path("libs.tech/ngspice/models/cornerCAP.lib")
CMIM_PERIMETER = 40e-18     # F/um, cmim_core CJSW

# TRIMMED ELEMENTS
# Each inductor group takes one value. A link is split in equal halves
# between the wrappers on its sides.
INDUCTOR_GROUPS = {
    "pi180 junction in": [("pi180", "xl_junction_in")],
    "pi180 junction out": [("pi180", "xl_junction_out")],
    "pi180 high-pass arms": [("pi180", "xl_hp_a"), ("pi180", "xl_hp_b")],
    "pi180 low-pass arm": [("pi180", "xl_lp")],
    "link pi180 to tee45": [("pi180", "xl_link_out"), ("tee45", "xl_link_in")],
    "tee45 arms": [("tee45", "xl_series_in"), ("tee45", "xl_series_out")],
    "tee45 tank": [("tee45", "xl_tank")],
    "link tee45 to tee11": [("tee45", "xl_link_out"), ("tee11", "xl_link_in")],
    "tee11 arms": [("tee11", "xl_series_in"), ("tee11", "xl_series_out")],
    "tee11 tank": [("tee11", "xl_tank")],
    "link tee11 to tee22": [("tee11", "xl_link_out"), ("tee22", "xl_link_in")],
    "tee22 arms": [("tee22", "xl_series_in"), ("tee22", "xl_series_out")],
    "tee22 tank": [("tee22", "xl_tank")],
    "link tee22 to pi90": [("tee22", "xl_link_out"), ("pi90", "xl_link_in")],
    "pi90 junction in": [("pi90", "xl_junction_in")],
    "pi90 junction out": [("pi90", "xl_junction_out")],
    "pi90 high-pass arms": [("pi90", "xl_hp_a"), ("pi90", "xl_hp_b")],
    "pi90 low-pass arm": [("pi90", "xl_lp")],
}
# square cap_cmim devices of a leaf that take one side length
CAP_GROUPS = {
    "pi180 high-pass cap": ("pi180", ["xhp_cap"]),
    "pi180 low-pass caps": ("pi180", ["xlp_cap_a", "xlp_cap_b"]),
    "tee45 shunt cap": ("tee45", ["xcap"]),
    "tee11 shunt cap": ("tee11", ["xcap"]),
    "tee22 shunt cap": ("tee22", ["xcap"]),
    "pi90 high-pass cap": ("pi90", ["xhp_cap"]),
    "pi90 low-pass caps": ("pi90", ["xlp_cap_a", "xlp_cap_b"]),
}
INDUCTOR_RANGE = (2e-12, 500e-12)
CAP_SIDE_RANGE = (2.0, 9.0)     # um

# AIMS
# Phase and gain errors are scaled by their aims. The margins keep room over
# the specification's limits for the extraction that follows a trim.
AIM_RMS_CENTER_DEG = 3.0
AIM_RMS_BAND_DEG = 4.0
AIM_RMS_GAIN_DB = 1.5
AIM_RETURN_LOSS_DB = 10.0
AIM_GROUP_RETURN_LOSS_DB = 9.5
AIM_STAGE_RETURN_LOSS_DB = 10.0
AIM_WORST_LOSS_DB = 23.0

# SEARCH
MARGIN_WEIGHTS = (0.5, 1, 2, 4, 8)    # a 1 dB shortfall against the band RMS at its aim
EVALUATIONS = 40                      # of each search step
CENTER_POINT = 6                      # 60 GHz on the 57 to 64 GHz grid


# CIRCUIT VALUES

def cap_area_per_corner(corner_caps_path):
    """cap_carea in F/um2 of each section (typ, bcs, wcs) of the kit's corner file."""
    text = Path(corner_caps_path).read_text()
    values = {}
    for section, body in re.findall(r"^\.LIB cap_(\w+)\n(.*?)^\.ENDL", text, re.MULTILINE | re.DOTALL):
        match = re.search(r"\.param cap_carea\s*=\s*([0-9.eE*+-]+)", body)
        if match and "_" not in section:
            value = 1.0
            for factor in match.group(1).split("*"):
                value *= float(factor)
            values[section] = value
    if not {"typ", "bcs", "wcs"} <= set(values):
        raise NetlistError(f"{corner_caps_path}: cap_carea of typ, bcs and wcs not found")
    return values


def cmim_farads(side, carea):
    """C = carea w l + CJSW 2 (w + l) for a square plate of side um."""
    return carea * side * side + CMIM_PERIMETER * 4 * side


def read_cap_sides(root=ROOT):
    """Side in um of each cap group, checked square and equal within the group."""
    sides = {}
    for group, (leaf, names) in CAP_GROUPS.items():
        devices = instances(root / "circuits" / f"{leaf}.spice").get(leaf, {})
        found = set()
        for name in names:
            if name not in devices or devices[name]["model"] != "cap_cmim":
                raise NetlistError(f"circuits/{leaf}.spice: no cap_cmim {name}")
            parameters = devices[name]["parameters"]
            found.add((spice_number(parameters["w"]), spice_number(parameters["l"])))
        if len(found) != 1 or len({value for pair in found for value in pair}) != 1:
            raise NetlistError(f"{group}: caps are not square and equal ({sorted(found)})")
        sides[group] = found.pop()[0] * 1e6
    return sides


def cap_nets(root=ROOT):
    """Leaf nets of each cap of each group."""
    nets = {}
    for group, (leaf, names) in CAP_GROUPS.items():
        devices = instances(root / "circuits" / f"{leaf}.spice")[leaf]
        nets[group] = [tuple(devices[name]["nets"][:2]) for name in names]
    return nets


def read_inductor_groups(wrappers):
    values = {}
    for group, members in INDUCTOR_GROUPS.items():
        found = {wrappers[stage]["inductors"][name][2] for stage, name in members}
        values[group] = float(np.mean(sorted(found)))
    return values


def corner_caps(limits=LIMITS):
    """Passive corner section of each corner of the sign-off."""
    corners = tomllib.loads(Path(limits).read_text())["corner"]
    return {corner["name"]: {"wcs": "wcs", "bcs": "bcs"}.get(corner.get("cap"), "typ") for corner in corners}


# FIGURES

def chain_terms(frequency, s):
    """Figures of a 32-state S shaped (32, point, 2, 2) over the band, 60 GHz picked out."""
    band = (frequency >= BAND[0] - 1) & (frequency <= BAND[1] + 1)
    center = int(np.argmin(np.abs(frequency - CENTER_FREQUENCY)))
    s21 = s[:, :, 1, 0]
    relative = np.degrees(np.angle(s21[0] * np.conj(s21)))
    errors = wrap_180(relative - LSB_DEG * np.arange(32)[:, None])
    rms_by_point = np.sqrt(np.mean(errors ** 2, axis=0))
    gain = 20 * np.log10(np.abs(s21[:, center]))
    reflection = np.maximum(np.abs(s[:, band, 0, 0]), np.abs(s[:, band, 1, 1]))
    return {
        "phase_errors_deg": errors[:, band],
        "gain_errors_db": gain - gain.mean(),
        "rms_phase_error_deg": rms_by_point[center],
        "band_rms_phase_error_deg": np.max(rms_by_point[band]),
        "rms_gain_error_db": np.sqrt(np.mean((gain - gain.mean()) ** 2)),
        "worst_insertion_loss_db": -gain.min(),
        "return_loss_db": -20 * np.log10(reflection.max()),
    }


def least_return_loss(frequency, s):
    band = (frequency >= BAND[0] - 1) & (frequency <= BAND[1] + 1)
    reflection = np.maximum(np.abs(s[..., band, 0, 0]), np.abs(s[..., band, 1, 1]))
    return -20 * np.log10(reflection.max())


def s_from_y(y):
    """S = (I + z0 Y)^-1 (I - z0 Y) of two-ports."""
    identity = np.eye(2)
    return np.linalg.solve(identity + Z0 * y, identity - Z0 * y)


# THE TRIM

class Trim:
    def __init__(self, datasets, wrappers, sides, nets, careas):
        """datasets: (view, corner, frequency, leaf admittances, cap section) tuples."""
        self.datasets = datasets
        self.wrappers = wrappers
        self.start_sides = sides
        self.nets = nets
        self.careas = careas
        self.inductor_names = list(INDUCTOR_GROUPS)
        self.cap_names = list(CAP_GROUPS)

    def unpack(self, vector):
        count = len(self.inductor_names)
        inductors = dict(zip(self.inductor_names, vector[:count] * 1e-12))
        sides = dict(zip(self.cap_names, vector[count:]))
        return inductors, sides

    def pack(self, inductors, sides):
        return np.array([inductors[name] * 1e12 for name in self.inductor_names]
                        + [sides[name] for name in self.cap_names])

    def bounds(self):
        return ([(INDUCTOR_RANGE[0] * 1e12, INDUCTOR_RANGE[1] * 1e12)] * len(self.inductor_names)
                + [CAP_SIDE_RANGE] * len(self.cap_names))

    def stage_networks(self, dataset, inductors, sides):
        """Each stage's admittance, shaped (state, point, 2, 2)."""
        _, _, frequency, leaf_y, section = dataset
        carea = self.careas[section]
        values = {}
        for group, members in INDUCTOR_GROUPS.items():
            for stage, name in members:
                values[(stage, name)] = inductors[group]
        result = {}
        for stage in STAGE_ORDER:
            wrapper = self.wrappers[stage]
            leaf_to_wrapper = dict(zip(LEAF_PINS[stage], wrapper["core"]))
            leaf_to_wrapper.update(vss="vss")
            extra = []
            for group, (leaf, _) in CAP_GROUPS.items():
                if leaf != stage:
                    continue
                delta = cmim_farads(sides[group], carea) - cmim_farads(self.start_sides[group], carea)
                for first, second in self.nets[group]:
                    extra.append((leaf_to_wrapper[first], leaf_to_wrapper[second], delta))
            own = {name: values[(stage, name)] for name in wrapper["inductors"]}
            result[stage] = stage_admittance(frequency, leaf_y[stage], wrapper, own, extra)
        return result

    def figures(self, vector):
        inductors, sides = self.unpack(vector)
        rows = []
        for dataset in self.datasets:
            frequency = dataset[2]
            networks = self.stage_networks(dataset, inductors, sides)
            abcd = {stage: abcd_from_y(y) for stage, y in networks.items()}
            figures = chain_terms(frequency, chain_s(abcd))
            group = {stage: abcd[stage] for stage in ("tee45", "tee11", "tee22")}
            group_s = []
            for word in range(8):
                product = group["tee45"][(word >> 2) & 1] @ group["tee11"][word & 1] @ group["tee22"][(word >> 1) & 1]
                group_s.append(product)
            figures["group_return_loss_db"] = least_return_loss(frequency, s_from_abcd(np.stack(group_s)))
            figures["pi180_return_loss_db"] = least_return_loss(frequency, s_from_y(networks["pi180"]))
            figures["pi90_return_loss_db"] = least_return_loss(frequency, s_from_y(networks["pi90"]))
            rows.append((dataset[0], dataset[1], figures))
        return rows

    def terms(self, vector, rows=None):
        """Aims (1 at the aim, to be made small) and margins (0 at the limit of the trim, to stay positive),
        from the figures of the vector or the rows already made of it."""
        aims, margins = [], []
        for _, _, figures in rows if rows is not None else self.figures(vector):
            aims += [figures["rms_phase_error_deg"] / AIM_RMS_CENTER_DEG,
                     figures["band_rms_phase_error_deg"] / AIM_RMS_BAND_DEG,
                     figures["rms_gain_error_db"] / AIM_RMS_GAIN_DB]
            margins += [AIM_WORST_LOSS_DB - figures["worst_insertion_loss_db"],
                        figures["return_loss_db"] - AIM_RETURN_LOSS_DB,
                        figures["group_return_loss_db"] - AIM_GROUP_RETURN_LOSS_DB,
                        figures["pi180_return_loss_db"] - AIM_STAGE_RETURN_LOSS_DB,
                        figures["pi90_return_loss_db"] - AIM_STAGE_RETURN_LOSS_DB]
        return np.asarray(aims), np.asarray(margins)

    def objective(self, vector):
        """Worst aim term, plus the square of every margin short of its limit."""
        aims, margins = self.terms(vector)
        return float(np.max(aims) + np.sum(np.minimum(0.0, margins) ** 2))

    def residuals(self, vector, weight):
        """Every state's phase error over the band and gain error, scaled by their aims, and every margin's
        shortfall in dB times weight."""
        parts = []
        rows = self.figures(vector)
        for _, _, figures in rows:
            errors = figures["phase_errors_deg"]
            parts += [errors.ravel() / AIM_RMS_BAND_DEG / np.sqrt(errors.shape[1]),
                      figures["gain_errors_db"] / AIM_RMS_GAIN_DB]
        _, margins = self.terms(vector, rows)
        parts.append(weight * np.maximum(0.0, -margins))
        return np.concatenate(parts)

    def center_residuals(self, vector):
        """Every state's phase error at 60 GHz."""
        return np.concatenate([figures["phase_errors_deg"][:, CENTER_POINT] for _, _, figures in self.figures(vector)])

    def run(self, start):
        """Phase at 60 GHz first, then the band, gain and margins with the margins' weight raised step by step.

        Each step is a bounded trust-region least-squares search from the last.
        Started with every margin at full weight, the search gives up the phase
        of whole stages for return loss and lands in a wrong turn of the T stages.
        """
        scale = np.array([high - low for low, high in self.bounds()])
        bounds = tuple(np.array([(low / width, high / width)
                                 for (low, high), width in zip(self.bounds(), scale)]).T)
        point = least_squares(lambda point: self.center_residuals(point * scale), start / scale, method="trf",
                              bounds=bounds, max_nfev=EVALUATIONS).x
        for weight in MARGIN_WEIGHTS:
            point = least_squares(lambda point: self.residuals(point * scale, weight), point, method="trf",
                                  bounds=bounds, max_nfev=EVALUATIONS).x
        final = point * scale
        last = MARGIN_WEIGHTS[-1]
        if np.sum(self.residuals(final, last) ** 2) >= np.sum(self.residuals(start, last) ** 2):
            return start, "no improvement"
        return final, f"least-squares search, margin weights {', '.join(map(str, MARGIN_WEIGHTS))}"


# WRITING THE VALUES

def write_inductors(path, inductors):
    """Set l= of every grouped inductor in its wrapper, in place."""
    lines = Path(path).read_text().splitlines(keepends=True)
    targets = {(stage, name): value for group, value in inductors.items() for stage, name in INDUCTOR_GROUPS[group]}
    scope, done = None, set()
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            scope = words[1][:-len("_stage")] if words[1].endswith("_stage") else None
        key = (scope, words[0].lower()) if words else None
        if key in targets:
            new_line, count = re.subn(r"\bl=[0-9.eE+-]+p\b", f"l={targets[key] * 1e12:.1f}p", line)
            if count != 1:
                raise NetlistError(f"{path}:{number + 1}: no single l=...p on {words[0]}")
            lines[number] = new_line
            done.add(key)
    if done != set(targets):
        raise NetlistError(f"{path}: inductors not found: {sorted(set(targets) - done)}")
    Path(path).write_text("".join(lines))


def write_caps(root, sides, carea):
    """Set w= and l= of every grouped cap_cmim, and the fF figure that opens its comment, in place."""
    for group, (leaf, names) in CAP_GROUPS.items():
        path = Path(root) / "circuits" / f"{leaf}.spice"
        lines = path.read_text().splitlines(keepends=True)
        side = round(sides[group], 2)
        farads = cmim_farads(side, carea)
        for number, line in enumerate(lines):
            words = line.split()
            if not words or words[0].lower() not in names:
                continue
            line = re.sub(r"\bw=[0-9.]+u\b", f"w={side:.2f}u", line)
            line = re.sub(r"\bl=[0-9.]+u\b", f"l={side:.2f}u", line)
            line = re.sub(r";(\s*)[0-9.]+ fF", lambda match: f";{match.group(1)}{farads * 1e15:.0f} fF", line)
            lines[number] = line
        path.write_text("".join(lines))


# REPORT

FIGURE_COLUMNS = ("rms_phase_error_deg", "band_rms_phase_error_deg", "rms_gain_error_db", "worst_insertion_loss_db",
                  "return_loss_db", "group_return_loss_db", "pi180_return_loss_db", "pi90_return_loss_db")


def figure_table(rows):
    lines = [f"{'view':<8}{'corner':<8}" + "".join(f"{name[:22]:>24}" for name in FIGURE_COLUMNS)]
    for view, corner, figures in rows:
        lines.append(f"{view:<8}{corner:<8}" + "".join(f"{figures[name]:>24.3f}" for name in FIGURE_COLUMNS))
    return lines


def load_datasets(folders):
    """Leaf admittances of every view and corner; folders maps view to its signoff --out folder."""
    sections = corner_caps()
    datasets = []
    for view, folder in folders.items():
        for corner, section in sections.items():
            frequency, admittance = read_leaf_ports(Path(folder) / "spec" / "leaf_ports" / corner)
            band = (frequency >= BAND[0] - 1) & (frequency <= BAND[1] + 1)
            admittance = {leaf: values[:, band] for leaf, values in admittance.items()}
            datasets.append((view, corner, frequency[band], admittance, section))
    return datasets


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mobius_vane.trim",
        description="Centre the inductors and caps between the two views of the switches at every corner.")
    parser.add_argument("--split", required=True, help="signoff --out folder of leaf_ports, finger-by-finger view")
    parser.add_argument("--merged", required=True, help="signoff --out folder of leaf_ports, merged view")
    parser.add_argument("--write", action="store_true", help="write the trimmed values into circuits/")
    parser.add_argument("--summary", help="JSON file for the figures before and after")
    arguments = parser.parse_args(argv)

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    try:
        careas = cap_area_per_corner(kit / CORNER_CAPS)
        wrappers = read_wrappers(WRAPPERS)
        sides = read_cap_sides()
        trim = Trim(load_datasets({"split": arguments.split, "merged": arguments.merged}),
                    wrappers, sides, cap_nets(), careas)
    except (NetlistError, MeasurementError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    start = trim.pack(read_inductor_groups(wrappers), sides)
    before = trim.figures(start)
    print(f"Before, objective {trim.objective(start):.4f}:")
    print("\n".join(figure_table(before)))

    vector, how = trim.run(start)
    if vector is start:
        print("trim: no search improved on the values in circuits/, nothing written", file=sys.stderr)
        return 1
    inductors, new_sides = trim.unpack(vector)
    rounded = trim.pack({name: round(value * 1e13) / 1e13 for name, value in inductors.items()},
                        {name: round(value, 2) for name, value in new_sides.items()})
    after = trim.figures(rounded)
    print(f"After the {how}, objective {trim.objective(rounded):.4f}:")
    print("\n".join(figure_table(after)))
    inductors, new_sides = trim.unpack(rounded)
    for name, value in inductors.items():
        print(f"{name:<24}{value * 1e12:8.1f} pH")
    for name, value in new_sides.items():
        print(f"{name:<24}{value:8.2f} um, {cmim_farads(value, careas['typ']) * 1e15:.1f} fF at typical")

    if arguments.summary:
        Path(arguments.summary).write_text(json.dumps(
            {"before": [[view, corner, {name: float(figures[name]) for name in FIGURE_COLUMNS}]
                        for view, corner, figures in before],
             "after": [[view, corner, {name: float(figures[name]) for name in FIGURE_COLUMNS}]
                       for view, corner, figures in after]},
            indent=1))
    if arguments.write:
        write_inductors(WRAPPERS, inductors)
        write_caps(ROOT, new_sides, careas["typ"])
        print("wrote circuits/mobius_vane.spice and the leaf caps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
