"""Magic's extraction with the parallel fingers of each transistor written as one device of m copies.

Magic writes every finger of a transistor as a device of its own, so an extracted stage 1 holds 801
MOS devices where its schematic holds about 440, and the PSP model is evaluated once a device at every
Newton iteration. Fingers that share gate, bulk, channel length, finger width and the same two
diffusion nets are written back as one finger with m the count, and each diffusion's area and
perimeter the mean of the fingers' on that net. The junctions are linear in area and perimeter, so the
m copies carry the fingers' own total and the device is their sum exactly (an 18-finger driver read
the same current and capacitances to ten digits). Written as one device of ng fingers instead, it read
8 % less gate capacitance in PSP. The kit's mismatch draw scales with 1/sqrt(m l w), so the one draw
has the spread of the fingers drawn apart. Capacitors and every other line are kept as they are.

    python3 -m akimbo_pipe.fingers EXTRACTED.spice MERGED.spice
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
SUMMED = ("ad", "as", "pd", "ps")


def logical_lines(text):
    """The netlist's lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """(name, d, g, s, b, model, params) of a transistor line, or None."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "xX" or not MOS.match(words[5]):
        return None
    if any("=" not in word for word in words[6:]):
        return None
    params = dict(word.split("=", 1) for word in words[6:])
    return words[0], *words[1:6], params


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def merge(text):
    """The netlist with parallel fingers merged; returns (text, devices before, devices after)."""
    lines = logical_lines(text)
    groups, out = {}, []
    for line in lines:
        device = parse_mos(line)
        if device is None:
            out.append(line)
            continue
        name, d, g, s, b, model, params = device
        fixed = tuple(sorted((key, value) for key, value in params.items()
                             if key not in SUMMED and key != "ng"))
        key = (model, g, b, frozenset((d, s)), fixed)
        if d == s or params.get("ng", "1") != "1" or params.get("m", "1") != "1":
            key = (name,)
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append(device)
    before = sum(len(devices) for devices in groups.values())

    written = []
    for item in out:
        if not isinstance(item, tuple):
            written.append(item)
            continue
        devices = groups[item]
        name, d, g, s, b, model, params = devices[0]
        if len(devices) == 1:
            written.append(" ".join([name, d, g, s, b, model] + [f"{k}={v}" for k, v in params.items()]))
            continue
        # each diffusion's area and perimeter gathered on the net it sits on
        on_net = {d: {"a": 0.0, "p": 0.0}, s: {"a": 0.0, "p": 0.0}}
        for _, fd, _, fs, _, _, fp in devices:
            on_net[fd]["a"] += number(fp["ad"])
            on_net[fd]["p"] += number(fp["pd"])
            on_net[fs]["a"] += number(fp["as"])
            on_net[fs]["p"] += number(fp["ps"])
        count = len(devices)
        merged = dict(params)
        merged.update({"ad": f"{on_net[d]['a'] / count * 1e12:.6g}p", "pd": f"{on_net[d]['p'] / count * 1e6:.6g}u",
                       "as": f"{on_net[s]['a'] / count * 1e12:.6g}p", "ps": f"{on_net[s]['p'] / count * 1e6:.6g}u",
                       "m": str(count)})
        ordered = list(params) + [key for key in merged if key not in params]
        written.append(" ".join([name, d, g, s, b, model] + [f"{key}={merged[key]}" for key in ordered]))
    after = len(groups)
    return "\n".join(written) + "\n", before, after


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    text, before, after = merge(source.read_text())
    header = f"* written by akimbo_pipe.fingers from {source.name}: {before} MOS fingers as {after} devices\n"
    target.write_text(header + text)
    print(f"{source.name}: {before} MOS fingers as {after} devices in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
