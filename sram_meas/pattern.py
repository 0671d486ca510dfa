import math
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ["cycle", "edge_ns", "cen", "wen", "addr", "data"]
WORDS = 16
WORD_MASK = 0xFFFF


@dataclass(frozen=True)
class Cycle:
    index: int
    edge_ns: float
    cen: int
    wen: int
    addr: int
    data: int
    is_read: bool = False
    expected: int | None = None     # Q word after this cycle, None while unknown

    @property
    def is_write(self):
        return self.cen == 0 and self.wen == 0


def _field(text, convert, low, high, what, where):
    try:
        value = convert(text)
    except ValueError:
        raise ValueError(f"{where}: {what} {text!r} is not a number") from None
    if not low <= value <= high:
        raise ValueError(f"{where}: {what} {text!r} out of range")
    return value


def parse_rows(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such pattern file")

    header = None
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = [f.strip() for f in text.split(",")]
        where = f"{path}:{number}"
        if header is None:
            if fields != COLUMNS:
                raise ValueError(f"{where}: columns {fields}, expected {COLUMNS}")
            header = fields
            continue
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{where}: {len(fields)} fields, expected {len(COLUMNS)}")

        index = _field(fields[0], int, 0, math.inf, "cycle", where)
        if index != len(rows):
            raise ValueError(f"{where}: cycle {index} out of sequence, expected {len(rows)}")
        edge = _field(fields[1], float, -math.inf, math.inf, "edge_ns", where)
        if not math.isfinite(edge) or (rows and edge <= rows[-1].edge_ns):
            raise ValueError(f"{where}: edge_ns {fields[1]} does not increase")
        rows.append(Cycle(
            index=index,
            edge_ns=edge,
            cen=_field(fields[2], int, 0, 1, "cen", where),
            wen=_field(fields[3], int, 0, 1, "wen", where),
            addr=_field(fields[4], int, 0, WORDS - 1, "addr", where),
            data=_field(fields[5], lambda s: int(s, 16), 0, WORD_MASK, "data", where),
        ))

    if header is None or not rows:
        raise ValueError(f"{path}: no cycles")
    return rows


def expected_words(rows):
    """Run the pattern through a behavioural memory and fill in reads and the Q word."""
    memory = [None] * WORDS
    q = None
    result = []
    for row in rows:
        is_read = row.cen == 0 and row.wen == 1
        if row.cen == 0 and row.wen == 0:
            memory[row.addr] = row.data
        elif is_read:
            q = memory[row.addr]
        result.append(Cycle(row.index, row.edge_ns, row.cen, row.wen, row.addr, row.data, is_read, q))
    return result


def read_pattern(path):
    return expected_words(parse_rows(path))
