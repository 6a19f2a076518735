#!/usr/bin/env python3
"""Gather the parallel devices of the core's flat extraction into one instance each.

    python3 layout/parallel_fingers.py build/extracted/avelyn_core.spice OUT.spice

`signoff extract` writes the drawn core flat: one MOS device a finger (about 830 against the
schematic's 60 or so) and one cap_cmim a bank unit, each MIM with an inner node of its own.
ngspice's time grows with them. Fingers with the same model, gate, bulk, drain/source pair,
width and length become one instance with m = N, width and length per finger, and the
fingers' mean drain and source areas and perimeters (m times each is their sum, so no
junction is lost). MIM units of one size between the same plates become one with m = N, top
plate first as Magic wrote it. The wiring capacitors, resistors and net names pass through
unchanged: the file holds all of Magic's capacitance and the schematic's net names (x1/n as
x1_n).

A gathered transistor is named after its nets, X<d>__<g>__<s>, drain first: for an NMOS the
terminal on VSS is its source; otherwise a terminal on a port of the core is its drain, else
the one that sorts first. A probe such as @n.xdut.xc.xra_p__gpa__a_sp.nsg13_lv_nmos[vds]
then reads a transistor by the nets it joins. Mismatch follows m as the kit's model has it
(delvto over sqrt(m w l)), so a gathered device samples as the schematic's multi-finger one does.
"""
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
MIM = "cap_cmim"
AREAS = ("ad", "as", "pd", "ps")


def parse_params(tokens):
    params = OrderedDict()
    for t in tokens:
        key, _, value = t.partition("=")
        if not value:
            raise ValueError(f"not a parameter: {t!r}")
        params[key.lower()] = value
    return params


def number(text):
    """A SPICE number with its scale letter, as Magic writes them (0.57p, 3.38u)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def orient(model, d, s, ports):
    """(drain, source) in the rule of the module's docstring."""
    if model == "sg13_lv_nmos" and "VSS" in (d, s):
        return (s, d) if d == "VSS" else (d, s)
    if (d in ports) != (s in ports):
        return (d, s) if d in ports else (s, d)
    return tuple(sorted((d, s)))


def unique(name, names):
    base, k = name, 2
    while name.lower() in names:
        name, k = f"{base}__{k}", k + 1
    names.add(name.lower())
    return name


def gather(lines):
    """(lines before the devices, gathered devices, the .ends line on, fingers, MIM units)"""
    ports = set()
    head, tail = [], []
    mos, mims = OrderedDict(), OrderedDict()
    for line in lines:
        t = line.split()
        if t and t[0].lower() == ".subckt":
            ports = set(t[2:])
        if t and t[0][0] in "Xx" and len(t) >= 6 and t[5] in MOS:
            d, g, s, b, model = t[1:6]
            p = parse_params(t[6:])
            missing = [a for a in AREAS + ("w", "l") if a not in p]
            if missing or "m" in p:
                raise ValueError(f"{t[0]}: {'no ' + ', '.join(missing) if missing else 'has m'}")
            dd, ss = orient(model, d, s, ports)
            if (dd, ss) != (d, s):
                # a flipped finger: its drain junction sits on the gathered device's source
                p["ad"], p["as"], p["pd"], p["ps"] = p["as"], p["ad"], p["ps"], p["pd"]
            mos.setdefault((model, dd, g, ss, b, p["w"], p["l"]), []).append(p)
            continue
        if t and t[0][0] in "Xx" and len(t) >= 4 and t[3] == MIM:
            p = parse_params(t[4:])
            if "m" in p or set(p) != {"w", "l"}:
                raise ValueError(f"{t[0]}: a MIM unit with parameters other than w and l")
            mims.setdefault((t[1], t[2], p["w"], p["l"]), []).append(t[0])
            continue
        if t and t[0].lower() == ".ends":
            tail.append(line)
            continue
        (tail if tail else head).append(line)
    if not mos:
        raise ValueError("no MOS device found: is this Magic's extraction of the core?")
    out, names = [], set()
    for (model, d, g, s, b, w, l), fingers in mos.items():
        n = len(fingers)
        mean = {a: sum(number(f[a]) for f in fingers) / n for a in AREAS}
        rest = " ".join(f"{k}={v}" for k, v in fingers[0].items() if k not in AREAS + ("w", "l"))
        out.append(f"{unique(f'X{d}__{g}__{s}', names)} {d} {g} {s} {b} {model} w={w} l={l} "
                   f"m={n} ad={mean['ad']:.6g} pd={mean['pd']:.6g} as={mean['as']:.6g} "
                   f"ps={mean['ps']:.6g} {rest}".rstrip() + "\n")
    for (top, bottom, w, l), units in mims.items():
        out.append(f"{unique(f'XC{top}__{bottom}', names)} {top} {bottom} {MIM} w={w} l={l} "
                   f"m={len(units)}\n")
    return head, out, tail, sum(map(len, mos.values())), sum(map(len, mims.values()))


def main(src, dst):
    with open(src) as fh:
        lines = fh.readlines()
    head, devices, tail, fingers, units = gather(lines)
    note = (f"* Written by layout/parallel_fingers.py from {src}: {fingers} MOS fingers and "
            f"{units} MIM units gathered into {len(devices)} devices with m; everything else "
            f"as Magic wrote it.\n")
    with open(dst, "w") as fh:
        fh.writelines([note] + head + devices + tail)
    print(f"{dst}: {fingers} fingers and {units} MIM units in {len(devices)} devices")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
