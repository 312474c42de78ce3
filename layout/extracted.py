"""Magic's flat extraction of a cell with isolated p-wells, made into the cell's netlist:
extracted.py MAGIC.spice CELL.gds SCHEMATIC CELL OUT.spice

Magic has no isolbox device. Every n-well ring that markers.py marked as an isolbox (99/31) becomes one isolbox
line, its l and w the ring's outer size, on the body net of the n-devices inside it (the one n-device body that is
not vss), the ring's vdd and the substrate. Rings are paired with body nets by size, so every ring must be equal.
The ports take the schematic's order, and a net that Magic named after a block's pin (xtop.vxp) takes the name
that the schematic gives the net on that pin (vxp).
"""
import re
import sys
from pathlib import Path

import klayout.db as db

DIODE = (99, 31)


def fail(text):
    sys.exit(f"extracted.py: {text}")


def rings(gds):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    found = db.Region(top.begin_shapes_rec(layout.layer(*DIODE))).merged()
    return [(box.width() * layout.dbu, box.height() * layout.dbu) for box in (poly.bbox() for poly in found.each())]


def subckt_ports(path, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", Path(path).read_text(), re.M | re.I)
    if not match:
        fail(f"no .subckt {cell} in {path}")
    return match.group(1).split()


def pin_names(schematic, cell):
    """{'inst.port': net} for every instance of the schematic's top cell whose block has a netlist beside it."""
    text = Path(schematic).read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends", text)
    names = {}
    for line in body[0].splitlines()[1:]:
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        block = Path(schematic).parent.parent / "netlist" / f"{words[-1]}.spice"
        if block.is_file():
            for port, net in zip(subckt_ports(block, words[-1]), words[1:-1]):
                names[f"{words[0]}.{port}"] = net
    return names


def sorted_caps(body):
    """The subcircuit's body with its wiring capacitors after the other lines (before .ends), each with its two nets
    in sorted order, sorted by nets and value and numbered C0, C1, ... in that order: Magic names and orders them, and
    the nets within each, differently from run to run, which moves a simulation's timesteps."""
    cap = re.compile(r"^C\S*\s")
    caps = sorted(sorted(line.split()[1:3]) + line.split()[3:] for line in body if cap.match(line))
    rest = [line for line in body if not cap.match(line)]
    ends = [line for line in rest if line.lower().startswith(".ends")]
    return ([line for line in rest if line not in ends] + [" ".join([f"C{k}"] + words) for k, words in enumerate(caps)]
            + ends)


def main(magic, gds, schematic, cell, out):
    lines = []
    for line in Path(magic).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    head = next((k for k, line in enumerate(lines) if line.lower().startswith(".subckt")), None)
    if head is None:
        fail(f"no subcircuit in {magic}")

    # Magic's flattened cell keeps some port flags, drops others and makes the inner nets' labels ports too, so the
    # ports are the schematic's, each of which must be a net here
    wanted = subckt_ports(schematic, cell)
    nets = {word for line in lines[head + 1:] if not line.startswith("*") for word in line.split()[1:]}
    if set(wanted) - nets:
        fail(f"ports {sorted(set(wanted) - nets)} of the schematic are no net of the extraction")

    # schematic names for nets named after a block's pin
    rename = {}
    for pin, net in pin_names(schematic, cell).items():
        if pin in nets and net not in wanted:
            if net in rename.values() and rename.get(pin) != net:
                other = next(key for key, value in rename.items() if value == net)
                fail(f"{pin} and {other} are apart in the layout but one net ({net}) in the schematic")
            rename[pin] = net
    taken = nets & set(rename.values())
    if taken:
        fail(f"nets {sorted(taken)} are named in the layout already")

    def renamed(line):
        if line.startswith("*") or line.lower().startswith("."):
            return line
        words = line.split()
        return " ".join([words[0]] + [rename.get(word, word) for word in words[1:]])

    lines = lines[:head + 1] + [renamed(line) for line in lines[head + 1:]]

    lines = lines[:head + 1] + sorted_caps(lines[head + 1:])

    bodies = sorted({line.split()[4] for line in lines if re.match(r"^X\S*\s", line) and " sg13_lv_nmos " in line}
                    - {"vss"})
    found = rings(gds)
    if len(found) != len(bodies):
        fail(f"{len(found)} isolbox rings against {len(bodies)} isolated body nets {bodies}")
    if len({(round(l, 3), round(w, 3)) for l, w in found}) > 1:
        fail(f"isolbox rings of different sizes {found}: they can't be paired with body nets by size")
    lines[head] = f".subckt {cell} " + " ".join(wanted)
    end = next(k for k in range(len(lines) - 1, -1, -1) if lines[k].lower().startswith(".ends"))
    added = [f"XISO{k} {body} vdd vss isolbox l={l:.3f}u w={w:.3f}u" for k, (body, (l, w)) in enumerate(zip(bodies, found))]
    lines[end:end] = added
    lines[end + len(added)] = ".ends " + cell
    Path(out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 6:
        sys.exit(__doc__)
    main(*sys.argv[1:])
