# ------------------------------------------------------------------------------
# spicerun.py          ngspice runs inside a signoff command bench
# ------------------------------------------------------------------------------
"""Decks that a command bench writes and runs itself.

signoff hands a command bench the corner's model header and the cells'
netlist through SIGNOFF_HEADER and SIGNOFF_NETLIST, and a run folder through
SIGNOFF_DIR.  The levels above the listed cells (core, channel) are read from
spice/ unless the netlist already defines them.  Once the core is drawn, the
netlist holds the extractions of the drawn leaves; a bench that must run on
the schematic swaps in the schematic files of every drawn leaf.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# levels above the listed cells, and their files in spice/
LEVELS = {"core": "core.spice", "channel": "channel_loaded.spice"}

# Every drawn leaf with the blocks drawn inside it, as spice/ holds them
DRAWN_SCHEMATIC = ("pd_mirror", "tl_loop", "trim_dac", "bias", "core", "integrator", "comparator", "oneshot")
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"no such vector|^\s*\w+\s*=\s*failed\b|measure .* failed")


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


def run_folder():
    return Path(environment("SIGNOFF_DIR"))


def corner():
    """The corner's conditions as signoff states them."""
    return {"name": environment("SIGNOFF_CORNER"), "process": environment("SIGNOFF_PROCESS"),
            "vdd": float(environment("SIGNOFF_VDD")), "temp": float(environment("SIGNOFF_TEMP")),
            "vref": float(environment("SIGNOFF_VREF")), "seed": os.environ.get("SIGNOFF_SEED", "")}


def without_subcircuits(text, names):
    """The netlist text with every .subckt of the given names left out."""
    names = {name.lower() for name in names}
    kept, depth, skipping = [], 0, False
    for line in text.split("\n"):
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            depth += 1
            if depth == 1 and len(words) > 1 and words[1].lower() in names:
                skipping = True
        if not skipping:
            kept.append(line)
        if first == ".ends":
            if depth == 0:
                raise SimulationError("the netlist has an .ends without its .subckt")
            depth -= 1
            if depth == 0:
                skipping = False
    if depth:
        raise SimulationError("the netlist has a .subckt without its .ends")
    return "\n".join(kept)


def netlist_text(schematic=False):
    """The cells' netlist with core and channel added where it lacks them.

    With schematic, every drawn leaf and the blocks inside it come from spice/
    whatever the netlist holds.
    """
    text = Path(environment("SIGNOFF_NETLIST")).read_text()
    if schematic:
        text = without_subcircuits(text, DRAWN_SCHEMATIC)
        text += "".join("\n" + (ROOT / "spice" / f"{block}.spice").read_text() for block in DRAWN_SCHEMATIC)
    for level, file in LEVELS.items():
        if not re.search(rf"(?im)^\.subckt\s+{level}\s", text):
            text += "\n" + (ROOT / "spice" / file).read_text()
    return text


def simulate(name, body, netlist=None, schematic=False):
    """Run one deck in the run folder and return its log. Any failure raises.

    netlist is the path of a changed netlist to use in place of the cells'.
    """
    folder = run_folder()
    deck = folder / f"{name}.sp"
    if netlist is None:
        netlist = folder / "levels.spice"
        netlist.write_text(netlist_text(schematic))
    lines = [f"* {name}", f'.include "{environment("SIGNOFF_HEADER")}"', f'.include "{netlist}"', body, ".end", ""]
    deck.write_text("\n".join(lines))
    # stderr is kept apart, because its notes can land inside a printed value
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, errors="replace")
    log = done.stdout + "\n" + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {deck}")
    if match := FAILURE.search(log):
        raise SimulationError(f"ngspice reported '{match[0].strip()}' on {deck}")
    return log


def measured(log, name):
    """The value of one 'name = number' line of a log, which must be there."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
    if not found:
        raise SimulationError(f"the log prints no value for {name}")
    return float(found[-1])


def cpu_seconds():
    """CPU time of every ngspice run this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_bench(name, main):
    """Run a command bench; any failure exits non-zero with its reason."""
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:  # RecordError is a ValueError
        sys.exit(f"{name} bench failed: {error}")
