"""Reader for ngspice wrdata files, written with wr_singlescale and wr_vecnames set.

ngspice-45 writes one header line, then a row a point. A complex vector takes two columns (real,
then imaginary) and its name appears over both. Expressions keep their text, spaces included.
"""

import re
from pathlib import Path

import numpy as np

from heiquad.measure import MeasureError

__all__ = ["read_wrdata"]

_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_ROW = re.compile(rf"\s*{_NUMBER}(?:\s+{_NUMBER})*\s*")


def _split_header(line, names):
    """Header fields, left to right.

    A wanted name that has whitespace in it is matched whole; everything else is
    split on whitespace.
    """
    spaced = sorted({n for n in names if re.search(r"\s", n)}, key=len, reverse=True)
    low = line.lower()
    fields, pos, end = [], 0, len(line)
    while True:
        while pos < end and line[pos].isspace():
            pos += 1
        if pos >= end:
            return fields
        for n in spaced:
            stop = pos + len(n)
            if low.startswith(n.lower(), pos) and (stop == end or line[stop].isspace()):
                break
        else:
            stop = pos
            while stop < end and not line[stop].isspace():
                stop += 1
        fields.append(line[pos:stop])
        pos = stop


def _lookup(columns, name, path):
    """The vector for a wanted name: exact name first, else the one whose name differs in case only."""
    if name in columns:
        found = columns[name]
    else:
        hits = [k for k in columns if k.lower() == name.lower()]
        if not hits:
            raise MeasureError(f"{path}: no column {name!r}; the header has {sorted(columns)}")
        if len(hits) > 1:
            raise MeasureError(f"{path}: {name!r} matches several columns {hits} (case differs only)")
        found = columns[hits[0]]
    if found is None:
        raise MeasureError(f"{path}: {name!r} names more than one vector in the header")
    return found


def read_wrdata(path, names, complex_names=None):
    """Vectors from an ngspice wrdata file: dict name -> numpy array.

    names: the vectors wanted, as written in the header (e.g. "v(bp)"); a name that
    differs from the header in letter case only is accepted, since ngspice names
    are case-insensitive. The result holds each wanted name and the scale, under
    the scale's header name ("frequency", "time", ...).

    complex_names: the wanted names that are complex (AC). Given, it is the rule:
    each of those must take two columns, and a name printed twice that is not in it
    is two real vectors (then not wanted by that name). Left out (None), a name
    printed twice in a row is read as one complex vector, as ngspice writes it.
    Complex vectors come back as complex arrays, the others as float arrays.

    Raises MeasureError on a missing or unreadable file, a missing header, a wanted
    name not in the header, a complex name written as one column, a ragged row, a
    non-numeric or non-finite token, a second header, or no data rows.
    """
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names or not all(isinstance(n, str) and n.strip() for n in names):
        raise MeasureError(f"names must be a non-empty list of vector names, got {names!r}")
    if isinstance(complex_names, str):
        complex_names = [complex_names]
    cplx = None if complex_names is None else {n.lower() for n in complex_names}
    if cplx is not None and not cplx <= {n.lower() for n in names}:
        raise MeasureError(f"complex_names {sorted(cplx)} are not all among names {names}")

    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"cannot read wrdata file {path}: {exc}") from exc
    lines = text.splitlines()
    first = next((i for i, s in enumerate(lines) if s.strip()), None)
    if first is None:
        raise MeasureError(f"{path}: empty file")
    header = lines[first]
    if _ROW.fullmatch(header):
        raise MeasureError(f"{path}: no header line (ngspice needs 'set wr_vecnames')")
    fields = _split_header(header, names)

    rows = []
    for lineno, line in enumerate(lines[first + 1 :], start=first + 2):
        if not line.strip():
            continue
        if not _ROW.fullmatch(line):
            bad = next((tok for tok in line.split() if not re.fullmatch(_NUMBER, tok)), line.strip())
            hint = " (a second header: 'set appendwrite'?)" if line.split()[0] == fields[0] else ""
            raise MeasureError(f"{path}:{lineno}: non-numeric token {bad!r}{hint}")
        row = line.split()
        if len(row) != len(fields):
            hint = ""
            if not rows:
                hint = (
                    f"; header fields {fields}: a vector name with spaces in it"
                    f" must be among names to be read whole"
                )
            raise MeasureError(
                f"{path}:{lineno}: {len(row)} columns where the header has {len(fields)} names{hint}"
            )
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: header but no data rows")
    data = np.array(rows, dtype=float)
    if not np.isfinite(data).all():
        r, c = np.argwhere(~np.isfinite(data))[0]
        raise MeasureError(f"{path}: non-finite value in row {r + 1}, column {c + 1} ({fields[c]})")

    # Columns to vectors: the scale first; a name printed twice in a row is a
    # complex vector (real, imaginary); a later copy of the scale's name is the
    # scale repeated (wr_singlescale off).
    scale_name = fields[0]
    columns = {scale_name: data[:, 0]}
    j = 1
    while j < len(fields):
        name = fields[j]
        if name.lower() == scale_name.lower():
            if not np.array_equal(data[:, j], data[:, 0]):
                raise MeasureError(f"{path}: column {j + 1} is named {name!r} but differs from the scale")
            j += 1
            continue
        pair = j + 1 < len(fields) and fields[j + 1] == name
        if pair and (cplx is None or name.lower() in cplx):
            vec = data[:, j] + 1j * data[:, j + 1]
            j += 2
        else:
            if cplx is not None and name.lower() in cplx:
                raise MeasureError(f"{path}: {name!r} is wanted complex but is written as one column")
            vec = data[:, j]
            j += 1
        columns[name] = None if name in columns else vec  # None: ambiguous, refused if wanted

    out = {scale_name: columns[scale_name]}
    for n in names:
        out[n] = _lookup(columns, n, path)
    return out
