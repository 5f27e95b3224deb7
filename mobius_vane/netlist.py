import re
from pathlib import Path

INDUCTOR_LIMIT_H = 500e-12
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkg])?h?$")


class NetlistError(Exception):
    pass


def spice_number(text):
    """Value of a SPICE number with its scale suffix, such as 480.0p."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"cannot read '{text}' as a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# SUBCIRCUITS

def logical_lines(path):
    """Lines with comments dropped and continuations joined, each with its first line number."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split(";")[0].split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def instances(path):
    """Subcircuit instances by scope (a subcircuit's name, or top) and instance name.

    Each instance gives its nets, its model and its parameters as written.
    """
    scopes = {}
    scope = "top"
    for number, line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            scope = words[1]
            scopes.setdefault(scope, {})
            continue
        if keyword == ".ends":
            scope = "top"
            continue
        if not keyword.startswith("x"):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        if not nets:
            raise NetlistError(f"{path}:{number}: instance {words[0]} has no model")
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        scopes.setdefault(scope, {})[keyword] = {
            "nets": nets[:-1], "model": nets[-1].lower(), "parameters": parameters, "line": number}
    return scopes


# INDUCTORS

def inductors(path):
    """Every instance of the lumped inductor, keyed scope.instance, in henries."""
    found = {}
    for scope, members in instances(path).items():
        for name, entry in members.items():
            if entry["model"] != "inductor":
                continue
            if "l" not in entry["parameters"]:
                raise NetlistError(f"{path}:{entry['line']}: inductor {name} has no single l=")
            try:
                found[f"{scope}.{name}"] = spice_number(entry["parameters"]["l"])
            except NetlistError as error:
                raise NetlistError(f"{path}:{entry['line']}: {error}") from None
    if not found:
        raise NetlistError(f"{path} holds no inductor")
    return found


def oversized_inductors(path, limit=INDUCTOR_LIMIT_H):
    return {name: value for name, value in inductors(path).items() if value > limit}
