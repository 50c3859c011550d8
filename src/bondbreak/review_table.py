from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

DIRECTIVE = re.compile(r"^(\s*)\.\. list-table::")
OPTION = re.compile(r"^\s+:([\w-]+):(.*)$")
LITERAL = re.compile(r"`+([^`]+)`+")


@dataclass
class Row:
    line: int                          # line of the row's `* -` in the file
    cells: list[str]

    def name(self) -> str:
        first = self.cells[0].split() if self.cells else []
        return f"row at line {self.line}" + (f" ({first[0]})" if first else "")


@dataclass
class Table:
    line: int
    header: list[str]
    rows: list[Row]


# READER

def read_tables(path: Path) -> list[Table]:
    lines = Path(path).read_text().splitlines()
    tables = []
    i = 0
    while i < len(lines):
        match = DIRECTIVE.match(lines[i])
        if match:
            table, i = _read_table(path, lines, i, len(match.group(1)))
            tables.append(table)
        else:
            i += 1
    if not tables:
        raise ValueError(f"{path}: no list-table")
    return tables


def _read_table(path, lines, start, indent):
    options = {}
    i = start + 1
    while i < len(lines) and OPTION.match(lines[i]):
        key, value = OPTION.match(lines[i]).groups()
        options[key] = value.strip()
        i += 1

    rows: list[Row] = []
    row_indent = cell_indent = None
    while i < len(lines):
        text = lines[i]
        stripped = text.strip()
        depth = len(text) - len(text.lstrip())
        if not stripped:
            i += 1
            continue
        if depth <= indent:
            break

        # row, cell or continuation
        if stripped.startswith("* -"):
            if row_indent is None:
                row_indent = depth
            if depth != row_indent:
                raise ValueError(f"{path}: line {i + 1}: a row that does not line up with the table's rows")
            rows.append(Row(i + 1, [stripped[3:].strip()]))
            cell_indent = depth + 2
        elif rows and stripped.startswith("-") and depth == cell_indent and stripped[1:2] in ("", " "):
            rows[-1].cells.append(stripped[1:].strip())
        elif rows and depth > cell_indent:
            cells = rows[-1].cells
            cells[-1] = f"{cells[-1]} {stripped}".strip()
        else:
            within = f", in the {rows[-1].name()}" if rows else ""
            raise ValueError(f"{path}: line {i + 1}{within}: "
                             f"neither a row, a cell nor a cell's continuation: {stripped!r}")
        i += 1

    if options.get("header-rows") != "1":
        raise ValueError(f"{path}: line {start + 1}: the list-table has no ':header-rows: 1'")
    if not rows:
        raise ValueError(f"{path}: line {start + 1}: the list-table has no rows")
    return Table(start + 1, rows[0].cells, rows[1:]), i


# CHECKS

def check(path: Path, root: Path, finding_ids: list[str], severities: list[str]) -> list[Row]:
    """Every row of every list-table in `path`, or ValueError naming the first row at fault."""
    rows = []
    for table in read_tables(path):
        for column in ("Finding", "Severity", "Test or run"):
            if column not in table.header:
                raise ValueError(f"{path}: line {table.line}: the header has no column {column!r}")
        severity = table.header.index("Severity")
        tests = table.header.index("Test or run")

        for row in table.rows:
            where = f"{path}: {row.name()}"
            if len(row.cells) != len(table.header):
                raise ValueError(f"{where}: {len(row.cells)} cells against the header's {len(table.header)}")
            for title, cell in zip(table.header, row.cells):
                if not cell:
                    raise ValueError(f"{where}: the cell {title!r} is empty")
            if row.cells[severity] not in severities:
                raise ValueError(f"{where}: severity {row.cells[severity]!r} "
                                 f"is not one of {', '.join(severities)}")
            problems = _missing_tests(row.cells[tests], Path(root))
            if problems:
                raise ValueError(f"{where}: {'; '.join(problems)}")
            rows.append(row)

    named = {row.cells[0].split()[0] for row in rows}
    missing = [finding for finding in finding_ids if finding not in named]
    if missing:
        raise ValueError(f"{path}: no row for finding {', '.join(missing)}")
    return rows


def _missing_tests(cell: str, root: Path) -> list[str]:
    problems = []
    last_file = None
    for token in LITERAL.findall(cell):
        if token.startswith("::"):
            if last_file is None:
                problems.append(f"{token} follows no test file")
                continue
            file, names = last_file, token[2:]
        elif token.startswith("tests/"):
            file, _, names = token.partition("::")
            last_file = file
        else:
            continue

        if not (root / file).exists():
            problems.append(f"{file} does not exist")
            continue
        if names:
            name = names.split("::")[-1]
            source = (root / file).read_text()
            if not re.search(rf"^\s*(async\s+)?def {re.escape(name)}\(", source, re.M):
                problems.append(f"{file} defines no {name}")
    return problems
