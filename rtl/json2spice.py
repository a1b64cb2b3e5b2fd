#!/usr/bin/env python3
"""Write a Yosys netlist of sg13g2_stdcell cells as one SPICE subcircuit.

usage: json2spice.py NETLIST.json TOP CELLS.spice OUT.spice PORT...

NETLIST.json is Yosys's write_json of the mapped design, TOP its module, CELLS.spice the kit's cell
SPICE (read only for each cell's port order, never copied), PORT... the subcircuit's ports in order:
the supply and ground first (VDDD VSS), then the module's ports. The cells' VDD pin goes to the first
port and VSS to the second. Constant bits go to the rails. Any cell or pin that the kit doesn't
know stops the script with an error, so a netlist that can't simulate is never written. Every net
but the rails gets an estimated wire load of WIRE_LOAD to the second port.
"""
import json
import re
import sys

WIRE_LOAD = "2f"


def kit_ports(path):
    """Port order of each .subckt in the kit's cell SPICE, continuation lines included."""
    ports, lines = {}, []
    with open(path) as f:
        for raw in f:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [w for w in words[2:] if "=" not in w]
    return ports


def main(argv):
    if len(argv) < 7:
        sys.exit(__doc__)
    js, top, cells_spice, out, sub_ports = argv[1], argv[2], argv[3], argv[4], argv[5:]
    vdd, vss = sub_ports[0], sub_ports[1]
    kit = kit_ports(cells_spice)
    mod = json.load(open(js))["modules"][top]

    # Name every bit: module ports by their own name, other nets by their Yosys name.
    names = {}
    for pname, p in mod["ports"].items():
        if len(p["bits"]) != 1:
            sys.exit(f"json2spice: port {pname} is a bus; only one-bit ports are written")
        names[p["bits"][0]] = pname
    # Named nets of the RTL keep their names; Yosys's own (hidden) nets are numbered n1, n2, ...
    hidden = 0
    for nname, n in sorted(mod["netnames"].items(), key=lambda kv: (kv[1].get("hide_name", 0), kv[0])):
        for i, b in enumerate(n["bits"]):
            if isinstance(b, int) and b not in names:
                if n.get("hide_name", 0):
                    hidden += 1
                    names[b] = f"n{hidden}"
                else:
                    label = nname if len(n["bits"]) == 1 else f"{nname}_{i}"
                    names[b] = re.sub(r"[^A-Za-z0-9_]", "_", label)
    if sorted(mod["ports"]) != sorted(sub_ports[2:]):
        sys.exit(f"json2spice: module ports {sorted(mod['ports'])} differ from {sub_ports[2:]}")

    def net(bit):
        if bit == "1":
            return vdd
        if bit == "0":
            return vss
        if isinstance(bit, int):
            return names[bit]
        sys.exit(f"json2spice: undefined bit {bit!r} in the netlist")

    lines = [f"* {top}: written by rtl/json2spice.py from Yosys's netlist; do not edit",
             f"* cells: sg13g2_stdcell by name (their SPICE is supplied apart); VDD pins on {vdd}",
             f".subckt {top} {' '.join(sub_ports)}"]
    wired = set()
    # Instances are numbered X1, X2, ... in order of cell type, then of Yosys's name.
    for num, (cname, c) in enumerate(sorted(mod["cells"].items(), key=lambda kv: (kv[1]["type"], kv[0])), 1):
        ctype = c["type"]
        if ctype not in kit:
            sys.exit(f"json2spice: cell {ctype} is not in {cells_spice}")
        conns = {pin: net(bits[0]) for pin, bits in c["connections"].items()}
        inst = f"X{num}"
        order = []
        for pin in kit[ctype]:
            if pin == "VDD":
                order.append(vdd)
            elif pin == "VSS":
                order.append(vss)
            elif pin in conns:
                order.append(conns[pin])
            elif c.get("port_directions", {}).get(pin) == "output":
                order.append(f"nc_{inst}_{pin}")   # an output that nothing reads
            else:
                sys.exit(f"json2spice: pin {pin} of {cname} ({ctype}) is not connected")
        extra = set(conns) - set(kit[ctype])
        if extra:
            sys.exit(f"json2spice: {ctype} has no pins {sorted(extra)} in the kit's SPICE")
        lines.append(f"{inst} {' '.join(order)} {ctype}")
        wired.update(n for n in order if n not in (vdd, vss) and not n.startswith("nc_"))
    lines.append("* estimated wire loads: a few cells in a row, under 20 um a net")
    lines += [f"CW_{n} {n} {vss} {WIRE_LOAD}" for n in sorted(wired)]
    lines.append(f".ends {top}")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv)
