"""Small readers of a SPICE deck shared by the measurement scripts."""
import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def tran_stop(text):
    """Stop time of the deck's .tran line, in seconds (ValueError when missing or unreadable)."""
    m = re.search(r"^\.tran\s+\S+\s+(\S+)", text, re.M | re.I)
    if not m:
        raise ValueError("the deck has no .tran line")
    v = m.group(1).lower()
    num = re.match(r"^([0-9.]+(?:e[+-]?[0-9]+)?)([a-z]*)$", v)
    if not num:
        raise ValueError(f"unreadable .tran stop time {v}")
    unit = num.group(2)
    if unit.startswith("meg"):
        return float(num.group(1)) * 1e6
    return float(num.group(1)) * (SCALE[unit[0]] if unit and unit[0] in SCALE else 1.0)
