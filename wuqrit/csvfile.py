# CSV files with comment lines

import csv

from . import WuqritError


def numbered_rows(path, fields):
    """Each row of a CSV file whose lines starting with # are comments, with its line number.

    The columns must be fields, in order, and a row with a missing or empty value is refused.
    """
    with open(path) as handle:
        lines = [(number, line) for number, line in enumerate(handle, start=1) if not line.startswith("#")]
    reader = csv.DictReader(line for _, line in lines)
    if tuple(reader.fieldnames or ()) != tuple(fields):
        raise WuqritError(f"{path}: the columns are not {', '.join(fields)}")
    rows = []
    for (number, _), row in zip(lines[1:], reader):
        if None in row or any(value in (None, "") for value in row.values()):
            raise WuqritError(f"{path}: line {number} is incomplete")
        rows.append((number, row))
    return rows
