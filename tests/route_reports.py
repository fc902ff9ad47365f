import csv
import io


def report_rows(report):
    """Rows of a route report by record, from the text the router writes."""
    lines = report.splitlines()
    assert lines[0].startswith("# route report of "), lines[0]
    rows = {}
    for row in csv.DictReader(io.StringIO("\n".join(lines[1:]))):
        rows.setdefault(row["record"], []).append(row)
    return rows
