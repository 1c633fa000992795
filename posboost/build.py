"""Write build/gds/CELL.gds for every cells/CELL/layout.py."""

import importlib.util
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(path):
    spec = importlib.util.spec_from_file_location(f"cells.{path.parent.name}.layout", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build(name, folder):
    path = ROOT / "cells" / name / "layout.py"
    layout = db.Layout()
    layout.dbu = 0.001
    top = load(path).build(layout)
    if top.name != name:
        raise ValueError(f"{path} built a top cell named {top.name}, expected {name}")
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{name}.gds"
    layout.write(str(target))
    return target


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else "build/gds")
    names = argv[2:] or sorted(path.parent.name for path in (ROOT / "cells").glob("*/layout.py"))
    if not names:
        raise SystemExit("no cells/*/layout.py to build")
    for name in names:
        print(build(name, folder))


if __name__ == "__main__":
    main(sys.argv)
