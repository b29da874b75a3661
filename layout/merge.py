"""Merge the parallel fingers of Magic's extracted netlist, keeping every other line.

    python3 layout/merge.py build/layout/magic/sbpa_core.spice build/layout/sbpa_core.merged.spice
"""
import sys
from collections import OrderedDict

SUMMED = ("w", "nf", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    text = text.lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * SCALE[suffix]
    return float(text)


def joined(lines):
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def transistor(fields):
    """(nets, model, params) of an X line whose model is a kit MOSFET, else None."""
    if len(fields) < 6 or "fet" not in fields[5]:
        return None
    params = {}
    for item in fields[6:]:
        key, _, value = item.partition("=")
        params[key.lower()] = number(value)
    params.setdefault("nf", 1.0)
    return fields[1:5], fields[5], params


def main(source, target):
    with open(source) as f:
        lines = joined(f.readlines())
    groups = OrderedDict()
    body = []
    for line in lines:
        fields = line.split()
        found = transistor(fields) if fields and fields[0][0] in "xX" else None
        if found is None:
            body.append(line)
            continue
        (d, g, s, b), model, p = found
        width = round(p["w"] / p["nf"], 4)
        # Fingers keep the side Magic gave them. Merged into one orientation, the core simulated 0.14 dB
        # less gain than finger by finger; with one instance for each orientation, 0.07 dB.
        key = (model, d, g, s, b, p["l"], width)
        if key not in groups:
            groups[key] = dict.fromkeys(SUMMED, 0.0)
            body.append(key)
        for k in SUMMED:
            groups[key][k] += p[k]

    with open(target, "w") as f:
        count = 0
        for item in body:
            if isinstance(item, str):
                f.write(item + "\n")
                continue
            model, d, g, s, b, l, _ = item
            p = groups[item]
            count += 1
            f.write("XM%d %s %s %s %s %s w=%.6g l=%g nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g\n"
                    % (count, d, g, s, b, model, p["w"], l, round(p["nf"]), p["ad"], p["as"], p["pd"], p["ps"]))
    print("%s: %d transistors from %d fingers" % (target, count, sum(round(p["nf"]) for p in groups.values())))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
