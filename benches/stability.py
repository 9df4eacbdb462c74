#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# stability.py         Phase margin of every loop in the core
# ------------------------------------------------------------------------------
from onaratiopulse import channelsim, loopgain, spicerun

# loop name, instance path below core, device whose gate is opened, gate net
LOOPS = [
    ("s2_regulation",  ["XLOOP"],         "XFX", "IA"),
    ("m1_follower",    ["XLOOP"],         "XF1", "SUM"),
    ("m2_follower",    ["XLOOP"],         "XF2", "IB"),
    ("output_mirror",  ["XLOOP", "XOUT"], "XF",  "IN"),
    ("mirror_a",       ["XMIRA"],         "XF",  "IN"),
    ("mirror_b",       ["XMIRB"],         "XF",  "IN"),
    ("iref_diode",     ["XDAC"],          "XF",  "IREF"),
    ("cascode_bias",   ["XDAC"],          "XFS", "VCN"),
]

# the six corners of the allowed ratio region, (ratio, I_B)
GRID = [(0.25, 8e-9), (0.25, 100e-9), (1, 2e-9), (1, 100e-9), (4, 2e-9), (4, 25e-9)]
SWEEP = "dec 10 0.01 1g"

# Typical levels of the core's high-impedance nets. With a loop opened, the DC
# solution at ss, 1.26 V, 0 C, (1, 100 nA) failed through gmin and source
# stepping; these starting values guide it, and are released once it is found.
NODESETS = (".nodeset v(xdut.sum)=0.49 v(xdut.ib)=0.45 v(xdut.ia)=0.45 v(xdut.vgi)=0.1 v(xdut.vcn)=0.32"
            " v(xdut.xloop.p)=0.65 v(xdut.xloop.q)=0.63 v(xdut.xloop.s2)=0.9 v(xdut.xloop.outin)=0.65"
            " v(pda)=0.45 v(pdb)=0.45 v(iref)=0.5")
TESTBENCH = spicerun.ROOT / "benches" / "channel_tb.spice"


def deck(top, path, net):
    gate, source = loopgain.probe_vectors(["xdut", *path], net)
    runs = []
    for index, (ratio, ib) in enumerate(GRID):
        runs.append(f"""
alterparam ia={ratio * ib:.6g}
alterparam ib={ib:.6g}
alterparam {loopgain.VOLTAGE_PARAM}=1
alterparam {loopgain.CURRENT_PARAM}=0
reset
ac {SWEEP}
wrdata point{index}_volt.ac {gate}
alterparam {loopgain.VOLTAGE_PARAM}=0
alterparam {loopgain.CURRENT_PARAM}=1
reset
ac {SWEEP}
wrdata point{index}_amp.ac {source}""")
    return f"""
.include "{TESTBENCH}"
{NODESETS}
.param ia=10n ib=10n code=15 {loopgain.VOLTAGE_PARAM}=1 {loopgain.CURRENT_PARAM}=0
VDDSRC   supply    0     {{vdd}}
VREFSRC  vref_src  0     {{vref}}
VCINT    cint      vss   0.75
VIBS     ibs       vss   0.8
XDUT     iref pda pdb trim4 trim3 trim2 trim1 trim0 cint ibs vref vdd vss {top}
.control
{"".join(runs)}
.endc
"""


def main():
    if not LOOPS:
        raise spicerun.SimulationError("no loop is listed")
    folder = spicerun.run_folder()
    # Loops are opened at named schematic devices, which the flat extractions
    # lack, so this bench runs on the schematic of every drawn leaf.
    text = spicerun.netlist_text(schematic=True)
    margins = {}
    for name, path, device, net in LOOPS:
        broken, top = loopgain.break_at_gate(text, "core", path, device, net)
        netlist = folder / f"{name}.spice"
        netlist.write_text(broken)
        run = f"loop_{name}"
        spicerun.simulate(run, deck(top, path, net), netlist)
        for index, (ratio, ib) in enumerate(GRID):
            frequencies, (gate,) = loopgain.read_ac(folder / f"point{index}_volt.ac")
            _, (through,) = loopgain.read_ac(folder / f"point{index}_amp.ac")
            margin, crossing = loopgain.phase_margin(frequencies, loopgain.return_ratio(gate, through))
            key = f"{name}_{channelsim.point_key(ratio, ib)}"
            margins[key] = margin
            where = f"{crossing:.4g}" if crossing else "none"
            print(f"pm_{key}_deg = {margin:.2f}")
            print(f"ugf_{key}_hz = {where}")
    worst = min(margins, key=margins.get)
    print(f"worst loop: {worst}")
    print(f"pm_deg = {margins[worst]:.2f}")
    print(f"cpu_s = {spicerun.cpu_seconds():.1f}")


if __name__ == "__main__":
    spicerun.run_bench("stability", main)
