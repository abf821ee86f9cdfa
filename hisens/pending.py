"""Check of the sign-off pending list.

Every row of signoff/pending names something not met or not built yet, as
`NAME:CHECK reason` or `NAME:CHECK:ITEM reason`. An accuracy check must never
stand on that list, so we refuse any row that names the reference or arcs
check, or a spec row that bounds a bench share, excursions or missing
crossings. Short reasons, malformed keys and missing files are refused too.
"""

import argparse
import re
import sys
import tomllib
from collections.abc import Mapping
from pathlib import Path

from . import kit

PENDING = kit.ROOT / "signoff" / "pending"
CONFIGURATIONS = (kit.ROOT / "signoff" / "hd.toml", kit.ROOT / "signoff" / "hdll.toml")

PROJECT = "hisens"
ACCURACY_CHECKS = ("reference", "arcs")
BENCH_ROW_ENDINGS = ("_share", "_excursions", "_missing_crossings")
REASON_WORDS = 3

KEY = re.compile(r"(?P<name>\w+):(?P<check>\w+)(?::(?P<item>[!-9;-~]+))?", re.ASCII)


def left_out(lib, corner, path=PENDING):
    """Cells whose Liberty the pending list leaves out of a library and corner, by short name.

    A row `LIB:liberty:CELL/CORNER/present` stands for a cell whose model
    misses, so its Liberty is not written while the row stands.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no pending file {path}")
    prefix, found = kit.prefix(lib), []
    for raw in path.read_text(errors="replace").splitlines():
        words = raw.split()
        if not words or words[0].startswith("#"):
            continue
        match = KEY.fullmatch(words[0])
        if not match or match["name"] != lib or match["check"] != "liberty" or not match["item"]:
            continue
        parts = match["item"].split("/")
        if len(parts) == 3 and parts[0].startswith(prefix) and parts[1:] == [corner, "present"]:
            found.append(parts[0][len(prefix):])
    return found


def configuration_names(configurations):
    """Name and path of every configuration; a path alone is named by its stem (hd.toml is hd)."""
    if isinstance(configurations, Mapping):
        return {name: Path(path) for name, path in configurations.items()}
    return {Path(path).stem: Path(path) for path in configurations}


def read_toml(path, problems, seen):
    """A configuration and every file it includes, as one list of documents."""
    path = Path(path)
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        problems.append(f"{path}: no such configuration")
        return []
    try:
        document = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        problems.append(f"{path}: cannot read: {err}")
        return []

    documents = [document]
    included = document.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        # the sign-off command resolves includes from the project root
        candidates = [path.parent / name, kit.ROOT / name]
        found = next((candidate for candidate in candidates if candidate.is_file()), candidates[-1])
        documents += read_toml(found, problems, seen)
    return documents


def bounded_rows(path, problems):
    """Names of the [[spec]] rows that a configuration bounds with max and does not stretch."""
    rows = set()
    for document in read_toml(path, problems, set()):
        specs = document.get("spec", [])
        if not isinstance(specs, list):
            problems.append(f"{path}: spec is not a list of tables")
            continue
        for spec in specs:
            if isinstance(spec, dict) and "max" in spec and not spec.get("stretch", False):
                rows.add(str(spec.get("name", "")))
    return rows


def accuracy_problem(check, item, bounded):
    check = check.lower()
    if check in ACCURACY_CHECKS:
        return f"the {check} check is an accuracy check, which never stands on the pending list"
    if check != "spec":
        return None
    if item is None:
        return "a spec row must be named, because the spec holds the accuracy rows"
    if item.endswith(BENCH_ROW_ENDINGS):
        return f"spec row {item} is a bench accuracy row, which never stands on the pending list"
    if item in bounded:
        return f"spec row {item} is bounded with max, so it is an accuracy row"
    return None


def check_pending(path, configurations):
    """Every problem of a pending file, as 'file:line: message'; an empty list when it is clean."""
    problems = []
    names = configuration_names(configurations)
    bounded = {name: bounded_rows(configuration, problems) for name, configuration in names.items()}
    bounded[PROJECT] = set().union(*bounded.values())

    path = Path(path)
    if not path.is_file():
        problems.append(f"{path}: no pending file")
        return problems

    # a stray byte is kept as U+FFFD, so the row it sits in fails the key check
    text = path.read_bytes().decode("utf-8", errors="replace")
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        where = f"{path}:{number}"
        key, *reason = line.split()

        match = KEY.fullmatch(key)
        if not match:
            problems.append(f"{where}: key {key!r} is not NAME:CHECK or NAME:CHECK:ITEM")
        elif match["name"] in bounded:
            found = accuracy_problem(match["check"], match["item"], bounded[match["name"]])
            if found:
                problems.append(f"{where}: {key}: {found}")

        if len(reason) < REASON_WORDS:
            problems.append(f"{where}: {key}: the reason needs {REASON_WORDS} words or more, "
                            f"found {len(reason)}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the sign-off pending list.")
    parser.add_argument("--pending", type=Path, default=PENDING)
    parser.add_argument("configurations", nargs="*", type=Path, default=list(CONFIGURATIONS))
    args = parser.parse_args(argv)

    problems = check_pending(args.pending, args.configurations)
    for problem in problems:
        print(problem)
    if problems:
        print(f"pending: {len(problems)} problems", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
