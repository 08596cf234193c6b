# -----------------------------------------------------------------------------
# benchdeck.py  committed bench decks without their own cells
# -----------------------------------------------------------------------------
import re

from nevsize import spice

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def split(text: str, name: str) -> tuple[str, str]:
    """Title line and body of a bench deck, without its cells, includes and .end."""
    text = re.sub(r"^\.subckt .*?^\.ends\n", "", text, flags=re.M | re.S)
    text = re.sub(r"^\.include .*\n", "", text, flags=re.M)
    title, body = text.split("\n", 1)
    body, end = body.rsplit("\n.end", 1)
    assert end.strip() == "", f"{name} does not end with .end"
    return title, body


def figures(log: str, names, where: str) -> dict:
    """Each named figure of a log, found on exactly one line 'name = number'."""
    found = {}
    for name in names:
        lines = re.findall(rf"^{name}\b.*$", log, re.M)
        if len(lines) != 1:
            raise spice.SpiceError(f"{len(lines)} {name} lines in {where}")
        match = re.fullmatch(rf"{name}\s*=\s*({NUMBER})\s*", lines[0])
        if not match:
            raise spice.SpiceError(f"garbled figure line in {where}: {lines[0]!r}")
        found[name] = float(match.group(1))
    return found
