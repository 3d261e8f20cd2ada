"""Schematic rows of two signoff runs"""

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

BEGIN = "<!-- rowcompare: begin -->"
END = "<!-- rowcompare: end -->"
SUFFIX = "/schematic"

# "0.86373 mA (at most 2) at rlow_chigh_cold; 7 values from ..." and the like
_TEXT = re.compile(r"^(?P<value>[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?) (?P<unit>\S+) "
                   r"\((?P<limit>at (?:most|least)[^)]*)\) at (?P<where>[^;,]+)")


class CompareError(ValueError):
    pass


@dataclass(frozen=True)
class Figure:
    status: str
    value: float
    unit: str
    limit: str
    where: str


def parse(name, item):
    match = _TEXT.match(item.get("text", ""))
    if not match:
        raise CompareError(f"row {name}: no figure in {item.get('text')!r}")
    return Figure(item.get("status", "?"), float(match["value"]), match["unit"], match["limit"],
                  match["where"].strip())


def read(path):
    """Each row's schematic figure, from the spec check of a signoff report."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"the report {path} is missing")
    try:
        items = json.loads(path.read_text())["checks"]["spec"]["items"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CompareError(f"{path}: no spec items in the report ({error})") from None
    rows = {}
    for item in items:
        name = item.get("name", "")
        if name.endswith(SUFFIX):
            rows[name.removesuffix(SUFFIX)] = parse(name, item)
    if not rows:
        raise CompareError(f"{path}: the report holds no schematic item")
    return rows


def table(before, after):
    """A markdown table of each row's worst figure in both runs, in the first run's order."""
    if set(before) != set(after):
        missing = sorted(set(before) ^ set(after))
        raise CompareError(f"the runs differ in their rows: {', '.join(missing)}")
    lines = ["| row | limit | unit | before | after | change |", "|---|---|---|---|---|---|"]
    for name, old in before.items():
        new = after[name]
        if (old.unit, old.limit) != (new.unit, new.limit):
            raise CompareError(f"row {name}: {old.limit} {old.unit} before, {new.limit} {new.unit} after")
        lines.append(f"| {name} | {old.limit} | {old.unit} | {old.value:.4g} at {old.where} ({old.status}) "
                     f"| {new.value:.4g} at {new.where} ({new.status}) | {new.value - old.value:+.3g} |")
    return "\n".join(lines)


def replace_section(document, text):
    """The document with the text between its rowcompare markers."""
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise CompareError("the document needs one begin and one end marker of rowcompare, in that order")
    head, rest = document.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{text}\n{END}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rowcompare")
    parser.add_argument("before")
    parser.add_argument("after")
    parser.add_argument("--doc", help="write the table between the rowcompare markers of this file")
    args = parser.parse_args(argv)
    try:
        text = table(read(args.before), read(args.after))
        if args.doc:
            path = Path(args.doc)
            path.write_text(replace_section(path.read_text(), text))
            print(f"wrote {path}")
        else:
            print(text)
    except (CompareError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
