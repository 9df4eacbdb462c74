#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# counter.py           Window counter lint, testbench and reset test
# ------------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "window_counter.sv"
BENCHES = {"counter_tb": "failures", "counter_reset_tb": "unknown_outputs"}


class BenchError(RuntimeError):
    """A lint or simulation run whose result can't be trusted."""


def work_folder():
    """signoff's run folder, or build/counter when run by hand."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "counter")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def result(log, name):
    """The count on the one line 'name = N' of a testbench log."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=(.*)$", log)
    if len(found) != 1:
        raise BenchError(f"the log holds {len(found)} lines '{name} = N', not one")
    value = found[0].strip()
    if not re.fullmatch(r"[0-9]+", value):
        raise BenchError(f"'{name} = {value}' is not a count")
    return int(value)


def lint_clean(log):
    """Raise unless verilator's log is free of warnings and errors."""
    if found := re.search(r"(?m)^%(Warning|Error)\S*", log):
        raise BenchError(f"verilator lint reported {found[0]}")


def run(command, folder):
    done = subprocess.run([str(word) for word in command], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    print(done.stdout, end="", flush=True)
    if done.returncode != 0:
        raise BenchError(f"{Path(str(command[0])).name} exited with {done.returncode}")
    return done.stdout


def main():
    folder = work_folder()

    # lint
    lint = run(["verilator", "--lint-only", "-Wall", RTL], folder)
    lint_clean(lint)

    # testbenches
    figures = {}
    for bench, name in BENCHES.items():
        image = folder / f"{bench}.vvp"
        run(["iverilog", "-g2012", "-o", image, RTL, ROOT / "benches" / f"{bench}.sv"], folder)
        log = run(["vvp", "-n", image], folder)
        (folder / f"{bench}.log").write_text(log)
        figures[name] = result(log, name)

    for name, value in figures.items():
        print(f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        sys.exit(f"counter bench failed: {error}")
