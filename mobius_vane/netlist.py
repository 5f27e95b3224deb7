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


def inductors(path):
    """Every instance of the lumped inductor, keyed subcircuit.instance, in henries."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    found = {}
    scope = "top"
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            scope = words[1]
            continue
        if keyword == ".ends":
            scope = "top"
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if not keyword.startswith("x") or not positional or positional[-1].lower() != "inductor":
            continue
        values = [word.split("=", 1)[1] for word in words if word.lower().startswith("l=")]
        if len(values) != 1:
            raise NetlistError(f"{path}:{number}: inductor {words[0]} has no single l=")
        try:
            found[f"{scope}.{words[0]}"] = spice_number(values[0])
        except NetlistError as error:
            raise NetlistError(f"{path}:{number}: {error}") from None
    if not found:
        raise NetlistError(f"{path} holds no inductor")
    return found


def oversized_inductors(path, limit=INDUCTOR_LIMIT_H):
    return {name: value for name, value in inductors(path).items() if value > limit}
