import math
import re
from pathlib import Path

import numpy as np

from .errors import MeasureError

MANTISSA = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)[eE]")


def _parse_row(path, number, tokens):
    row = []
    for token in tokens:
        try:
            value = float(token)
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric value {token!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: non-finite value {token!r}")
        row.append(value)
    return row


def _is_header(tokens):
    try:
        for token in tokens:
            float(token)
    except ValueError:
        return True
    return False


def _split_columns(path, table, header, names):
    """Return the time column and the named value columns."""
    columns = table.shape[1]
    repeated_scale = (
        columns > 2
        and columns % 2 == 0
        and all(np.array_equal(table[:, k], table[:, 0]) for k in range(2, columns, 2))
    )

    if header is not None:
        if len(header) != columns:
            raise MeasureError(f"{path}: header has {len(header)} names for {columns} columns")
        scale = header[0]
        if columns > 2 and all(header[k] == scale for k in range(0, columns, 2)):
            if not repeated_scale:
                raise MeasureError(f"{path}: the {scale} columns of the vector pairs differ")
            file_names = header[1::2]
            values = table[:, 1::2]
        else:
            file_names = header[1:]
            values = table[:, 1:]
        if names is not None and [n.lower() for n in names] != [n.lower() for n in file_names]:
            raise MeasureError(f"{path}: names {list(names)} do not match the header {file_names}")
        return table[:, 0], file_names, values

    if names is not None:
        if len(names) == columns - 1:
            return table[:, 0], list(names), table[:, 1:]
        if 2 * len(names) == columns and repeated_scale:
            return table[:, 0], list(names), table[:, 1::2]
        raise MeasureError(f"{path}: {len(names)} names do not fit {columns} columns")

    if repeated_scale:
        values = table[:, 1::2]
    else:
        values = table[:, 1:]
    return table[:, 0], [f"#{k + 1}" for k in range(values.shape[1])], values


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file into a dict of arrays keyed by vector name and 'time'.

    Files written without wr_vecnames carry no names, so their vectors are keyed
    '#1', '#2' and so on in the order of the wrdata command, unless names are given.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    header = None
    rows = []
    width = None
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if header is None and not rows and _is_header(tokens):
            header = tokens
            continue
        row = _parse_row(path, number, tokens)
        if width is None:
            width = len(row)
        elif len(row) != width:
            raise MeasureError(f"{path}:{number}: {len(row)} columns, expected {width}")
        rows.append(row)

    if not rows:
        raise MeasureError(f"{path}: no data rows")
    if len(rows) < 2:
        raise MeasureError(f"{path}: a single data row is not a waveform")
    if width < 2:
        raise MeasureError(f"{path}: a single column holds no vector")

    table = np.array(rows)
    time, file_names, values = _split_columns(path, table, header, names)

    steps = np.diff(time)
    if np.any(steps <= 0):
        first = int(np.argmax(steps <= 0))
        raise MeasureError(
            f"{path}: time does not increase after {time[first]:.9g} (data row {first + 2})"
        )

    data = {"time": time}
    for column, name in enumerate(file_names):
        if name.lower() in (key.lower() for key in data):
            raise MeasureError(f"{path}: vector {name!r} appears twice")
        data[name] = values[:, column].copy()
    return data


def _lookup(data, name):
    wanted = name.strip().lower()
    if not wanted:
        raise MeasureError("empty vector name in the signal expression")
    by_name = {key.lower(): key for key in data if key != "time"}
    if wanted in by_name:
        return data[by_name[wanted]]

    # ngspice itself reads a bare node name as its voltage
    if f"v({wanted})" in by_name:
        return data[by_name[f"v({wanted})"]]

    known = ", ".join(key for key in data if key != "time")
    raise MeasureError(f"no vector {name.strip()!r} in the data (has {known})")


def _terms(expression):
    """Split an expression at the signs outside parentheses, keeping each term's sign."""
    terms = []
    depth = 0
    sign = 1.0
    begin = 0
    for position, character in enumerate(expression):
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
            if depth < 0:
                break
        elif character in "+-" and depth == 0:
            piece = expression[begin:position]
            # a sign inside a factor's exponent (2.5e-3*v(a)) does not start a term
            if MANTISSA.fullmatch(piece.strip()):
                continue
            if position == len(expression) - len(expression.lstrip()) and character == "-":
                sign = -1.0
                begin = position + 1
                continue
            terms.append((sign, piece))
            sign = -1.0 if character == "-" else 1.0
            begin = position + 1
    if depth != 0:
        raise MeasureError(f"unbalanced parentheses in signal {expression!r}")
    terms.append((sign, expression[begin:]))
    return terms


def signal(data, expression):
    """Evaluate a vector name or a weighted sum of them, such as 'v(outp)-v(outn)' or '0.5*v(a)+0.5*v(b)'."""
    result = None
    for sign, term in _terms(expression):
        factor = 1.0
        if not term.strip():
            raise MeasureError(f"empty vector name in the signal expression {expression!r}")
        depth = 0
        star = None
        for position, character in enumerate(term):
            depth += (character == "(") - (character == ")")
            if character == "*" and depth == 0:
                if star is not None:
                    raise MeasureError(f"term {term.strip()!r} of signal {expression!r} has more than one factor")
                star = position
        if star is not None:
            text = term[:star].strip()
            try:
                factor = float(text)
            except ValueError:
                raise MeasureError(f"factor {text!r} in signal {expression!r} is not a number") from None
            if not math.isfinite(factor):
                raise MeasureError(f"factor {text!r} in signal {expression!r} is not finite")
            term = term[star + 1:]
        values = sign * factor * np.asarray(_lookup(data, term), dtype=float)
        result = values if result is None else result + values
    return result
