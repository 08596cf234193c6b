# -----------------------------------------------------------------------------
# benchdeck.py  committed bench decks without their own cells
# -----------------------------------------------------------------------------
import re


def split(text: str, name: str) -> tuple[str, str]:
    """Title line and body of a bench deck, without its cells, includes and .end."""
    text = re.sub(r"^\.subckt .*?^\.ends\n", "", text, flags=re.M | re.S)
    text = re.sub(r"^\.include .*\n", "", text, flags=re.M)
    title, body = text.split("\n", 1)
    body, end = body.rsplit("\n.end", 1)
    assert end.strip() == "", f"{name} does not end with .end"
    return title, body
