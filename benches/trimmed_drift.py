#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trimmed_drift.py     Drift of one sample trimmed at 27 C
# ------------------------------------------------------------------------------
from onaratiopulse import channelsim, pulserate, spicerun

TRIM_TEMP = 27
DRIFT_TEMPS = (0, 70)
DRIFT_CURRENT = 10e-9


def main():
    # Mismatch is defined on the schematic, as in the mismatch bench.
    code, rates, _ = channelsim.trim_search(ib=DRIFT_CURRENT, temp=TRIM_TEMP, schematic=True)
    print(f"trim_code = {code}")

    drifts = {}
    for temp in DRIFT_TEMPS:
        rate = channelsim.channel_rate(1, DRIFT_CURRENT, code, f"drift_t{temp}", temp, schematic=True)
        drifts[temp] = rate / rates[code] - 1
        print(f"drift_t{temp}_pct = {100 * drifts[temp]:.4f}")
    print(f"drift_pct = {100 * abs(pulserate.worst(drifts)[1]):.4f}")
    print(f"cpu_s = {spicerun.cpu_seconds():.1f}")


if __name__ == "__main__":
    spicerun.run_bench("trimmed_drift", main)
