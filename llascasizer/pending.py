# ------------------------------------------------------------------------------
# pending.py: rows of the open-items list that a check reads
# ------------------------------------------------------------------------------
from pathlib import Path


def rows(path, prefix, allowed, need, error):
    """Key parts after the prefix of every row that starts with it.

    allowed holds one entry a key part, the values it may take or None for
    any name. A row with other parts or without a reason raises error.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"open-items list {path} is missing")
    found = set()
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith(prefix):
            continue
        parts = tuple(fields[0][len(prefix):].split(":"))
        good = len(parts) == len(allowed) and len(fields) >= 2 and all(
            part and (values is None or part in values) for part, values in zip(parts, allowed))
        if not good:
            raise error(f"{path}: row '{line.strip()}' needs {need} and a reason")
        found.add(parts)
    return found


def judge(missed, rows):
    """Unlisted misses, and listed rows of the checked variants that do not miss.

    missed maps each checked variant to its missing figures, and rows holds
    the (variant, figure) pairs of the open-items list.
    """
    found = {(variant, figure) for variant, figures in missed.items() for figure in figures}
    unlisted = sorted(found - set(rows))
    stale = sorted(row for row in set(rows) - found if row[0] in missed)
    return unlisted, stale
