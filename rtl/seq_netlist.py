#!/usr/bin/env python3
"""Convert Yosys's gate-level Verilog of jestr_seq (sky130_fd_sc_hd cells) into a SPICE subcircuit.

usage: seq_netlist.py GATES.v KIT_CELLS.spice OUT.spice

Writes `.subckt jestr_seq_hd CLK RST_N TRIP RANGE RESET RESETBAR PULSE RANGE_Q VPWR VGND`, one X line per cell,
pins in the order of the kit's own .subckt line (read from KIT_CELLS.spice), VPWR/VPB on VPWR and VGND/VNB on
VGND. `assign` aliases are merged; an unconnected cell pin gets a net of its own. The kit's cell SPICE itself is
not copied: a deck includes it next to this netlist. Exits non-zero on anything it cannot place.
"""
import re
import sys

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


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    gates, kit, out = argv[1:]
    orders = kit_pin_orders(kit)
    assigns, cells = parse_gates(gates)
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

    lines = [f"* jestr_seq_hd: rtl/jestr_seq.sv synthesised by Yosys to sky130_fd_sc_hd cells (tt_025C_1v80 Liberty),",
             f"* converted by rtl/seq_netlist.py; {len(cells)} cells. Include the kit's cell SPICE with it.",
             ".subckt jestr_seq_hd " + " ".join(PORTS) + " VPWR VGND"]
    used_ports = set()
    nc = 0
    for cell, inst, conns in cells:
        if cell not in orders:
            raise SystemExit(f"cell {cell} is not in {kit}")
        nets = []
        for pin in orders[cell]:
            if pin in SUPPLY:
                nets.append(SUPPLY[pin])
            elif pin in conns and conns[pin].strip():
                n = find(net_name(conns[pin]))
                if n in PORTS:
                    used_ports.add(n)
                nets.append(n)
            elif pin in conns or pin not in conns:
                nc += 1
                nets.append(f"nc_{nc}")
        extra = set(conns) - set(orders[cell])
        if extra:
            raise SystemExit(f"{inst}: pins {sorted(extra)} not on the kit's {cell}")
        lines.append(f"X{net_name(inst)} " + " ".join(nets) + f" {cell}")
    missing = set(PORTS) - used_ports
    if missing:
        raise SystemExit(f"ports not connected to any cell: {sorted(missing)}")
    lines.append(".ends jestr_seq_hd")
    open(out, "w").write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv)
