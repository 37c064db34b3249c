"""The tester's record and the codes file.

Record: CSV, one reading a line, no quoting, header
    die,insertion,temp_c,vdd,tc,mag,current_a
(current_a is IOUT0 in A, sourced). A header with no readings is the start of
a die; a file with no header is empty and fails. Codes file: `name = value`
lines, written whole (through a temporary file) and only at the end.
"""

import math
import os

from .procedure import MAG_RANGE, TC_RANGE, RecordError, Row

HEADER = ("die", "insertion", "temp_c", "vdd", "tc", "mag", "current_a")


def _field(name, where, column, text, kind):
    try:
        return kind(text)
    except ValueError:
        raise RecordError(f"{name} {where}: {column} {text!r} is not "
                          f"{'an integer' if kind is int else 'a number'} (garbled line)") from None


def parse_record(text, name="record"):
    """Rows from the record's text; raises RecordError naming the line."""
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise RecordError(f"{name}: empty record (no header)")
    header = tuple(f.strip() for f in lines[0].split(","))
    if header != HEADER:
        missing = [c for c in HEADER if c not in header]
        what = f"lacks column {', '.join(missing)}" if missing else "has its columns out of order or extra"
        raise RecordError(f"{name} line 1: header {what}; expected {','.join(HEADER)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        where = f"line {number}"
        fields = [f.strip() for f in line.split(",")]
        if len(fields) != len(HEADER):
            raise RecordError(f"{name} {where}: {len(fields)} fields, expected {len(HEADER)} (garbled line)")
        die = fields[0]
        if not die:
            raise RecordError(f"{name} {where}: no die name (garbled line)")
        insertion = _field(name, where, "insertion", fields[1], int)
        temp_c = _field(name, where, "temp_c", fields[2], float)
        vdd = _field(name, where, "vdd", fields[3], float)
        tc = _field(name, where, "tc", fields[4], int)
        mag = _field(name, where, "mag", fields[5], int)
        current = _field(name, where, "current_a", fields[6], float)
        if not TC_RANGE[0] <= tc <= TC_RANGE[1] or not MAG_RANGE[0] <= mag <= MAG_RANGE[1]:
            raise RecordError(f"{name} {where}: code tc={tc} mag={mag} outside 0..31, 0..63")
        rows.append(Row(die, insertion, temp_c, vdd, tc, mag, current, line=number))
    return rows


def read_record(path):
    """Rows from a record file; raises RecordError."""
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except OSError as e:
        raise RecordError(f"{path}: cannot read ({e.strerror})") from None
    except UnicodeDecodeError:
        raise RecordError(f"{path}: not text (garbled record)") from None
    return parse_record(text, name=str(path))


def format_row(row):
    current = f"{row.current_a:.10e}" if math.isfinite(row.current_a) else str(row.current_a)
    return f"{row.die},{row.insertion},{row.temp_c:g},{row.vdd:g},{row.tc},{row.mag},{current}"


def _write(path, text):
    tmp = f"{path}.tmp{os.getpid()}"
    with open(tmp, "w", encoding="utf-8") as f:
        f.write(text)
    os.replace(tmp, path)


def write_record(path, rows):
    _write(path, "\n".join([",".join(HEADER)] + [format_row(r) for r in rows]) + "\n")


def codes_text(die, codes):
    lines = [f"die = {die}"] + codes.lines() + [
        f"tc_zero = {codes.tc_zero:.4f}",
        f"current_a = {codes.current_a:.10e}",
    ] + [f"slope_tc{c} = {s:.6e}" for c, s in codes.slopes]
    return "\n".join(lines) + "\n"


def write_codes(path, die, codes):
    _write(path, codes_text(die, codes))
