from __future__ import annotations

import functools
import hashlib
import os
import re
import threading
from pathlib import Path

# A session spends most of its start parsing the kit's model section, whose subcircuits cover every
# device of the kit. The section is written out once as one file holding the same statements in the
# same order, less the subcircuits that no instance of the deck reaches, so that the models a deck
# uses and the order ngspice builds them in are unchanged.
_LIB_LINE = re.compile(r"^\s*\.lib\s+(\"[^\"]+\"|'[^']+'|\S+)\s+(\S+)\s*$", re.I | re.M)
_INCLUDE_LINE = re.compile(r"^\s*\.(?:include|inc)\s+(\"[^\"]+\"|'[^']+'|\S+)", re.I | re.M)
REDUCED_FORMAT = "1"    # part of every reduced file's name and text: a change writes them anew


class ModelError(RuntimeError):
    """A model section that can't be read: a missing file or section, an unclosed block."""


def _unquote(word: str) -> str:
    return word.strip("\"'")


def _statements(text: str) -> list[str]:
    """The text's statements, each a line with its `+` continuation lines joined by newlines.
    Comment and blank lines are dropped; a continuation line joins the statement before them, as
    ngspice reads it."""
    out = []
    for line in text.splitlines():
        head = line.lstrip()
        if not head or head.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise ModelError(f"a continuation line with no statement before it: {line[:60]}")
            out[-1] += "\n" + line
        else:
            out.append(line)
    return out


@functools.lru_cache(maxsize=None)
def _read(path: str, mtime_ns: int, size: int) -> tuple:
    return tuple(_statements(Path(path).read_text(encoding="latin-1")))


def _file_statements(path: Path) -> tuple:
    if not path.is_file():
        raise ModelError(f"model file missing: {path}")
    st = path.stat()
    return _read(str(path.resolve()), st.st_mtime_ns, st.st_size)


def _first_word(statement: str) -> str:
    parts = statement.split(None, 1)
    return parts[0].lower() if parts else ""


def _section(path: Path, section: str) -> list[str]:
    """The statements between `.lib SECTION` and its `.endl` in the file `path`."""
    body, inside = [], False
    for st in _file_statements(path):
        word = _first_word(st)
        words = st.split()
        if not inside and word == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
            inside = True
        elif inside and word == ".endl":
            return body
        elif inside:
            body.append(st)
    raise ModelError(f"{path}: no section {section}" if not inside else f"{path}: section {section} "
                     "has no .endl")


def flatten(path: Path, section: str, _depth: int = 0) -> list[str]:
    """The section's statements with every `.include` and `.lib FILE SECTION` replaced by what it
    reads, in order; files are found relative to the file that names them."""
    return _expand(_section(path, section), Path(path).parent, _depth)


def _expand(statements, base: Path, depth: int) -> list[str]:
    if depth > 32:
        raise ModelError(f"{base}: includes nest deeper than 32")
    out = []
    for st in statements:
        word = _first_word(st)
        words = st.split()
        if word in (".include", ".inc") and len(words) >= 2:
            inc = _resolve(_unquote(words[1]), base)
            out += _expand(_file_statements(inc), inc.parent, depth + 1)
        elif word == ".lib" and len(words) == 3:
            out += flatten(_resolve(_unquote(words[1]), base), words[2], depth + 1)
        elif word in (".lib", ".endl"):
            raise ModelError(f"a section opened or closed inside a section: {st[:60]}")
        else:
            out.append(st)
    return out


def _resolve(name: str, base: Path) -> Path:
    p = Path(name)
    return p if p.is_absolute() else base / p


def subckt_blocks(statements: list[str]) -> tuple[list, dict]:
    """(items, blocks): items are top-level statements or ("subckt", name) markers in order; blocks
    maps a lower-case subcircuit name to its statements, `.subckt` to `.ends`."""
    items, blocks, depth, current, name = [], {}, 0, None, None
    for st in statements:
        word = _first_word(st)
        if word == ".subckt":
            if depth == 0:
                words = st.split()
                if len(words) < 2:
                    raise ModelError(f"a .subckt without a name: {st.splitlines()[0]}")
                name, current = words[1].lower(), []
            depth += 1
        if depth:
            current.append(st)
        else:
            items.append(st)
        if word == ".ends" and depth:
            depth -= 1
            if depth == 0:
                if name in blocks:
                    raise ModelError(f"subcircuit {name} is defined twice")
                blocks[name] = current
                items.append(("subckt", name))
    if depth:
        raise ModelError(f"subcircuit {name} has no .ends")
    return items, blocks


def instance_words(statements) -> set[str]:
    """Every lower-case word of every X instance (its subcircuit name among them)."""
    words = set()
    for st in statements:
        if st.lstrip()[:1] in ("x", "X"):
            words.update(w.lower() for w in st.replace("\n+", " ").split()[1:])
    return words


def reached(blocks: dict, wanted: set[str]) -> set[str]:
    """The subcircuit names in `blocks` that `wanted` names, and those their instances name, in turn."""
    keep, todo = set(), [w for w in wanted if w in blocks]
    while todo:
        name = todo.pop()
        if name in keep:
            continue
        keep.add(name)
        todo += [w for w in instance_words(blocks[name]) if w in blocks and w not in keep]
    return keep


def reduced_text(path: Path, section: str, wanted: set[str]) -> tuple[str, list[str]]:
    """(text, kept): one `.lib SECTION` of the flattened section, less the subcircuits `wanted` does
    not reach, and the names of the subcircuits kept."""
    items, blocks = subckt_blocks(flatten(Path(path), section))
    keep = reached(blocks, {w.lower() for w in wanted})
    lines = [f"* {section} of {path}, format {REDUCED_FORMAT}, less the subcircuits no instance "
             f"reaches; written by bondbreak for its runs",
             f"* subcircuits kept: {' '.join(sorted(keep)) or 'none'}", f".lib {section}"]
    for item in items:
        if isinstance(item, tuple):
            if item[1] in keep:
                lines += blocks[item[1]]
        else:
            lines.append(item)
    lines.append(f".endl {section}")
    return "\n".join(lines) + "\n", sorted(keep)


_lock = threading.Lock()


def reduced_lib(path: Path, section: str, wanted: set[str], out_dir: Path) -> Path:
    """The reduced section as a file in `out_dir`, named by its own bytes, written once."""
    text, _ = _reduced_cached(str(Path(path).resolve()), section, frozenset(w.lower() for w in wanted),
                              _stamp(Path(path)))
    digest = hashlib.sha256(text.encode()).hexdigest()[:20]
    # ngspice reads the deck in its run folder: a relative name would be taken from there
    out = Path(out_dir).resolve() / f"{Path(path).name}.{section}.{digest}.spice"
    if not out.is_file():
        out.parent.mkdir(parents=True, exist_ok=True)
        tmp = out.with_name(f"{out.name}.{os.getpid()}.{threading.get_ident()}.tmp")
        tmp.write_text(text)
        tmp.replace(out)
    return out


def _stamp(path: Path) -> tuple:
    if not path.is_file():
        raise ModelError(f"model file missing: {path}")
    st = path.stat()
    return st.st_mtime_ns, st.st_size


@functools.lru_cache(maxsize=256)
def _reduced_cached(path: str, section: str, wanted: frozenset, stamp: tuple) -> tuple:
    with _lock:
        return reduced_text(Path(path), section, set(wanted))


def deck_words(deck: str, base: Path) -> set[str]:
    """The X-instance words of a deck and of every file it includes (not of the `.lib` it reads)."""
    statements = _statements(deck)
    words = instance_words(statements)
    seen = set()
    todo = [_resolve(_unquote(m.group(1)), base) for m in _INCLUDE_LINE.finditer(deck)]
    while todo:
        p = todo.pop()
        if p in seen:
            continue
        seen.add(p)
        sts = _file_statements(p)
        words |= instance_words(sts)
        text = "\n".join(sts)
        todo += [_resolve(_unquote(m.group(1)), p.parent) for m in _INCLUDE_LINE.finditer(text)]
    return words


def with_reduced_models(deck: str, base: Path, out_dir: Path) -> str:
    """The deck with each `.lib FILE SECTION` line reading the reduced section instead."""
    matches = list(_LIB_LINE.finditer(deck))
    if not matches:
        return deck
    wanted = deck_words(deck, base)

    def swap(m: re.Match) -> str:
        lib = _resolve(_unquote(m.group(1)), base)
        return f'.lib "{reduced_lib(lib, m.group(2), wanted, out_dir)}" {m.group(2)}'
    return _LIB_LINE.sub(swap, deck)
