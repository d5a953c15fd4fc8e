"""Where the process kit's files lie, and the identity of its model files.

The kit's files are used where they lie under $PDK_ROOT; nothing is copied into the
repository.
"""
from __future__ import annotations

import hashlib
import os
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import config


class KitError(RuntimeError):
    """A kit, a kit file or a tool is missing."""


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def combined_lib(self) -> Path:
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def hd_liberty_dir(self) -> Path:
        return self.root / "libs.ref" / "sky130_fd_sc_hd" / "lib"

    def hd_liberty(self, name: str = config.KIT_LIBERTY) -> Path:
        return self.hd_liberty_dir / name

    @property
    def hd_spice(self) -> Path:
        return self.root / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

    @property
    def hd_mag_dir(self) -> Path:
        return self.root / "libs.ref" / "sky130_fd_sc_hd" / "mag"

    @property
    def magicrc(self) -> Path:
        return self.root / "libs.tech" / "magic" / f"{self.name}.magicrc"

    def require(self, *paths: Path) -> None:
        for p in paths:
            if not p.exists():
                raise KitError(f"kit {self.name}: missing file {p}")

    def model_files(self, section: str = config.PROCESS_CORNER) -> list[Path]:
        """Every file a deck's `.lib combined/sky130.lib.spice <section>` loads:
        the library itself and, recursively, each .include and .lib it names
        (relative to the including file)."""
        seen: list[Path] = []

        def visit(path: Path, want_section: str | None) -> None:
            path = path.resolve()
            if not path.exists():
                raise KitError(f"kit {self.name}: model file {path} is missing")
            if want_section is None and path in seen:
                return
            if path not in seen:
                seen.append(path)
            inside = want_section is None
            for line in path.read_text(errors="replace").splitlines():
                w = line.strip().split()
                if not w:
                    continue
                key = w[0].lower()
                if want_section is not None:
                    if key == ".lib" and len(w) == 2 and w[1].lower() == want_section.lower():
                        inside = True
                        continue
                    if key == ".endl" and inside:
                        inside = False
                        continue
                if not inside:
                    continue
                if key == ".include" and len(w) >= 2:
                    visit(path.parent / w[1].strip("\"'"), None)
                elif key == ".lib" and len(w) >= 3:
                    visit(path.parent / w[1].strip("\"'"), w[2])

        visit(self.combined_lib, section)
        return seen

    def model_identity(self, section: str = config.PROCESS_CORNER) -> str:
        """A digest of the model files a deck loads (path, size, mtime of each).

        Part of every cache key, so that a changed model file means new runs.
        """
        h = hashlib.sha256()
        for p in self.model_files(section):
            st = p.stat()
            h.update(f"{p}|{st.st_size}|{int(st.st_mtime)}\n".encode())
        return h.hexdigest()


def get_kit(name: str = config.KIT_NAME) -> Kit:
    """Find kit `name` under $PDK_ROOT; raise KitError with a clear message if absent."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set: the sky130A kit is needed under $PDK_ROOT")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit '{name}' not found under PDK_ROOT={pdk_root}")
    kit = Kit(name=name, root=root)
    kit.require(kit.combined_lib, kit.hd_liberty())
    return kit


def require_tool(tool: str) -> str:
    """Path of `tool` on PATH, or KitError naming it."""
    p = shutil.which(tool)
    if not p:
        raise KitError(f"tool '{tool}' is not on PATH")
    return p
