import csv

from measure.raw import MeasureError


def read_values(table):
    # the spec/values.csv that signoff writes for a run: one row per figure
    with table.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "row" not in rows[0]:
        raise MeasureError(f"{table} has no rows")
    return rows
