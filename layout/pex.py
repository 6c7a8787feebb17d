"""The project's own extraction of a drawn cell (architecture section 7): signoff extract's netlist
(Magic), reduced and completed.

1. Parallel fingers merged. Magic writes every finger of a multi-finger transistor as a device
   of its own; fingers with the same model, length, gate, body and the same two source/drain
   nets (in either order) become one device with their widths, finger counts and junction
   areas and perimeters summed (each finger's source and drain sides kept apart). Devices whose
   four terminals are one net (shorted dummies) are dropped. LVS merges both alike; ngspice
   runs the merged netlist several times faster (docs/failures.md).
2. Schematic names (--schematic). Each merged transistor whose model, gate, body and pair of
   source/drain nets match exactly one transistor of the cell's schematic takes that device's
   name (XMT1 for corr_mult's first core), so that benches probe it as @m.xdut.xmt1... on the
   extraction as on the schematic; the others keep Magic's.
3. Deep n-well junctions (--pockets). Magic extracts a pocket as overlap capacitance (p-well to
   deep n-well, 120 aF/um2, area only; sky130A.tech, defaultoverlap pwell dnwell), not as the
   kit's pw2dn junction diode. For each pocket whose body is an inner node of the cell (the
   follower sources A1, A3, B2, B4 of corr_mult), the capacitance that Magic leaves out is
   added, from the pocket's drawn p-well area and perimeter, at the pocket's reverse bias:

    C_add = (C_A(V) - 0.120 fF/um2) x PW_area + C_P(V) x PW_perim,   body to VDD
    C_A(V) = 0.279 fF/um2 x ((1 + 0.9/PB) / (1 + V/PB))^MJ
    C_P(V) = 0.297 fF/um  x ((1 + 0.9/PHP) / (1 + V/PHP))^MJSW

   0.279 fF/um2 and 0.297 fF/um are the kit diode's at 0.9 V reverse (an .ac of pw2dn at tt);
   PB, MJ, PHP, MJSW its grading (sky130A combined models_diodes.spice, pw2dn: pb 0.58758,
   mj 0.33982, php 0.5348, mjsw 0.23357).
   V is given for each body (--reverse); a body not given takes 0.9 V. Each added capacitor is
   commented with its pocket, sizes and bias. Pockets whose body is a port (Z, VSS, VREF) are
   left to spice/corr_top.spice, where their junctions stand as marked estimates.

    python3 layout/pex.py CELL BASE_NETLIST OUT [--schematic FILE] [--pockets FILE
                          [--reverse NET=V,NET=V,...]]

Exits non-zero, writing nothing, on a missing or garbled input.
"""
import re
import sys
from pathlib import Path

PW2DN_AREA = 0.279    # fF/um2, kit pw2dn at 0.9 V reverse
PW2DN_PERIM = 0.297   # fF/um
MAGIC_PW_DNW = 0.120  # fF/um2, Magic's p-well to deep n-well overlap
V_REF = 0.9           # V, the reverse bias of the two figures above
PB, MJ = 0.58758, 0.33982
PHP, MJSW = 0.5348, 0.23357


def pockets(path):
    """[(name, body, pw_area, pw_perim, dnw_area, dnw_perim)] from a layout script's pockets file."""
    rows = []
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if len(words) != 6:
            raise ValueError(f"{path}:{n}: expected 6 fields, got {len(words)}")
        name, body, *sizes = words
        values = [float(x) for x in sizes]
        if not all(v > 0 for v in values):
            raise ValueError(f"{path}:{n}: sizes must be positive")
        rows.append((name, body, *values))
    if not rows:
        raise ValueError(f"{path}: no pocket")
    return rows


def added_ff(pw_area, pw_perim, reverse=V_REF):
    """Junction capacitance (fF) beyond Magic's of a pocket at `reverse` volts."""
    if reverse < 0:
        raise ValueError("a pocket's junction is never forward-biased here")
    area = PW2DN_AREA * ((1 + V_REF / PB) / (1 + reverse / PB)) ** MJ
    perim = PW2DN_PERIM * ((1 + V_REF / PHP) / (1 + reverse / PHP)) ** MJSW
    return (area - MAGIC_PW_DNW) * pw_area + perim * pw_perim


def reverse_biases(text):
    """{net (lower case): V} from 'A1=0.8,B2=1.6'."""
    out = {}
    for item in filter(None, text.split(",")):
        net, _, volts = item.partition("=")
        if not net or not volts:
            raise ValueError(f"--reverse takes NET=V, not {item!r}")
        out[net.lower()] = float(volts)
    return out


SIZES = ("ad", "as", "pd", "ps")


def merged(lines):
    """The device lines (X... d g s b model k=v ...) with parallel fingers merged and shorted
    dummies dropped; other lines kept, in order."""
    groups, out = {}, []
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Xx" or len(words) < 6 or "=" in words[5]:
            out.append(line)
            continue
        name, d, g, src, b, model = words[:6]
        values = {}
        for item in words[6:]:
            key, eq, value = item.partition("=")
            if not eq:
                raise ValueError(f"cannot read {item!r} in '{line[:60]}'")
            values[key.lower()] = value
        if len({d.lower(), g.lower(), src.lower(), b.lower()}) == 1:
            continue
        key = (model.lower(), g.lower(), b.lower(), frozenset((d.lower(), src.lower())),
               values.get("l"))
        if key not in groups:
            groups[key] = [name, d, g, src, b, model, dict(values)]
            for k in ("w", "nf", *SIZES):
                groups[key][6][k] = 0.0
            out.append(key)
        first = groups[key]
        same = d.lower() == first[1].lower()
        acc = first[6]
        acc["w"] += float(values["w"])
        acc["nf"] += float(values.get("nf", 1))
        for k in SIZES:
            own = k if same else {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[k]
            acc[k] += float(values.get(own, 0))
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        name, d, g, src, b, model, acc = groups[item]
        rest = " ".join(f"{k}={v}" for k, v in acc.items() if k not in ("w", "nf", *SIZES))
        sizes = " ".join(f"{k}={acc[k]:.6g}" for k in SIZES)
        text.append(f"{name} {d} {g} {src} {b} {model} {sizes} w={acc['w']:.6g} {rest} "
                    f"nf={acc['nf']:.0f}")
    return text


def _terminals(words):
    """(model, gate, body, {source, drain}) of a transistor line's words, lower case."""
    _, d, g, src, b, model = (w.lower() for w in words[:6])
    return (model, g, b, frozenset((d, src)))


def schematic_names(cell, text):
    """{terminals: name} of the transistors of .subckt cell in a schematic that no other
    transistor there shares."""
    head = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\b.*$", text)
    if not head:
        raise ValueError(f"the schematic has no .subckt {cell}")
    end = re.search(r"(?im)^\.ends\b", text[head.end():])
    names, seen = {}, set()
    for line in text[head.end():head.end() + end.start()].splitlines():
        words = line.split()
        if len(words) < 7 or words[0][0] not in "Xx" or "fet" not in words[5].lower():
            continue
        key = _terminals(words)
        if key in seen:
            names.pop(key, None)
        else:
            names[key] = words[0]
        seen.add(key)
    return names


def renamed(lines, names):
    """Device lines with each transistor that matches a schematic name renamed to it."""
    out = []
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and "=" not in words[5]:
            name = names.get(_terminals(words))
            if name:
                line = " ".join([name] + words[1:])
        out.append(line)
    return out


def own_extraction(cell, base_text, rows, reverse=None, names=None):
    """The base netlist with its parallel fingers merged and the junction capacitance of its
    inner-node pockets (rows of a pockets file) added."""
    head = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", base_text)
    end = re.search(rf"(?im)^\.ends\b.*$", base_text[head.end():] if head else "")
    if not head or not end:
        raise ValueError(f"the base netlist has no .subckt {cell} ... .ends")
    ports = {p.lower() for p in head.group(1).split()}
    if rows and "vdd" not in ports:
        raise ValueError(f"{cell} has no port VDD")
    nets = {w.lower() for w in re.findall(r"[\w\[\].]+", base_text)}
    lines = []
    for name, body, pw_area, pw_perim, _, _ in rows:
        if body.lower() in ports:
            continue
        if body.lower() not in nets:
            raise ValueError(f"pocket {name}: its body {body} is no net of the base netlist")
        volts = (reverse or {}).get(body.lower(), V_REF)
        c = added_ff(pw_area, pw_perim, volts)
        lines.append(f"* pocket {name}: p-well {pw_area:g} um2, {pw_perim:g} um; kit pw2dn at "
                     f"{volts:g} V reverse less Magic's overlap = {c:.2f} fF")
        lines.append(f"Cdnw_{name} {body} VDD {c:.4g}f")
    if rows and not lines:
        raise ValueError("no pocket on an inner node: nothing to add")
    cut = head.end() + end.start()
    body = "\n".join(renamed(merged(base_text[head.end():cut].splitlines()), names or {}))
    added = ("plus the deep n-well junctions of its inner-node pockets" if lines
             else "no pocket junction added")
    header = (f"* {cell}, extracted by the project: signoff extract's netlist (Magic) with its\n"
              f"* parallel fingers merged, {added}\n* (layout/pex.py; generated, do not edit)\n")
    return (header + base_text[:head.end()] + body + "\n" + "\n".join(lines)
            + ("\n" if lines else "") + base_text[cut:])


def main(argv):
    args = argv[1:]
    opts = {}
    while len(args) >= 2 and args[-2] in ("--pockets", "--reverse", "--schematic"):
        opts[args[-2]] = args[-1]
        del args[-2:]
    if len(args) != 3 or "--reverse" in opts and "--pockets" not in opts:
        print("usage: python3 layout/pex.py CELL BASE_NETLIST OUT [--schematic FILE] "
              "[--pockets FILE [--reverse NET=V,...]]", file=sys.stderr)
        return 2
    cell, base, out = args
    try:
        rows = pockets(opts["--pockets"]) if "--pockets" in opts else []
        names = (schematic_names(cell, Path(opts["--schematic"]).read_text())
                 if "--schematic" in opts else {})
        text = own_extraction(cell, Path(base).read_text(), rows,
                              reverse_biases(opts.get("--reverse", "")), names)
    except (OSError, ValueError, KeyError) as exc:
        print(f"layout/pex.py: {exc}", file=sys.stderr)
        return 1
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
