#!/usr/bin/env python3
"""usage: seq_netlist.py GATES.v CELLS.spice OUT.spice [--name SUBCKT] [--spef WIRES.spef] [--extracted CONFIG.toml]"""
import argparse
import re
import sys
import tomllib

PORTS = ["CLK", "RST_N", "TRIP", "RANGE", "RESET", "RESETBAR", "PULSE", "RANGE_Q"]
SUPPLY = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}


def kit_pin_orders(path):
    """{cell: [pins]} from the .subckt lines of the kit's SPICE (continuation lines joined)."""
    orders = {}
    text = open(path).read()
    text = re.sub(r"\n\+", " ", text)
    for m in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", text, re.M | re.I):
        pins = [p for p in m.group(2).split() if "=" not in p]
        orders[m.group(1)] = pins
    if not orders:
        raise SystemExit(f"no .subckt found in {path}")
    return orders


def net_name(raw):
    """A SPICE-safe net name from a Verilog identifier (escaped names and bit selects included)."""
    raw = raw.strip()
    if raw.startswith("\\"):
        raw = raw[1:]
    raw = raw.strip()
    name = re.sub(r"[^A-Za-z0-9_]", "_", raw)
    if not name:
        raise SystemExit(f"empty net name from {raw!r}")
    return name


def parse_gates(path):
    text = open(path).read()
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    mods = re.findall(r"\bmodule\s+(\S+)\s*\(", text)
    if mods != ["jestr_seq"]:
        raise SystemExit(f"expected one module jestr_seq, found {mods}")
    body = text[text.index(";") + 1:text.rindex("endmodule")]
    assigns = []
    for m in re.finditer(r"\bassign\s+(.+?)\s*=\s*(.+?)\s*;", body, re.S):
        assigns.append((m.group(1), m.group(2)))
    cells = []
    for m in re.finditer(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", body, re.S | re.M):
        conns = {}
        for c in re.finditer(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", m.group(3)):
            conns[c.group(1)] = c.group(2)
        cells.append((m.group(1), m.group(2), conns))
    # every instance-looking statement must have been read
    n_inst = len(re.findall(r"^\s*\\?[A-Za-z_]\S*\s+\\?\S+\s*\(\s*\.", body, re.M))
    if n_inst != len(cells):
        raise SystemExit(f"read {len(cells)} kit cells of {n_inst} instances: a cell outside sky130_fd_sc_hd?")
    return assigns, cells


def spef_net_caps(path):
    """{net: total capacitance in F} from the *D_NET lines of a SPEF file, names through its *NAME_MAP."""
    text = open(path).read()
    units = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}
    unit = re.search(r"^\*C_UNIT\s+([\d.eE+-]+)\s+(\w+)\s*$", text, re.M)
    if not unit or unit.group(2).upper() not in units:
        raise SystemExit(f"{path}: no *C_UNIT line in pF, fF or nF")
    scale = float(unit.group(1)) * units[unit.group(2).upper()]
    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|POWER_NETS|GROUND_NETS|D_NET)\b", text, re.M | re.S)
    if section:
        for line in section.group(1).splitlines():
            if line.strip():
                m = re.fullmatch(r"\s*(\*\d+)\s+(\S+)\s*", line)
                if not m:
                    raise SystemExit(f"{path}: unreadable name map line {line!r}")
                names[m.group(1)] = m.group(2)
    caps = {}
    for m in re.finditer(r"^\*D_NET\s+(.*)$", text, re.M):
        fields = m.group(1).split()
        if len(fields) != 2:
            raise SystemExit(f"{path}: unreadable line *D_NET {m.group(1)}")
        name = names.get(fields[0], fields[0])
        if name.startswith("*"):
            raise SystemExit(f"{path}: {name} is not in the name map")
        try:
            value = float(fields[1]) * scale
        except ValueError:
            raise SystemExit(f"{path}: unreadable capacitance in *D_NET {m.group(1)}")
        if value < 0:
            raise SystemExit(f"{path}: negative capacitance on {name}")
        caps[net_name(name.replace("\\", ""))] = value
    if not caps:
        raise SystemExit(f"{path}: no *D_NET in the file")
    return caps


def main(argv):
    parser = argparse.ArgumentParser(prog="seq_netlist.py")
    parser.add_argument("gates")
    parser.add_argument("cells")
    parser.add_argument("out")
    parser.add_argument("--name", default="jestr_seq_hd")
    parser.add_argument("--spef")
    parser.add_argument("--extracted")
    args = parser.parse_args(argv[1:])
    orders = kit_pin_orders(args.cells)
    assigns, cells = parse_gates(args.gates)
    if not cells:
        raise SystemExit("no cells in the netlist")

    parent = {}

    def find(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n

    for lhs, rhs in assigns:
        a, b = net_name(lhs), net_name(rhs)
        if re.fullmatch(r"1'b[01x]|1'h[01]|[01]", rhs.strip()):
            raise SystemExit(f"constant assign {lhs} = {rhs}: tie cells expected (hilomap)")
        ra, rb = find(a), find(b)
        if ra == rb:
            continue
        if ra in PORTS and rb in PORTS:
            raise SystemExit(f"ports {ra} and {rb} are one net")
        if rb in PORTS:
            ra, rb = rb, ra
        parent[rb] = ra  # a port stays the name of its net

    source = f"{args.gates} with {args.spef}'s wire capacitance" if args.spef else args.gates
    lines = [f"* {args.name}: {source}, {len(cells)} cells of {args.cells}",
             "* generated by rtl/seq_netlist.py",
             f".subckt {args.name} " + " ".join(PORTS) + " VPWR VGND"]
    used_ports = set()
    cell_nets = set(PORTS)
    nc = 0
    for cell, inst, conns in cells:
        if cell not in orders:
            raise SystemExit(f"cell {cell} is not in {args.cells}")
        nets = []
        for pin in orders[cell]:
            if pin in SUPPLY:
                nets.append(SUPPLY[pin])
            elif pin in conns and conns[pin].strip():
                n = find(net_name(conns[pin]))
                if n in PORTS:
                    used_ports.add(n)
                cell_nets.add(n)
                nets.append(n)
            else:
                nc += 1
                nets.append(f"nc_{nc}")
        extra = set(conns) - set(orders[cell])
        if extra:
            raise SystemExit(f"{inst}: pins {sorted(extra)} not on {cell} of {args.cells}")
        lines.append(f"X{net_name(inst)} " + " ".join(nets) + f" {cell}")
    # signoff simulates a kit cell from its layout only where the configuration asks for it by name
    if args.extracted:
        with open(args.extracted, "rb") as f:
            listed = {c.get("name") for c in tomllib.load(f).get("cell", []) if c.get("parasitics")}
        plain = sorted({cell for cell, _, _ in cells} - listed)
        if plain:
            raise SystemExit(f"cells not extracted by {args.extracted}: {plain}")
    missing = set(PORTS) - used_ports
    if missing:
        raise SystemExit(f"ports not connected to any cell: {sorted(missing)}")

    # routed wires, each as its total capacitance to ground
    if args.spef:
        caps = spef_net_caps(args.spef)
        unknown = sorted(n for n in caps if find(n) not in cell_nets)
        if unknown:
            raise SystemExit(f"{args.spef}: nets not in {args.gates}: {unknown[:5]}")
        for i, (n, value) in enumerate(sorted(caps.items())):
            lines.append(f"Cwire{i} {find(n)} VGND {value:.6g}")
    lines.append(f".ends {args.name}")
    open(args.out, "w").write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv)
