#!/usr/bin/env python3
"""Reduce an extracted netlist by merging parallel fingers into one device with m.

Magic extracts every finger of a multi-finger transistor, and every unit of a capacitor
array, as a device of its own: int1's 120 + 64 + 104 MOSFET fingers are 40 devices of the
schematic. ngspice evaluates each instance at every time point, and the fingers, not the
circuit, set the cost of a transient. Fingers in parallel are one device electrically:

  MOSFETs     same model, w, l, gate and bulk, and the same two diffusion nets (either
              way round, since the device is symmetric) become one instance with m = N and
              mult = N. m scales the current and every charge; mult is the kit's own
              multiplier in its mismatch terms, sigma ~ 1 / sqrt(l w mult), so one merged
              device draws the spread of the mean of N fingers. Diffusion areas and
              perimeters are kept per net side and averaged, so their sums are unchanged.
  capacitors  kit capacitor units with the same size and the same plates in the same order
              become one instance with m = N.
  wiring      parasitic capacitors between the same two nets are summed.

Resistors (series units of a snake) and every net are kept as extracted.

usage: merge_fingers.py IN.spice OUT.spice
"""
import sys
from collections import OrderedDict


def params(tokens):
    return OrderedDict(t.split("=", 1) for t in tokens if "=" in t)


SCALE = (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3),
         ("k", 1e3), ("g", 1e9), ("t", 1e12))


def number(text):
    """A SPICE number, with its scale suffix (Magic writes a perimeter of 1185.44 um as 1.18544k)."""
    low = text.lower()
    for suffix, scale in SCALE:
        if low.endswith(suffix):
            return float(low[: -len(suffix)]) * scale
    return float(low)


def fmt(value):
    return f"{value:.6g}"


def merge(lines):
    head, tail, other = [], [], []
    fets = OrderedDict()
    caps = OrderedDict()
    wires = OrderedDict()
    inside = False
    for line in lines:
        tokens = line.split()
        if not tokens:
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            inside = True
            head.append(line.rstrip("\n"))
            continue
        if word == ".ends":
            tail.append(line.rstrip("\n"))
            inside = False
            continue
        if not inside:
            head.append(line.rstrip("\n"))
            continue
        if word.startswith("x"):
            nodes = [t for t in tokens[1:] if "=" not in t]
            model = nodes[-1]
            nodes = nodes[:-1]
            p = params(tokens[1:])
            count = number(p.pop("m", p.pop("M", "1")))
            if "fet" in model and len(nodes) == 4:
                d, g, s, b = nodes
                if "mult" in p:
                    raise SystemExit(f"merge_fingers: {tokens[0]} already has mult")
                a, c = sorted((d, s))
                flip = a != d
                key = (model, p["w"], p["l"], g, b, a, c)
                side = {
                    "a_area": number(p["as" if flip else "ad"]),
                    "a_perim": number(p["ps" if flip else "pd"]),
                    "c_area": number(p["ad" if flip else "as"]),
                    "c_perim": number(p["pd" if flip else "ps"]),
                }
                entry = fets.setdefault(key, {"m": 0.0, "a_area": 0.0, "a_perim": 0.0,
                                              "c_area": 0.0, "c_perim": 0.0,
                                              "name": tokens[0]})
                entry["m"] += count
                for k, v in side.items():
                    entry[k] += count * v
                continue
            if model.startswith("sky130_fd_pr__cap_mim"):
                key = (model, p.get("w"), p.get("l"), tuple(nodes))
                entry = caps.setdefault(key, {"m": 0.0, "name": tokens[0]})
                entry["m"] += count
                continue
            other.append(line.rstrip("\n"))
            continue
        if word.startswith("c") and len(tokens) == 4:
            pair = tuple(sorted(tokens[1:3]))
            wires[pair] = wires.get(pair, 0.0) + number(tokens[3])
            continue
        other.append(line.rstrip("\n"))

    out = list(head)
    for (model, w, l, g, b, a, c), e in fets.items():
        m = e["m"]
        out.append(f"{e['name']} {a} {g} {c} {b} {model} "
                   f"ad={fmt(e['a_area'] / m)} pd={fmt(e['a_perim'] / m)} "
                   f"as={fmt(e['c_area'] / m)} ps={fmt(e['c_perim'] / m)} "
                   f"w={w} l={l} m={fmt(m)} mult={fmt(m)}")
    for (model, w, l, nodes), e in caps.items():
        size = " ".join(f"{k}={v}" for k, v in (("l", l), ("w", w)) if v is not None)
        out.append(f"{e['name']} {' '.join(nodes)} {model} {size} m={fmt(e['m'])}")
    out.extend(other)
    for i, ((n1, n2), value) in enumerate(wires.items()):
        out.append(f"Cw{i} {n1} {n2} {value:.6g}")
    out.extend(tail)
    return out


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    with open(sys.argv[1]) as f:
        lines = f.readlines()
    out = merge(lines)
    with open(sys.argv[2], "w") as f:
        f.write(f"* {sys.argv[2]}: generated by layout/merge_fingers.py from {sys.argv[1]},"
                " parallel fingers merged\n")
        f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
