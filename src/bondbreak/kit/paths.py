from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

KNOWN_KITS = {"sky130A": "sky130_fd_sc_hd"}


class KitError(RuntimeError):
    """A kit file is missing, or the kit is not one bondbreak knows."""


@dataclass(frozen=True)
class Kit:
    root: Path          # $PDK_ROOT/<kit>
    library: str        # the standard-cell library, e.g. sky130_fd_sc_hd

    @property
    def model_lib(self) -> Path:
        return self._need(self.root / "libs.tech/combined/sky130.lib.spice")

    @property
    def spinit(self) -> Path:
        return self._need(self.root / "libs.tech/combined/spinit")

    @property
    def cell_netlist(self) -> Path:
        return self._need(self.root / f"libs.ref/{self.library}/spice/{self.library}.spice")

    @property
    def lef(self) -> Path:
        return self._need(self.root / f"libs.ref/{self.library}/lef/{self.library}.lef")

    def liberty(self, corner: str) -> Path:
        return self._need(self.root / f"libs.ref/{self.library}/lib/{self.library}__{corner}.lib")

    @staticmethod
    def _need(path: Path) -> Path:
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
        return path


def open_kit(name: str | None = None, pdk_root: str | os.PathLike | None = None) -> Kit:
    """The kit `name` (default $PDK, else sky130A) under `pdk_root` (default $PDK_ROOT)."""
    name = name or os.environ.get("PDK") or "sky130A"
    if name not in KNOWN_KITS:
        raise KitError(f"unknown kit '{name}': bondbreak knows {', '.join(sorted(KNOWN_KITS))}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit_root = Path(root) / name
    if not kit_root.is_dir():
        raise KitError(f"kit folder missing: {kit_root}")
    return Kit(kit_root, KNOWN_KITS[name])
