import argparse
import datetime
import os
import re


def write_section(path, title, intro, heading, body):
    """Put one parameter file's section into a results page, replacing its earlier run."""
    text = ""
    if os.path.exists(path):
        with open(path) as handle:
            text = handle.read()
    if not text.startswith(f"# {title}\n"):
        text = f"# {title}\n\n{intro.strip()}\n"
    section = f"## {heading}\n\n{body.strip()}\n"
    pattern = re.compile(rf"^## {re.escape(heading)}\n.*?(?=^## |\Z)", re.M | re.S)
    if pattern.search(text):
        text = pattern.sub(lambda _: section + "\n", text).rstrip() + "\n"
    else:
        text = text.rstrip() + "\n\n" + section
    with open(path, "w") as handle:
        handle.write(text)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def record_arguments(description, script, doc):
    """The records' command line, and the stamp that names the run."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("params")
    parser.add_argument("--command", default=None, help="the command to record")
    parser.add_argument("--doc", default=doc)
    args = parser.parse_args()
    command = args.command or f"python3 {script} {args.params}"
    return args, f"Command `{command}`, run on {datetime.date.today().isoformat()}."
