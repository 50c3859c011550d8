from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CATALOGUE = Path(__file__).with_name("cells.toml")


@dataclass(frozen=True)
class Output:
    name: str
    function: str
    three_state: str | None = None


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[Output, ...]
    pg_pins: dict = field(default_factory=dict, compare=False)


def load(path: Path = CATALOGUE) -> dict[str, Cell]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise ValueError(f"cell catalogue {path}: {err}") from err
    pg = data.get("pg_pins")
    if not pg:
        raise ValueError(f"cell catalogue {path}: no [pg_pins]")
    cells = {}
    for name, spec in data.get("cells", {}).items():
        try:
            outs = tuple(Output(o, d["function"], d.get("three_state"))
                         for o, d in spec["outputs"].items())
            cells[name] = Cell(name, tuple(spec["inputs"]), outs, pg)
        except (KeyError, TypeError) as err:
            raise ValueError(f"cell catalogue {path}: cell {name}: missing or garbled {err}") from err
    if not cells:
        raise ValueError(f"cell catalogue {path}: no cells")
    return cells
