# =============================================================================
# ctrl_flow.py  namib_ctrl through ORFS: violations and corner slack
# =============================================================================
import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = os.getcwd()
RUN_DIR = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "ctrl_flow"))
WORK = os.path.join(RUN_DIR, "flow")
STAGE = os.path.join("ihp-sg13g2", "namib_ctrl", "base")
LOGS = os.path.join(WORK, "logs", STAGE)
REPORTS = os.path.join(WORK, "reports", STAGE)

# Global density and coverage rules of the flow's KLayout deck are judged over the whole chip or its
# 800 um windows, which the chip's fill closes, so they are counted apart.
DENSITY_RULES = {"AFil.g/g1", "AFil.g2/g3", "GFil.g", "TM1.c/d", "TM2.c/d"} \
    | {f"M{n}.j/k" for n in range(1, 6)} | {f"M{n}Fil.h/k" for n in range(1, 6)}


class FlowError(Exception):
    pass


def metric(path, key, signed=False):
    try:
        with open(path) as f:
            value = json.load(f)[key]
    except (OSError, ValueError, KeyError) as err:
        raise FlowError(f"{path}: no {key} ({err})")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or (value < 0 and not signed):
        raise FlowError(f"{path}: {key} = {value!r}")
    return value


def klayout_markers(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as err:
        raise FlowError(f"{path}: no DRC report ({err})")
    if root.find("items") is None:
        raise FlowError(f"{path}: no DRC items")
    rules = {}
    for item in root.iterfind("items/item"):
        rule = item.findtext("category", "").strip("'\"")
        rules[rule] = rules.get(rule, 0) + 1
    return rules


def corner_slack(path):
    slack = {}
    pattern = re.compile(r"^(slow|fast)\s+(setup|hold)_ws\s+(-?\d+\.\d+)\s*$")
    try:
        with open(path) as f:
            for line in f:
                found = pattern.match(line)
                if found:
                    slack[(found.group(1), found.group(2))] = float(found.group(3))
    except OSError as err:
        raise FlowError(f"{path}: {err}")
    if len(slack) != 4:
        raise FlowError(f"{path}: {len(slack)} of 4 corner slacks read")
    return slack


def main():
    if os.path.exists(WORK):
        shutil.rmtree(WORK)
    os.makedirs(WORK)

    # ---- flow ----------------------------------------------------------------
    start = time.time()
    log_path = os.path.join(RUN_DIR, "flow.log")
    with open(log_path, "w") as log:
        status = subprocess.call([os.path.join(ROOT, "flow", "orfs.sh"), WORK],
                                 stdout=log, stderr=subprocess.STDOUT)
    minutes = (time.time() - start) / 60
    if status != 0:
        with open(log_path) as log:
            sys.stdout.write("".join(log.readlines()[-30:]))
        raise FlowError(f"flow stopped with status {status} after {minutes:.1f} min ({log_path})")

    # ---- routing and DRC -----------------------------------------------------
    route_json = os.path.join(LOGS, "5_2_route.json")
    route_drc = metric(route_json, "detailedroute__route__drc_errors")
    antenna_nets = metric(route_json, "detailedroute__antenna__violating__nets")
    rules = klayout_markers(os.path.join(REPORTS, "6_drc.lyrdb"))
    density = sum(count for rule, count in rules.items() if rule in DENSITY_RULES)
    drc = sum(count for rule, count in rules.items() if rule not in DENSITY_RULES)
    for rule, count in sorted(rules.items()):
        print(f"# klayout {rule}: {count}{'  (density)' if rule in DENSITY_RULES else ''}")

    # ---- timing --------------------------------------------------------------
    slack = corner_slack(os.path.join(REPORTS, "6_corner_slack.rpt"))
    final_json = os.path.join(LOGS, "6_report.json")
    setup_all = metric(final_json, "finish__timing__setup__ws", signed=True)
    hold_all = metric(final_json, "finish__timing__hold__ws", signed=True)

    print(f"route_drc = {route_drc}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"drc_markers = {drc}")
    print(f"density_markers = {density}")
    print(f"route_violations = {route_drc + antenna_nets + drc}")
    print(f"setup_slack_ns = {slack[('slow', 'setup')]:.4f}")
    print(f"hold_slack_ns = {slack[('fast', 'hold')]:.4f}")
    print(f"setup_slack_fast_ns = {slack[('fast', 'setup')]:.4f}")
    print(f"hold_slack_slow_ns = {slack[('slow', 'hold')]:.4f}")
    print(f"setup_slack_all_ns = {setup_all:.4f}")
    print(f"hold_slack_all_ns = {hold_all:.4f}")
    print(f"flow_minutes = {minutes:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as err:
        sys.exit(f"ctrl_flow: {err}")
