"""The drawn core's DRC error count, LVS result, extracted wiring capacitance and the drawn bench's
figures, from signoff's report.

    python3 layout/check_report.py build/signoff/lna_core/report.json

Also prints the wiring capacitance of the RF nets, summed from the extracted netlist that the report
names, and what the `drawn` bench (layout/drawn.py) printed in the same run: the wiring resistance of
the RF nets (effective, tied and worst terminal), the tie distance and the largest P/N coupling
difference with its nets, each beside its row's verdict. Exits 1 when the report, a check, a figure or
the drawn bench's log is missing, or DRC or LVS did not pass.
"""
import collections
import glob
import json
import os
import re
import sys

CELL = "lna_core"
DRAWN_ROWS = ["r_gate", "r_gate_pn", "r_source", "r_drain", "r_tail", "rf_ports_on_pads", "tie_distance", "pn_coupling"]
RF_NETS = ["GP", "GN", "SP", "SN", "XP", "XN", "DP", "DN", "TAIL"]


def net_caps(path):
    """Total wiring capacitance (F) on each net of an extracted netlist's C elements."""
    total = collections.Counter()
    with open(path) as f:
        for line in f:
            if line[:1] in "Cc":
                parts = line.split()
                value = float(parts[3])
                total[parts[1].upper()] += value
                total[parts[2].upper()] += value
    return total


def drawn_figures(path, report):
    """Print the drawn bench's lines from its log in the report's run folder, and its rows' verdicts."""
    logs = sorted(glob.glob(os.path.join(os.path.dirname(path), "spec", "drawn", "*", "command.log")))
    if not logs:
        print("layout-check: the drawn bench did not run (no spec/drawn/*/command.log)")
        return False
    with open(logs[0]) as f:
        lines = [ln.rstrip() for ln in f if re.match(r"^(r_\w+|tie_distance\w*|pn_coupling\w*|landing|rf_ports\w*|i_cut\w*|c_wiring\w*)[: ]", ln)]
    if not any(ln.startswith("pn_coupling_net:") for ln in lines):
        print(f"layout-check: the drawn bench printed no figures ({logs[0]})")
        return False
    print("drawn bench (layout/drawn.py, " + os.path.relpath(logs[0]) + "):")
    for line in lines:
        if ":" in line:
            print("  " + line)
    figures = [ln for ln in lines if " = " in ln]
    print("  " + ", ".join(ln.replace(" = ", " ") for ln in figures))
    rows = {i["name"]: i for i in report.get("checks", {}).get("spec", {}).get("items", [])}
    verdicts = []
    for name in DRAWN_ROWS:
        item = rows.get(name)
        verdicts.append(f"{name} {item['status'] if item else 'missing'}")
    print("  rows: " + ", ".join(verdicts))
    return True


def main(path):
    try:
        with open(path) as f:
            report = json.load(f)
    except (OSError, ValueError) as err:
        print(f"layout-check: no report ({err})")
        return 1
    checks = report.get("checks", {})
    ok = True

    drc = checks.get("drc")
    if not drc or drc.get("status") not in ("pass", "fail"):
        print("layout-check: DRC did not run")
        ok = False
    else:
        errors = 0
        for item in drc["items"]:
            if item["status"] == "pass":
                continue
            found = re.search(r"(\d+) of '", item.get("text", ""))
            if not found:
                print(f"layout-check: DRC item without a count: {item.get('text')}")
                ok = False
                continue
            errors += int(found.group(1))
        print(f"DRC errors: {errors}")
        ok = ok and drc["status"] == "pass" and errors == 0

    lvs = checks.get("lvs")
    items = [i for i in (lvs or {}).get("items", []) if i["name"] == CELL]
    if not items:
        print("layout-check: LVS did not run")
        ok = False
    else:
        print(f"LVS: {items[0]['status']} ({items[0].get('text', '')})")
        ok = ok and items[0]["status"] == "pass"

    wiring = report.get("figures", {}).get(f"{CELL}.wiring_fF")
    if wiring is None:
        print("layout-check: no extracted wiring capacitance")
        ok = False
    else:
        print(f"wiring capacitance: {wiring:.1f} fF")
        pex = [i for i in checks.get("pex", {}).get("items", []) if i["name"] == CELL]
        found = re.search(r"in (\S+\.spice)", pex[0].get("text", "")) if pex else None
        if found:
            caps = net_caps(found.group(1))
            print("  on " + ", ".join(f"{n} {caps[n] * 1e15:.1f}" for n in RF_NETS) + " (fF)")
    ok = drawn_figures(path, report) and ok
    print(f"verdict: {report.get('verdict')}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
