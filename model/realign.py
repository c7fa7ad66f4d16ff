"""Realignment errors after wake from the wake bench's table, worst of each sign at the calibrated code."""

import math
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

TABLE = Path(__file__).resolve().parent / "realign_errors.csv"
HEADER = ["corner", "code", "phase", "first_fb_error_ps"]


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    corner: str
    code: int
    phase: float
    error: float


@dataclass(frozen=True)
class Bounds:
    """Worst late (positive or zero) and early (negative) error in seconds, None where no row has that sign."""
    late: float | None
    early: float | None
    codes: dict
    pooled: bool


def read_table(path=TABLE):
    """Rows of corner,code,phase,first_fb_error_ps after one comment line; an optional header line is skipped."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"the realignment table {path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines()]
    if not lines or not lines[0].startswith("#"):
        raise TableError(f"{path} does not begin with the comment line that names its generator")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        fields = [field.strip() for field in line.split(",")]
        if fields == HEADER:
            continue
        if len(fields) != 4:
            raise TableError(f"{path}:{number} has {len(fields)} fields, not corner,code,phase,first_fb_error_ps")
        corner, code, phase, error = fields
        try:
            row = Row(corner, int(code), float(phase), float(error) * 1e-12)
        except ValueError:
            raise TableError(f"{path}:{number} is garbled: {line!r}") from None
        if not corner or not 0 <= row.code <= 7 or not math.isfinite(row.phase) or not math.isfinite(row.error):
            raise TableError(f"{path}:{number} is out of range: {line!r}")
        rows.append(row)
    if not rows:
        raise TableError(f"{path} holds no rows")
    return rows


def calibrated_code(rows, corner):
    """The code with the most rows at a corner; a tie cannot name the calibrated code and fails."""
    counts = Counter(row.code for row in rows if row.corner == corner).most_common()
    if len(counts) > 1 and counts[0][1] == counts[1][1]:
        tied = sorted(code for code, count in counts if count == counts[0][1])
        raise TableError(f"codes {tied} tie for the most rows at {corner}, so none is the calibrated code")
    return counts[0][0]


def bounds(rows, corner):
    """Worst error of each sign over phases at the corner's calibrated code.

    A corner without rows takes the worst of each sign over every corner in the table, each
    at its own calibrated code, and says so through pooled.
    """
    corners = sorted({row.corner for row in rows})
    pooled = corner not in corners
    chosen = corners if pooled else [corner]
    codes = {name: calibrated_code(rows, name) for name in chosen}
    errors = [row.error for row in rows if row.corner in codes and row.code == codes[row.corner]]
    late = [error for error in errors if error >= 0]
    early = [error for error in errors if error < 0]
    return Bounds(max(late) if late else None, min(early) if early else None, codes, pooled)
