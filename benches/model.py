#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py             Model parameters from blocks, checked on the channel
# ------------------------------------------------------------------------------
import re
from dataclasses import replace

from onaratiopulse import channelsim, model, pulserate, spicerun

CODE = 15
POINTS = [(0.25, 10e-9), (4, 10e-9)]
TABLE_NA = [2, 2.5, 4, 5, 8, 10, 16, 20, 25, 40, 50, 80, 100]
SWEEP_STEP = 0.5e-9        # A, divides every step of the table
TABLE_RATIO = 12           # table points beyond this ratio either way are not needed
MID = 0.75                 # V, middle of the CINT ramp
AC_FREQUENCY = 1e3
# The comparator's input settles within 0.5 us of a reset at every corner.
SETTLE_WINDOW = 1e-6
SWING = (0.05, 0.25, 0.5, 0.75, 0.95)
NOISE_IB = (2e-9, 100e-9)
CORE_TB = spicerun.ROOT / "benches" / "core_tb.spice"


def echo(name, vector):
    return f'let {name} = {vector}\necho "{name} = $&{name}"'


# ------------------------------------------------------------------------------
# core: trim line and loop gain table
# ------------------------------------------------------------------------------
def trim_alters(code):
    lines = []
    for bit in range(5):
        on = (code >> bit) & 1
        lines.append(f"alter rt{bit}u = {'1k' if on else '1e13'}")
        lines.append(f"alter rt{bit}d = {'1e13' if on else '1k'}")
    return "\n".join(lines)


def table_points():
    currents = [value * 1e-9 for value in TABLE_NA]
    return currents, [(i, j) for i, ia in enumerate(currents) for j, ib in enumerate(currents)
                      if 1 / TABLE_RATIO <= ia / ib <= TABLE_RATIO]


def core_dc():
    """g0, u and the gain table at code CODE, the core's output held at MID.

    Each column of the table is one DC sweep of I_A in SWEEP_STEP steps, which
    passes through every table current and costs far less than one operating
    point per entry. Like every deck of this bench, it starts its operating
    points with gmin stepping (channelsim.START): at ss_cold, plain Newton and
    its fallbacks find no operating point at code 20 and at the table's
    lowest currents, where gmin stepping alone finds the same values.
    """
    currents, pairs = table_points()
    steps = ["op", "rusage time"]
    for code in range(model.CODES):
        steps += [trim_alters(code), "op", echo(f"trim{code}", "-i(vcint)")]
    steps.append(trim_alters(CODE))
    for j, ib in enumerate(currents):
        steps += [f"alter iphb = {ib:.6g}", f"dc ipha {currents[0]:.6g} {currents[-1]:.6g} {SWEEP_STEP:.6g}",
                  "let iout = -i(vcint)", f"wrdata model_table{j} iout"]
    steps.append("rusage time")
    body = f"""
.include "{CORE_TB}"
.param ia=10n ib=10n code={CODE} vcint={MID}
{channelsim.START}
.control
{chr(10).join(steps)}
.endc
"""
    log = spicerun.simulate("model_core", body)

    codes = list(range(model.CODES))
    outputs = [spicerun.measured(log, f"trim{code}") for code in codes]
    iref = channelsim.IREF
    g0, u = model.fit_trim(codes, outputs, iref)
    table = [[None] * len(currents) for _ in currents]
    columns = {}
    for i, j in pairs:
        if j not in columns:
            columns[j] = pulserate.read_record(spicerun.run_folder() / f"model_table{j}")
        swept, iouts = columns[j]
        index = round((currents[i] - currents[0]) / SWEEP_STEP)
        if not (0 <= index < len(swept) and abs(swept[index] - currents[i]) < 1e-3 * SWEEP_STEP):
            raise spicerun.SimulationError(f"the sweep of column {j} misses I_A = {currents[i]:.3g} A")
        ideal = iref * (g0 + u * CODE) * currents[i] / currents[j]
        table[i][j] = iouts[index] / ideal
    worst_step = max(abs(later - earlier - u * iref) for earlier, later in zip(outputs, outputs[1:])) / (u * iref)
    return g0, u, currents, table, worst_step


# ------------------------------------------------------------------------------
# CINT: every load, small signal over the swing
# ------------------------------------------------------------------------------
def cint_capacitance(vref):
    """Mean capacitance on CINT over the ramp and the threshold, from one deck."""
    # VTH is read first, then the swing is set from it.
    probe = f"""
.include "{channelsim.TESTBENCH}"
.param ia=10n ib=10n code={CODE}
VDDSRC   supply    0  {{vdd}}
VREFSRC  vref_src  0  {{vref}}
XDUT     vdd vss vref iref pda pdb trim4 trim3 trim2 trim1 trim0 pulse channel
CPULSE   pulse   vss  50f
VFORCE   xdut.cint  0  dc {vref} ac 1
{channelsim.START}
.control
op
{echo("vth", "v(xdut.vth)")}
.endc
"""
    vth = spicerun.measured(spicerun.simulate("model_vth", probe), "vth")
    voltages = [vth + share * (vref - vth) for share in SWING]
    steps = []
    for index, voltage in enumerate(voltages):
        steps += [f"alter vforce dc = {voltage:.6f}", "op", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                  echo(f"cint{index}", f"abs(imag(i(vforce))) / (2 * pi * {AC_FREQUENCY:g})"),
                  "setplot const"]
    steps.append("rusage time")
    body = probe.replace(f'op\n{echo("vth", "v(xdut.vth)")}', "\n".join(steps))
    log = spicerun.simulate("model_cint", body)
    capacitances = [spicerun.measured(log, f"cint{index}") for index in range(len(voltages))]
    return model.mean_capacitance(voltages, capacitances), vth, voltages, capacitances


# ------------------------------------------------------------------------------
# dead time: integrator, comparator and one-shot as in the channel
# ------------------------------------------------------------------------------
def detached_channel():
    """The channel with the core's output on its own port CORE_OUT."""
    text = (spicerun.ROOT / "spice" / spicerun.LEVELS["channel"]).read_text()
    header = re.compile(r"(?im)^\.subckt\s+channel\s+(.*)$")
    core = re.compile(r"(?im)^(XCORE\s+(?:\S+\s+){8})CINT(\s)")
    if len(header.findall(text)) != 1 or len(core.findall(text)) != 1:
        raise spicerun.SimulationError(f"{spicerun.LEVELS['channel']} no longer has one header and one XCORE line with CINT ninth")
    text = header.sub(lambda match: f".subckt channel_detached {match[1]} CORE_OUT", text)
    text = core.sub(lambda match: f"{match[1]}CORE_OUT{match[2]}", text)
    return re.sub(r"(?im)^\.ends\s+channel\b", ".ends channel_detached", text)


def detached_deck(body, itest=0.0, ccore=0.0, rcore=1e15):
    conditions = spicerun.corner()
    return f"""
.include "{channelsim.TESTBENCH}"
.include "channel_detached.spice"
.param ia=10n ib=10n code={CODE}
VDDSRC   supply    0  {{vdd}}
VREFSRC  vref_src  0  {{vref}}
XDUT     vdd vss vref iref pda pdb trim4 trim3 trim2 trim1 trim0 pulse core_out channel_detached
CPULSE   pulse     vss  50f
VCORE    core_out  vss  dc {MID} ac 1
ITEST    xdut.cint vss  {itest:.6g}
CCORE    xdut.cint vss  {ccore:.6g}
RCORE    xdut.cint mid  {rcore:.6g}
VMID     mid       vss  {MID}
.ic v(xdut.cint)={conditions['vref']}
{channelsim.START}
{body}
"""


def dead_times(currents, charge, capacitance):
    (spicerun.run_folder() / "channel_detached.spice").write_text(detached_channel())
    body = f"""
.control
op
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
{echo("ccore", f"abs(imag(i(vcore))) / (2 * pi * {AC_FREQUENCY:g})")}
{echo("gcore", "abs(real(i(vcore)))")}
rusage time
.endc
"""
    # CINT is held at MID through 1 Ohm here, so the operating point has a solution.
    log = spicerun.simulate("model_core_out", detached_deck(body, rcore=1))
    ccore, gcore = spicerun.measured(log, "ccore"), spicerun.measured(log, "gcore")
    rcore = 1 / max(gcore, 1e-15)

    found = []
    for index, current in enumerate(currents):
        record = f"model_td{index}"
        period = charge / current
        body = f"""
.control
tran 100n {2.4 * period:.6g} 0 {channelsim.MAX_STEP:.3g}
rusage time
wrdata {record}.pulse v(pulse)
wrdata {record}.cint v(xdut.cint)
wrdata {record}.vth v(xdut.vth)
.endc
"""
        spicerun.simulate(record, detached_deck(body, current, ccore, rcore))
        folder = spicerun.run_folder()
        times, pulse = pulserate.read_record(folder / f"{record}.pulse")
        cint = pulserate.read_record(folder / f"{record}.cint")[1]
        vth = pulserate.read_record(folder / f"{record}.vth")[1]
        logic = spicerun.corner()["vdd"] / 2
        detection, width = pulserate.dead_time(times, cint, vth, pulse, logic)
        rising = pulserate.rising_edges(times, pulse)
        whole = pulserate.rate(rising, 1, 0)
        step = pulserate.settling_step(times, cint, pulse, logic, -current / capacitance, SETTLE_WINDOW)
        found.append((detection + width, 1 / whole, step * capacitance))
    return ccore, rcore, found


# ------------------------------------------------------------------------------
# noise of the core's output
# ------------------------------------------------------------------------------
def core_noise():
    fits = []
    for index, ib in enumerate(NOISE_IB):
        record = f"model_noise{index}"
        body = f"""
.include "{CORE_TB}"
.param ia={ib:.6g} ib={ib:.6g} code={CODE} vcint={MID}
HSENSE   nsense    0  VCINT  1
RSENSE   nsense    0  1G
VNOISEIN noise_in  0  dc 0 ac 1
RNOISEIN noise_in  0  1k
{channelsim.START}
.control
op
{echo("iout", "-i(vcint)")}
noise v(nsense) vnoisein dec 10 0.5 10
rusage time
setplot noise1
wrdata {record}.psd onoise_spectrum
.endc
"""
        log = spicerun.simulate(record, body)
        iout = spicerun.measured(log, "iout")
        frequencies, densities = pulserate.read_record(spicerun.run_folder() / f"{record}.psd")
        relative = [(density / iout) ** 2 for density in densities]
        flicker, white = model.fit_noise(frequencies, relative)
        fits.append((iout, flicker, white))
    return fits


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------
def main():
    conditions = spicerun.corner()

    g0, u, currents, table, worst_step = core_dc()
    print(f"g0 = {g0:.6f}")
    print(f"u = {u:.6f}")
    print(f"trim_worst_step_lsb = {worst_step:.4f}")

    c_cint, vth, voltages, capacitances = cint_capacitance(conditions["vref"])
    for voltage, value in zip(voltages, capacitances):
        print(f"c_cint_at_{voltage:.3f}v_pf = {1e12 * value:.5f}")
    print(f"c_cint_pf = {1e12 * c_cint:.5f}")
    print(f"vth_v = {vth:.5f}")

    partial = model.Parameters(corner=conditions["name"], iref=channelsim.IREF, c_cint=c_cint,
                               vref=conditions["vref"], vth=vth, td0=0.0, qx=0.0, g0=g0, u=u, code=CODE,
                               currents=currents, gain_table=table)
    print(f"q_pc = {1e12 * model.charge(partial):.5f}")
    drive = [model.output_current(partial, ratio * ib, ib, CODE) for ratio, ib in POINTS]
    ccore, rcore, timing = dead_times(drive, model.charge(partial), c_cint)
    print(f"c_core_out_ff = {1e15 * ccore:.3f}")
    print(f"r_core_out_gohm = {1e-9 * rcore:.3f}")
    for current, (td, period, settling) in zip(drive, timing):
        key = f"{1e9 * current:.3g}na".replace(".", "p")
        print(f"td_{key}_ns = {1e9 * td:.2f}")
        print(f"td_period_{key}_ns = {1e9 * (period - model.charge(partial) / current):.2f}")
        print(f"q_settle_{key}_fc = {1e15 * settling:.3f}")
    td0, qx = model.fit_dead_time(drive, [td for td, _, _ in timing])
    q_settle = sum(settling for _, _, settling in timing) / len(timing)
    print(f"td0_ns = {1e9 * td0:.3f}")
    print(f"q_settle_fc = {1e15 * q_settle:.4f}")
    qx += q_settle
    print(f"qx_fc = {1e15 * qx:.4f}")

    noise = core_noise()
    for ib, (iout, flicker, white) in zip(NOISE_IB, noise):
        print(f"noise_kf_ib{1e9 * ib:g}n = {flicker:.4g}")
        print(f"noise_nw_ib{1e9 * ib:g}n = {white * iout / (2 * model.CHARGE):.4g}")
    kf = max(fit[1] for fit in noise)
    nw = max(fit[2] * fit[0] / (2 * model.CHARGE) for fit in noise)

    parameters = replace(partial, td0=td0, qx=qx, kf=kf, nw=nw)
    model.save(parameters, spicerun.run_folder() / "model_parameters.json")
    iout_low = model.output_current(parameters, 2e-9, 2e-9, CODE)
    print(f"noise_rel_db_ib2n = {model.relative_noise_db(parameters, iout_low):.2f}")

    differences = {}
    for ratio, ib in POINTS:
        key = channelsim.point_key(ratio, ib)
        predicted = model.rate(parameters, ratio * ib, ib, CODE)
        simulated = channelsim.channel_rate(ratio, ib, CODE, f"model_{key}")
        differences[key] = predicted / simulated - 1
        print(f"model_{key}_hz = {predicted:.6g}")
        print(f"channel_{key}_hz = {simulated:.6g}")
        print(f"agree_{key}_pct = {100 * differences[key]:.4f}")
    print(f"agree_pct = {100 * abs(pulserate.worst(differences)[1]):.4f}")
    print(f"cpu_s = {spicerun.cpu_seconds():.1f}")


if __name__ == "__main__":
    spicerun.run_bench("model", main)
