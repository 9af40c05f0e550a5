#!/usr/bin/env python3
"""checks/celab_tech.py -- read the lab template tech/celab.tcl into Python.

The template is the single source of every number: lines of the form
    set ::celab::T(name) value ;# comment
are parsed here, so KLayout checks and the docs never retype a dimension.

    import celab_tech
    T = celab_tech.load()          # {name: float or str}
    C = celab_tech.comments()      # {name: comment text}
    celab_tech.entries()           # [(name, raw value, comment)] in file order
    celab_tech.template(cell)      # "hv" for a cell of T(hv_cells), else "lv"
    celab_tech.for_cell(cell)      # T with T(hv_<name>) over T(<name>) for an hv cell
"""
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TECH = os.path.join(ROOT, "tech", "celab.tcl")

_LINE = re.compile(r"^\s*set\s+(?:::)?celab::T\((\w+)\)\s+(\{[^}]*\}|\"[^\"]*\"|\S+)\s*(?:;\s*#\s*(.*))?$")


def entries(path=TECH):
    """All template lines in file order: [(name, raw value, comment)]; a
    name set twice keeps the last value (as Tcl would)."""
    out = []
    with open(path) as f:
        for line in f:
            m = _LINE.match(line.rstrip("\n"))
            if m:
                out.append((m.group(1), m.group(2), (m.group(3) or "").strip()))
    return out


def _value(raw):
    if raw[:1] in "{\"":
        return raw[1:-1]          # a Tcl list or quoted string, kept as text
    try:
        return float(raw) if any(c in raw for c in ".eE") else int(raw)
    except ValueError:
        return raw


def load(path=TECH):
    """Template values: {name: int | float | str} (last definition wins)."""
    return {n: _value(v) for n, v, _ in entries(path)}


def comments(path=TECH):
    """Template comments (the reason of each value): {name: text}."""
    return {n: c for n, _, c in entries(path)}


def template(cell, path=TECH):
    """The row template of a cell: "hv" when T(hv_cells) names it (3.3 V
    thick-oxide rows), else "lv" (the 1.2 V template)."""
    T = load(path)
    return "hv" if cell in str(T.get("hv_cells", "")).split() else "lv"


def for_cell(cell, path=TECH):
    """Template values of a cell's row: on the hv template every T(hv_<name>)
    replaces T(<name>), as celab::util::tv does in Magic."""
    T = load(path)
    if template(cell, path) == "hv":
        T.update({k[3:]: v for k, v in list(T.items()) if k.startswith("hv_")})
        T["template"] = "hv"
    else:
        T["template"] = "lv"
    return T


if __name__ == "__main__":
    import sys
    T = load(sys.argv[1] if len(sys.argv) > 1 else TECH)
    for k, v in T.items():
        print(k, v)
