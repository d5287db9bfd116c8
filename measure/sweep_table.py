"""Write what `signoff sim` printed for a sweep into a marked section of a Markdown document."""

import argparse
import re
import sys

FIGURES = re.compile(r"^(?P<bench>[\w.-]+) (?P<corner>[\w.=-]+(?: [\w.=-]+)*?)(?P<mismatch> mismatch)?: (?P<body>.*)$")
ROW = re.compile(r"^row (?P<row>\w+), (?P<verdict>.*)$")


def parse(lines):
    """(bench, corner, text) for each bench line, and the row verdict lines, in the order printed."""
    runs, rows = [], []
    for line in lines:
        line = line.rstrip()
        row = ROW.match(line)
        if row:
            rows.append(line)
            continue
        match = FIGURES.match(line)
        if match and not line.startswith(("Not a sign-off", "SIGNOFF")):
            runs.append((match["bench"], match["corner"], match["body"]))
    if not runs:
        raise ValueError("no bench output found")
    return runs, rows


def section(name, command, runs, rows):
    out = [f"<!-- {name} begin: written by measure/sweep_table.py from `{command}` -->", "",
           "| Bench | Corner | Printed |", "|---|---|---|"]
    for bench, corner, body in runs:
        out.append(f"| {bench} | {corner} | {body.replace('|', '/')} |")
    if rows:
        out += ["", "Rows judged in that run:", ""]
        out += [f"- {line}" for line in rows]
    out += ["", f"<!-- {name} end -->"]
    return "\n".join(out)


def replace_section(text, name, new):
    begin = re.compile(rf"<!-- {re.escape(name)} begin.*?<!-- {re.escape(name)} end -->", re.S)
    if not begin.search(text):
        raise ValueError(f"the document has no section {name}")
    return begin.sub(lambda _: new, text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("printed")
    parser.add_argument("document")
    parser.add_argument("name")
    parser.add_argument("--command", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.printed) as handle:
            runs, rows = parse(handle)
        with open(args.document) as handle:
            text = handle.read()
        text = replace_section(text, args.name, section(args.name, args.command, runs, rows))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(args.document, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
