import math

import numpy as np

from . import CheckError


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_columns(path, names, scale=None):
    """The scale and the columns `names` of a wrdata file written with wr_singlescale and
    wr_vecnames, with the line number of each row. The first column is the plot's scale; after an
    operating point ngspice picks whichever vector it likes for it, so it is checked by name only
    where `scale` is given."""
    try:
        with open(path, encoding="ascii") as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise CheckError(f"{path} holds no data")
    number, header = numbered[0]
    if scale is not None and header[0] != scale:
        raise CheckError(f"{path}:{number}: first line {' '.join(header)[:60]!r} is not a wr_vecnames "
                         f"header starting with {scale}")
    if scale is None and any(is_number(field) for field in header):
        raise CheckError(f"{path}:{number}: first line {' '.join(header)[:60]!r} is not a wr_vecnames header")
    columns = {}
    for name in names:
        count = header[1:].count(name)
        if count != 1:
            found = "not" if count == 0 else f"{count} times"
            raise CheckError(f"{path}: vector {name!r} is {found} in the header ({' '.join(header[1:])[:80]})")
        columns[name] = header.index(name, 1)

    rows, row_lines = [], []
    for number, fields in numbered[1:]:
        if len(fields) != len(header):
            raise CheckError(f"{path}:{number}: {len(fields)} columns where the header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise CheckError(f"{path}:{number}: unparsed line {' '.join(fields)[:60]!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise CheckError(f"{path}:{number}: value that is not finite in {' '.join(fields)[:60]!r}")
        rows.append(row)
        row_lines.append(number)

    data = np.array(rows).reshape(len(rows), len(header))
    return data[:, 0], {name: data[:, column] for name, column in columns.items()}, row_lines
