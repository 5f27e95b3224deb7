import math
import re

# a number as the generators print it, e.g. -3.6975345888377265e-01, 57 or 50.10
NUMBER = re.compile(r"[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?")
RELATIVE = 1e-9
ABSOLUTE = 1e-12


def same_text(made, committed, relative=RELATIVE, absolute=ABSOLUTE):
    """True when both texts hold the same words and numbers within relative.

    Floating-point text differs between machines in the last digits, so the
    numbers are compared as numbers and everything between them exactly.
    """
    if NUMBER.split(made) != NUMBER.split(committed):
        return False
    made_numbers = NUMBER.findall(made)
    committed_numbers = NUMBER.findall(committed)
    if len(made_numbers) != len(committed_numbers):
        return False
    return all(math.isclose(float(a), float(b), rel_tol=relative, abs_tol=absolute)
               for a, b in zip(made_numbers, committed_numbers))
