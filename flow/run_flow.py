#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_flow.py          Window counter through the stock flow and its checks
# ------------------------------------------------------------------------------
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
DESIGN = "window_counter"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
CORES = 3

CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# The main deck runs every table but density; the second holds the extra rules.
# Flat mode takes half the time of the decks' default on a block this small.
DRC_DECKS = {
    "main": ("ihp-sg13g2.drc", r"tables '[\w ]+' completed"),
    "extra": ("rule_decks/sg13g2_maximal.drc", r"maximum ruleSet completed"),
}


class FlowError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FlowError(f"{name} is not set to a folder")
    return Path(value)


def run(argv, log, cwd=ROOT, env=None):
    with open(log, "w") as handle:
        result = subprocess.run([str(word) for word in argv], cwd=cwd, env=env, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(True)[-15:])
        raise FlowError(f"{argv[0]} exited with {result.returncode}, see {log}\n{tail}")
    return log.read_text(errors="replace")


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def read_json(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from None


def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"the flow's metrics have no {key}")
    return metrics[key]


# ------------------------------------------------------------------------------
# stock flow
# ------------------------------------------------------------------------------
def stock_flow(flow_home):
    # The flow runs from the build folder, so nothing is written into the flow's tree.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    run(["make", "--file", flow_home / "Makefile",
         f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}", f"FLOW_VARIANT={VARIANT}",
         f"NUM_CORES={CORES}", "finish"],
        WORK / "make.log", cwd=WORK)


def folder(kind):
    return WORK / kind / PLATFORM / DESIGN / VARIANT


def final_file(name):
    path = folder("results") / name
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"the flow left no {path}")
    return path


# ------------------------------------------------------------------------------
# timing, one corner at a time
# ------------------------------------------------------------------------------
def corner_slack(flow_home, corner):
    env = dict(os.environ,
               CORNER_NAME=corner,
               CORNER_LIBS=str(flow_home / "platforms" / PLATFORM / "lib" / CORNER_LIBS[corner]),
               ROUTED_ODB=str(final_file("6_final.odb")),
               ROUTED_SPEF=str(final_file("6_final.spef")),
               COUNTER_SDC=str(FLOW / "constraint.sdc"),
               REPORT_FILE=str(WORK / f"timing_{corner}.rpt"))
    text = run(["openroad", "-no_splash", "-no_init", "-threads", "1", "-exit", FLOW / "time_corner.tcl"],
               WORK / f"timing_{corner}.log", env=env)
    found = figures(text)
    slacks = {}
    for kind in ("setup", "hold"):
        name = f"{kind}_{corner}_ns"
        if name not in found:
            raise FlowError(f"the {corner} timing printed no {name}, see {WORK / f'timing_{corner}.log'}")
        slacks[kind] = found[name]
    return slacks


# ------------------------------------------------------------------------------
# design rule checks
# ------------------------------------------------------------------------------
def route_violations():
    metrics = read_json(folder("logs") / "5_2_route.json")
    return int(metric(metrics, "detailedroute__route__drc_errors"))


def klayout_violations(pdk_root, gds):
    decks = pdk_root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
    counts = {}
    for name, (deck, finished) in DRC_DECKS.items():
        report = WORK / f"drc_{name}.lyrdb"
        report.unlink(missing_ok=True)
        log = WORK / f"drc_{name}.log"
        text = run(["klayout", "-b", "-r", decks / deck,
                    "-rd", f"input={gds}", "-rd", f"report={report}", "-rd", f"topcell={DESIGN}",
                    "-rd", "threads=1", "-rd", "run_mode=flat", "-rd", f"log={WORK / f'drc_{name}_deck.log'}"],
                   log)
        if not re.search(finished, text):
            raise FlowError(f"the {name} DRC deck stopped early, see {log}")
        try:
            root = ElementTree.parse(report).getroot()
        except (OSError, ElementTree.ParseError) as error:
            raise FlowError(f"the {name} DRC deck left no readable report: {error}") from None
        if root.findtext("top-cell") != DESIGN or root.find("items") is None:
            raise FlowError(f"{report} is no report on {DESIGN}")
        counts[name] = len(root.findall("items/item"))
    return counts


# ------------------------------------------------------------------------------
# size
# ------------------------------------------------------------------------------
def size():
    metrics = read_json(folder("logs") / "6_report.json")
    return {
        "cells": int(metric(metrics, "finish__design__instance__count__stdcell")),
        "core_area_um2": float(metric(metrics, "finish__design__core__area")),
        "die_area_um2": float(metric(metrics, "finish__design__die__area")),
    }


def main():
    start = time.monotonic()
    flow_home = environment("FLOW_HOME")
    pdk_root = environment("PDK_ROOT")

    stock_flow(flow_home)

    slack = {corner: corner_slack(flow_home, corner) for corner in CORNER_LIBS}
    route = route_violations()
    klayout = klayout_violations(pdk_root, final_file("6_final.gds"))
    area = size()

    for corner, slacks in slack.items():
        for kind, value in slacks.items():
            print(f"{kind}_{corner}_ns = {value:.4f}")
    print(f"route_drc = {route}")
    for name, count in klayout.items():
        print(f"klayout_drc_{name} = {count}")
    print(f"klayout_drc = {sum(klayout.values())}")
    print(f"cells = {area['cells']}")
    print(f"core_area_um2 = {area['core_area_um2']:.1f}")
    print(f"die_area_um2 = {area['die_area_um2']:.1f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall_s = {time.monotonic() - start:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")

    print(f"slack_slow_ns = {min(slack['slow'].values()):.4f}")
    print(f"slack_fast_ns = {min(slack['fast'].values()):.4f}")
    print(f"violations = {route + sum(klayout.values())}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"run_flow.py: {error}")
