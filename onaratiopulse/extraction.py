# ------------------------------------------------------------------------------
# extraction.py        Parallel devices of an extraction merged into m
# ------------------------------------------------------------------------------
"""Magic extracts every finger and array unit of the drawn core as a device of
its own, several hundred where the schematic has about eighty instances, and
each transient then runs several times slower.  Devices of one model and size
on the same four nets are one device with m, so they are written as one
instance whose junction areas and perimeters are the group's mean.  Wiring
capacitors and every other line pass through unchanged.

    python3 -m onaratiopulse.extraction MAGIC.spice MERGED.spice
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = re.compile(r"(?i)sg13_(lv|hv)_[np]mos$")
SIZE_KEYS = ("w", "l", "ng")
JUNCTION_KEYS = ("as", "ad", "ps", "pd")


class ExtractionError(ValueError):
    """A netlist that is not a readable extraction."""


def number(text):
    """A SPICE number with an optional scale suffix."""
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip())
    if not match:
        raise ExtractionError(f"'{text}' is not a number")
    return float(match[1]) * scale.get((match[2] or "").lower(), 1)


def joined_lines(text):
    """Lines with SPICE continuations ('+') joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    """(name, [d, g, s, b], model, {key: text}) of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][0].lower() not in "xm":
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) != 5 or not MOS.match(plain[4]):
        return None
    values = {}
    for word in words[6:]:
        if "=" not in word:
            raise ExtractionError(f"unexpected word '{word}' in: {line}")
        key, value = word.split("=", 1)
        values[key.lower()] = value
    return words[0], plain[:4], plain[4], values


def merge(text):
    """The netlist with parallel MOS devices merged; returns (text, devices before, devices after)."""
    groups, kept = defaultdict(list), []
    for line in joined_lines(text):
        device = parse_device(line)
        if device is None:
            kept.append(line)
            continue
        name, (drain, gate, source, bulk), model, values = device
        if missing := [key for key in ("w", "l") if key not in values]:
            raise ExtractionError(f"{name} has no {' or '.join(missing)}")

        # source and drain are interchangeable, so one order is chosen
        if drain.lower() > source.lower():
            drain, source = source, drain
            values = {**values, "as": values.get("ad", "0"), "ad": values.get("as", "0"),
                      "ps": values.get("pd", "0"), "pd": values.get("ps", "0")}

        size = tuple(round(number(values.get(key, "1")), 15) for key in SIZE_KEYS)
        key = (model.lower(), drain, gate, source, bulk, size)
        if key not in groups:
            kept.append(key)
        groups[key].append((name, model, values))

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        members = groups[item]
        _, drain, gate, source, bulk, _ = item
        name, model, first = members[0]
        count = sum(number(values.get("m", "1")) for _, _, values in members)
        values = {key: value for key, value in first.items() if key not in (*JUNCTION_KEYS, "m")}
        for junction in JUNCTION_KEYS:
            total = sum(number(own.get(junction, "0")) * number(own.get("m", "1")) for _, _, own in members)
            values[junction] = f"{total / count:.6g}"
        values["m"] = f"{count:g}"
        out.append(" ".join([name, drain, gate, source, bulk, model, *(f"{key}={value}" for key, value in values.items())]))
    before = sum(len(members) for members in groups.values())
    return "\n".join(out), before, len(groups)


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: python3 -m onaratiopulse.extraction MAGIC.spice MERGED.spice")
    source, target = map(Path, arguments)
    try:
        text, before, after = merge(source.read_text())
    except (OSError, ExtractionError) as error:
        sys.exit(f"extraction merge failed: {error}")
    if before == 0:
        sys.exit(f"extraction merge failed: {source} holds no MOS device")
    target.write_text(f"* merged from {source.name}: {before} MOS devices as {after} instances\n{text}")
    print(f"{source}: {before} MOS devices merged into {after} instances in {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
