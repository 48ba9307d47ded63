"""Parallel MOS fingers of an extracted netlist merged into one instance each.

Fingers with the same model, gate, bulk, drain-source pair, W and L become one instance with m
set; the kit's subcircuit hands m to the model as its multiplier, so the currents and charges are
the same for one evaluation instead of m. Diffusion areas and perimeters are averaged in the first
finger's orientation. Every other line passes unchanged: the MIM units keep their mismatch draws.
"""

import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("as", "ad", "ps", "pd")


def _join_continuations(lines):
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] = out[-1].rstrip("\n") + " " + line[1:].strip() + "\n"
        else:
            out.append(line)
    return out


def _number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.strip().lower()
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def _device(line):
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS:
        return None
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            return None
        key, value = item.split("=", 1)
        params[key.lower()] = value
    if params.get("m", "1") not in ("1", "1.0") or params.get("ng", "1") not in ("1", "1.0"):
        return None
    name, drain, gate, source, bulk, model = fields[:6]
    return name, drain, gate, source, bulk, model, params


def merge(lines):
    """Return the netlist's lines with parallel MOS fingers merged, and (before, after)."""
    lines = _join_continuations(lines)
    groups = {}
    order = []
    before = 0
    for index, line in enumerate(lines):
        dev = _device(line)
        if dev is None:
            continue
        before += 1
        name, drain, gate, source, bulk, model, params = dev
        rest = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED))
        key = (model, gate, bulk, frozenset((drain, source)), rest)
        if key not in groups:
            groups[key] = []
            order.append((index, key))
        groups[key].append(dev)

    first = {index: key for index, key in order}
    out = []
    for index, line in enumerate(lines):
        if _device(line) is None:
            out.append(line)
            continue
        key = first.get(index)
        if key is None:
            continue
        out.append(_merged_line(groups[key]))
    return out, (before, len(groups))


def _merged_line(devices):
    name, drain, gate, source, bulk, model, params = devices[0]
    m = len(devices)
    if m == 1:
        return " ".join([name, drain, gate, source, bulk, model]
                        + [f"{k}={v}" for k, v in params.items()]) + "\n"
    sums = dict.fromkeys(SUMMED, 0.0)
    for _, d, _, s, _, _, p in devices:
        swapped = (d, s) != (drain, source)
        for key in SUMMED:
            if key not in p:
                continue
            own = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[key] if swapped else key
            sums[key] += _number(p[own])
    fields = [name, drain, gate, source, bulk, model]
    for key, value in params.items():
        if key in SUMMED:
            value = f"{sums[key] / m:.6g}"
        fields.append(f"{key}={value}")
    fields.append(f"m={m}")
    return " ".join(fields) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m knitpath.merge EXTRACTED.spice MERGED.spice")
    with open(argv[1]) as handle:
        lines = handle.readlines()
    out, (before, after) = merge(lines)
    if before == 0:
        sys.exit(f"merge: no MOS device found in {argv[1]}")
    with open(argv[2], "w") as handle:
        handle.write(f"* written by knitpath/merge.py from {argv[1]}: {before} MOS fingers "
                     f"as {after} instances\n")
        handle.writelines(out)
    print(f"merge: {before} MOS fingers as {after} instances in {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
