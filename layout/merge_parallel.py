# ------------------------------------------------------------------------------
# merge_parallel.py  extracted leaf with parallel devices merged
# ------------------------------------------------------------------------------
"""Writes the extracted netlist of a drawn leaf with its parallel devices as
one device each, for simulation. Magic gives every finger and every
common-centroid unit as a device of its own, and the PSP model's evaluation
of them made a modulator run of the extracted leaf about three times slower.

MOS fingers that share gate, bulk, the pair of channel nets and every other
parameter become one device whose width, ng and junction areas and
perimeters are the sums. MIM units with the same parameters on the same two
nets become one device with m. A device
whose terminals are all on one net (a dummy) is dropped, since it can carry
no current and no charge. Poly resistors are kept as they are, except
dummies with every terminal on one net. Every wiring capacitance is kept as
it is.

    python3 layout/merge_parallel.py IN.spice OUT.spice
"""
import re
import sys
from collections import OrderedDict

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rhigh", "rsil")
SUMMED_MOS = ("w", "ng", "ad", "as", "pd", "ps")
UNIT = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError("unparsed value: %s" % text)
    return float(match.group(1)) * UNIT[match.group(2)]


def params(fields):
    return OrderedDict(field.split("=", 1) for field in fields)


def others(p, summed):
    """The parameters that must agree for devices to merge, in their order."""
    return tuple((k, v) for k, v in p.items() if k not in summed)


def merge(lines):
    out, mos, mim, resistors = [], OrderedDict(), OrderedDict(), []
    dropped = 0
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            out.append(line)
            continue
        if fields[5:6] and fields[5] in MOS:
            drain, gate, source, bulk, model = fields[1:6]
            p = params(fields[6:])
            if drain == source == gate == bulk:
                dropped += 1
                continue
            channel = tuple(sorted((drain, source)))
            if (drain, source) != channel:
                p["ad"], p["as"] = p["as"], p["ad"]
                p["pd"], p["ps"] = p["ps"], p["pd"]
            key = (model, gate, bulk, channel, others(p, SUMMED_MOS))
            mos.setdefault(key, []).append(p)
        elif fields[4:5] and fields[4] in RESISTORS:
            if len(set(fields[1:4])) == 1:
                dropped += 1
            else:
                resistors.append(fields[1:])
        elif fields[3:4] == ["cap_cmim"]:
            top, bottom = fields[1:3]
            p = params(fields[4:])
            if top == bottom:
                dropped += 1
                continue
            mim.setdefault((top, bottom, others(p, ("m",))), []).append(p)
        else:
            raise ValueError("unknown device: %s" % line.strip())

    devices = []
    for (model, gate, bulk, (drain, source), rest), group in mos.items():
        rest = OrderedDict(rest)
        width = sum(value(p["w"]) for p in group)
        fingers = sum(int(p.get("ng", "1")) for p in group)
        sums = {k: sum(value(p[k]) for p in group) for k in ("ad", "as", "pd", "ps")}
        devices.append("X%d %s %s %s %s %s w=%.6gu l=%s ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu%s"
                       % (len(devices), drain, gate, source, bulk, model, width * 1e6, rest.pop("l"),
                          fingers, sums["ad"] * 1e12, sums["as"] * 1e12, sums["pd"] * 1e6,
                          sums["ps"] * 1e6, "".join(" %s=%s" % kv for kv in rest.items())))
    for (top, bottom, rest), group in mim.items():
        rest = OrderedDict(rest)
        units = sum(int(p.get("m", "1")) for p in group)
        devices.append("X%d %s %s cap_cmim w=%s l=%s%s m=%d"
                       % (len(devices), top, bottom, rest.pop("w"), rest.pop("l"),
                          "".join(" %s=%s" % kv for kv in rest.items()), units))
    for fields in resistors:
        devices.append("X%d %s" % (len(devices), " ".join(fields)))
    start = next(i for i, line in enumerate(out) if line.lower().startswith(".subckt")) + 1
    note = ["* written by layout/merge_parallel.py from Magic's extraction",
            "* %d MOS and %d MIM devices merged into %d; %d shorted dummies dropped"
            % (sum(len(g) for g in mos.values()), sum(len(g) for g in mim.values()),
               len(devices) - len(resistors), dropped)]
    return out[:start] + note + devices + out[start:]


if __name__ == "__main__":
    source, target = sys.argv[1:3]
    text = open(source).read().splitlines()
    if any(line.startswith("+") for line in text):
        raise SystemExit("continuation lines are not handled: %s" % source)
    lines = merge(text)
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(next(line[2:] for line in lines if line.startswith("* ") and "merged" in line))
