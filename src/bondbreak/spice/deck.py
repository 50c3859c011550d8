from __future__ import annotations

import re
from pathlib import Path

DECKS = Path(__file__).with_name("decks")
# {{name}}; single braces are SPICE's own expressions, left alone
_SLOT = re.compile(r"\{\{(\w+)\}\}")


def render(template: str, **values) -> str:
    text = (DECKS / template).read_text() if template.endswith(".sp") else template
    slots = set(_SLOT.findall(text))
    missing = slots - values.keys()
    extra = values.keys() - slots
    if missing or extra:
        raise ValueError(f"deck {template}: unfilled {sorted(missing)}, unknown {sorted(extra)}")
    return _SLOT.sub(lambda m: str(values[m.group(1)]), text)
