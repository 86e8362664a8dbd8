import argparse
import sys
import tomllib
from pathlib import Path


class ExpectError(Exception):
    pass


def listed_groups(config, cell):
    """Names of the groups of `cell` in a rule configuration ([cell] groups = [{name = ...}])."""
    path = Path(config)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise ExpectError(f"configuration {path}: {error.strerror or error}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ExpectError(f"configuration {path}: garbled: {error}") from None
    table = data.get(cell)
    groups = table.get("groups") if isinstance(table, dict) else None
    if not isinstance(groups, list) or not groups:
        raise ExpectError(f"configuration {path}: [{cell}] needs a non-empty list 'groups'")
    names = []
    for number, entry in enumerate(groups, 1):
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not name:
            raise ExpectError(f"configuration {path}: [{cell}] group {number} has no 'name'")
        names.append(name)
    return names


def read_results(path):
    """The `name = value` lines of a rule's output as a dict."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExpectError(f"{path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise ExpectError(f"{path}: garbled, not text") from None
    results = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or not name or not value or " " in name:
            raise ExpectError(f"{path} line {number}: not a 'name = value' line: {line!r}")
        if name in results:
            raise ExpectError(f"{path} line {number}: {name} printed twice")
        results[name] = value
    return results


def check(groups, cell, results_path, rule):
    """Faults for each group whose line `rule.cell.group = pass` is missing or says
    anything else; every fault names its group."""
    try:
        results = read_results(results_path)
    except ExpectError as error:
        return [f"{rule} results {error}, so the result of group '{name}' is unknown"
                for name in groups]
    where = f"{rule} results {results_path}: {'empty, so ' if not results else ''}"
    faults = []
    for name in groups:
        key = f"{rule}.{cell}.{name}"
        value = results.get(key)
        if value is None:
            faults.append(f"{where}group '{name}' printed no result line ({key} = pass or fail)")
        elif value != "pass":
            faults.append(f"{where}group '{name}' is {value}, not pass")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="expect_results.py",
        description="every group that a rule configuration lists for a cell printed a pass")
    parser.add_argument("--config", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--results", required=True)
    parser.add_argument("--rule", default="guard_ring")
    options = parser.parse_args(argv)
    try:
        groups = listed_groups(options.config, options.cell)
    except ExpectError as error:
        print(f"{options.rule} results: {error}", file=sys.stderr)
        return 1
    faults = check(groups, options.cell, options.results, options.rule)
    for line in faults:
        print(line, file=sys.stderr)
    if faults:
        return 1
    print(f"{options.rule}.{options.cell}.groups_passed = {len(groups)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
