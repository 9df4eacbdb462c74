#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mismatch.py          Trim range and residual of one sample
# ------------------------------------------------------------------------------
from onaratiopulse import channelsim, spicerun


def main():
    # The mismatch rows are defined on the schematic, so every drawn leaf's
    # extraction is swapped for its schematic here.
    code, rates, in_range = channelsim.trim_search(schematic=True)
    for trial, rate in sorted(rates.items()):
        print(f"code{trial}_hz = {rate:.6g}")
    residual = channelsim.relative_error(rates[code], 1)
    print(f"trim_code = {code}")
    print(f"in_range = {int(in_range)}")
    print(f"residual_pct = {100 * abs(residual):.4f}")
    print(f"cpu_s = {spicerun.cpu_seconds():.1f}")


if __name__ == "__main__":
    spicerun.run_bench("mismatch", main)
