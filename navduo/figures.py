"""Figures that a bench prints as `name = number`, read back by the scripts that run benches."""

import re

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FigureError(Exception):
    pass


def read(text, required=()):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise FigureError(f"garbled figure line '{line.strip()}'") from error
    missing = [name for name in required if name not in figures]
    if missing:
        raise FigureError("no figure " + ", ".join(missing))
    return figures
