#!/usr/bin/env python3
"""Print chosen figures from the output of `signoff sim` as `name = value`.

    python3 benches/figures.py LOG NAME [NAME ...]

signoff sim writes one line a run, `BENCH CORNER: name=value, name=value, ...`. Each NAME must appear
exactly once over the runs in LOG, else this exits 1 (a figure that a bench did not print is a failure,
never a blank).
"""
import re
import sys


def main(path, names):
    found = {}
    for line in open(path, errors="replace"):
        head = re.match(r"^(\w[\w-]*) ([\w.+-]+): (.*)$", line.strip())
        if not head:
            continue
        for name, value in re.findall(r"(\w+)=([^,\s]+)", head[3]):
            found.setdefault(name, []).append(value)
    bad = 0
    for name in names:
        values = found.get(name, [])
        if len(values) != 1:
            print(f"{name}: {'not printed' if not values else 'printed more than once'} in {path}", file=sys.stderr)
            bad = 1
            continue
        print(f"{name} = {values[0]}")
    return bad


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1], sys.argv[2:]))
