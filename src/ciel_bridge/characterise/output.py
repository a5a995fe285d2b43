import numpy as np

from .corners import KitError


def read_columns(text, names, rows, where):
    """Columns written by wrdata with wr_singlescale and wr_vecnames, exactly `rows` points of them."""
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise KitError(f"{where}: ngspice wrote nothing")

    number, header = lines[0]
    if [name.lower() for name in header.split()] != [name.lower() for name in names]:
        raise KitError(f"{where}, line {number}: the header does not name the {len(names)} vectors of the deck: "
                       f"{header.strip()[:160]!r}")

    values = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise KitError(f"{where}, line {number}: {len(fields)} columns where {len(names)} were expected: "
                           f"{line.strip()[:160]!r}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise KitError(f"{where}, line {number}: can't read {line.strip()[:160]!r}") from None

    if len(values) < rows:
        raise KitError(f"{where}: {len(values)} points where the deck asked for {rows}")
    if len(values) > rows:
        raise KitError(f"{where}: {len(values)} points where the deck asked for only {rows}")
    array = np.array(values, dtype=np.float64)
    if not np.all(np.isfinite(array)):
        raise KitError(f"{where}: ngspice wrote a value that is not a number")
    return array
