"""The project's extraction of a drawn cell, for the whole-circuit benches.

python3 layout/pex.py build/extracted/CELL.spice build/pex/CELL.spice   (make pex)

The input is Magic's flat netlist of the cell (``signoff extract layout/extract.toml CELL``), every finger its own
device and every wire capacitance kept. Three steps make it the netlist that the benches
simulate:

1. Parallel fingers merge into one device: same model, gate, bulk and length, and the
   same pair of source and drain nets in either order. Widths, junction areas and
   perimeters add, and nf counts the fingers, which is how the schematic writes the
   device (W=512 nf=64), so the merged device has the schematic's mismatch draw and model
   bin. Dummies (source joined to drain) merge the same way and stay, with their gate and
   junction load.
2. A MIM capacitor with both plates on one net (the array's dummy units) carries no charge
   and goes. A net left with only wire capacitances (a dummy's floating plate) is removed
   by the star-mesh transform, C_ij = C_i C_j / sum C, which is exact for a node that
   holds no charge.
3. Magic names the substrate of a cell without a tap of its own ``untied_substrate``; in
   the macro that substrate is the chip's ground, held by the taps around it, so it
   becomes node 0. Wire capacitances between the same two nets add, and those under
   0.05 fF are left out: they are half of the array's and a quarter of the gate's, 0.3 and
   2.8 % of their capacitance, and leaving them out moved the whole circuit's held samples
   by 12 uV at most and saved 13 % of its CPU (design notes).

Resistors keep their segments. The merged netlist keeps all of Magic's wire capacitance
but for the floating plates' share, which the transform puts in series.
"""
import collections
import itertools
import sys

SUBSTRATE = "untied_substrate"
# wire capacitances under 0.05 fF are left out (see 3. above)
SMALLEST = 5e-17
GROUND = "0"


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def parse(lines):
    """Header, devices (name, nets, model, parameters) and wire capacitances of a netlist."""
    header, devices, caps, resistors = None, [], [], []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            header = words
        elif words[0].lower() == ".ends":
            continue
        elif words[0][0] in "Xx":
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            devices.append((words[0], plain[:-1], plain[-1], params))
        elif words[0][0] in "Cc":
            caps.append((words[1], words[2], number(words[3])))
        elif words[0][0] in "Rr":
            resistors.append((words[0], words[1], words[2], words[3]))
        else:
            raise SystemExit(f"pex: line not understood: {line.strip()}")
    if header is None:
        raise SystemExit("pex: no .subckt line")
    return header, devices, caps, resistors


def merge_fingers(devices):
    groups = collections.OrderedDict()
    others = []
    for name, nets, model, params in devices:
        if "fet" not in model:
            others.append((name, nets, model, params))
            continue
        d, g, s, b = nets
        swap = s < d
        key = (model, g, b, params["l"], (s, d) if swap else (d, s))
        p = {k: number(params.get(k, "0")) for k in ("w", "ad", "as", "pd", "ps", "nf")}
        p["nf"] = p["nf"] or 1
        if swap:
            p["ad"], p["as"], p["pd"], p["ps"] = p["as"], p["ad"], p["ps"], p["pd"]
        groups.setdefault(key, []).append(p)
    merged = []
    for (model, g, b, l, (d, s)), fingers in groups.items():
        widths = {round(f["w"] / f["nf"], 6) for f in fingers}
        if len(widths) > 1:
            print(f"pex: fingers of unequal width {sorted(widths)} on {d} {g} {s} merged", file=sys.stderr)
        total = {k: sum(f[k] for f in fingers) for k in ("w", "ad", "as", "pd", "ps", "nf")}
        merged.append((model, [d, g, s, b], l, round(total["nf"]), total))
    return merged, others


def star_mesh(caps, floating):
    """Remove each floating net: C_ij = C_i C_j / sum C over its neighbours i, j."""
    pairs = collections.defaultdict(float)
    for a, b, c in caps:
        if a != b:
            pairs[tuple(sorted((a, b)))] += c
    for net in floating:
        around = {}
        for (a, b), c in list(pairs.items()):
            if net in (a, b):
                around[b if a == net else a] = c
                del pairs[(a, b)]
        total = sum(around.values())
        for (i, ci), (j, cj) in itertools.combinations(sorted(around.items()), 2):
            pairs[tuple(sorted((i, j)))] += ci * cj / total
    return pairs


def main(source, target):
    with open(source) as f:
        header, devices, caps, resistors = parse(f)
    ports = set(header[2:])
    rename = lambda n: GROUND if n == SUBSTRATE else n
    devices = [(name, [rename(n) for n in nets], model, params) for name, nets, model, params in devices]
    caps = [(rename(a), rename(b), c) for a, b, c in caps]
    # signoff's own tie of a floating substrate (1e15 Ohm to 0) becomes a short to 0
    resistors = [(n, rename(a), rename(b), r) for n, a, b, r in resistors if rename(a) != rename(b)]
    mosfets, others = merge_fingers(devices)
    others = [d for d in others if not (d[2].startswith("sky130_fd_pr__cap_mim") and d[1][0] == d[1][1])]
    wired = ports | {GROUND} | {n for m in mosfets for n in m[1]} | {n for d in others for n in d[1]} \
        | {n for r in resistors for n in r[1:3]}
    floating = sorted({n for a, b, _ in caps for n in (a, b)} - wired)
    pairs = star_mesh(caps, floating)
    before = sum(c for a, b, c in caps if a != b)
    pairs = {pair: c for pair, c in pairs.items() if c >= SMALLEST}
    after = sum(pairs.values())
    with open(target, "w") as out:
        out.write(f"* {header[1]}: generated by layout/pex.py from Magic's extraction ({source});\n")
        out.write(f"* {len(devices)} extracted devices as {len(mosfets) + len(others)}, "
                  f"{len(floating)} floating nets removed, wire capacitance {before * 1e15:.1f} fF as {after * 1e15:.1f} fF\n")
        out.write(" ".join(header) + "\n")
        for n, (model, nets, l, nf, t) in enumerate(mosfets):
            out.write(f"XM{n} {' '.join(nets)} {model} w={t['w']:.6g} l={l} nf={nf} ad={t['ad']:.6g} as={t['as']:.6g} "
                      f"pd={t['pd']:.6g} ps={t['ps']:.6g}\n")
        for name, nets, model, params in others:
            out.write(f"{name} {' '.join(nets)} {model} " + " ".join(f"{k}={v}" for k, v in params.items()) + "\n")
        for name, a, b, r in resistors:
            out.write(f"{name} {a} {b} {r}\n")
        for n, ((a, b), c) in enumerate(sorted(pairs.items())):
            out.write(f"Cw{n} {a} {b} {c:.5g}\n")
        out.write(f".ends {header[1]}\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 layout/pex.py MAGIC_NETLIST OUTPUT")
    main(sys.argv[1], sys.argv[2])
