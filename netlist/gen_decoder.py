#!/usr/bin/env python3
# Decoder netlist generator

from pathlib import Path

OUTPUT = Path(__file__).resolve().parent / "decoder.spice"

# Sizes in um, with the reason written beside each device
LEVELS = {
    # The L1 foot sits at the node because d changes at the rise of ph3, while L2 may still
    # be reading. With the foot off, the node then cannot share charge with the stack.
    "l1": dict(logic=0.84, foot=0.84, pre=0.84, clock="k1", precharge="k3b", foot_on_top=True,
               why_logic="node carries its inverter and keeper, about 12 fF: 0.11 ns eval at ss (delay.txt dynamic2 0.84, 10 fF)",
               why_foot="same as the stack",
               why_pre="0.18 ns precharge of 12 fF at ss (delay.txt dynamic2 0.84, 10 fF)"),
    "l2": dict(logic=1.68, foot=3.36, pre=1.68, clock="k2", precharge="k1b",
               why_logic="node carries a 3.36 um inverter, about 22 fF: 0.14 ns eval at ss (delay.txt dynamic3 1.68, 20 fF)",
               why_foot="foot carries every branch, doubled to hide it in the stack",
               why_pre="0.19 ns precharge of 22 fF at ss (delay.txt dynamic3 1.68, 20 fF)"),
    "l2bit": dict(logic=0.84, foot=0.84, pre=0.84, clock="k2", precharge="k1b",
                  why_logic="node carries a small inverter, about 6 fF: 0.06 ns at ss (delay.txt dynamic1 0.84, 5 fF)",
                  why_foot="same as the stack",
                  why_pre="0.11 ns precharge at ss (delay.txt dynamic1 0.84, 5 fF)"),
    "l3": dict(logic=0.84, foot=0.84, pre=0.84, clock="k3", precharge="k2b",
               why_logic="driver input and wire, about 12 fF: 0.11 to 0.18 ns eval at ss (delay.txt dynamic2 0.84, 10 to 20 fF)",
               why_foot="same as the stack",
               why_pre="0.19 ns precharge at ss (delay.txt dynamic2 0.84, 10 fF)"),
}

# Static output inverters of L1 and L2, NMOS width (PMOS twice that)
INVERTERS = {
    "l1": (1.68, "7 row or column gates and wire, about 30 fF: 0.08 to 0.16 ns rise at ss (delay.txt inverter 1.68, 20 to 50 fF)"),
    "l2": (3.36, "15 cell gates and 250 um of wire, about 50 fF: 0.09 ns rise at ss (delay.txt inverter 3.36, 50 fF)"),
    "l2bit": (0.42, "one cell gate, about 5 fF: 0.08 ns rise at ss (delay.txt inverter 0.42, 5 fF)"),
}

# Keeper, a long PMOS that the stack overrides by about 8x
KEEPER_W = 0.42
KEEPER_L = 0.5

# Wire estimates at 0.1 fF/um
WIRE_UM = {"l1": 50, "l2": 250, "l2bit": 40, "l3": 50}


class Netlist:
    def __init__(self):
        self.lines = []
        self.count = 0

    def mos(self, name, kind, drain, gate, source, bulk, width, why, length=0.15):
        junction = 0.29 * width
        perimeter = 2 * (width + 0.29)
        self.lines.append(
            f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind} w={width} l={length} "
            f"ad={junction:.4f} as={junction:.4f} pd={perimeter:.4f} ps={perimeter:.4f} $ {why}")
        self.count += 1

    def pulldown(self, name, expression, top, bottom, width, why):
        # Expand a series/parallel tree of gate nets between two nodes
        if isinstance(expression, str):
            self.mos(f"n_{name}", "nfet_01v8", top, expression, bottom, "vssd", width, why)
            return
        kind, terms = expression
        if kind == "p":
            for index, term in enumerate(terms):
                self.pulldown(f"{name}_{index}", term, top, bottom, width, why)
            return
        upper = top
        for index, term in enumerate(terms):
            lower = bottom if index == len(terms) - 1 else f"s_{name}_{index}"
            self.pulldown(f"{name}_{index}", term, upper, lower, width, why)
            upper = lower

    def gate(self, node, expression, level, output=None):
        sizes = LEVELS[level]
        self.mos(f"pre_{node}", "pfet_01v8", node, sizes["precharge"], "vddd", "vddd",
                 sizes["pre"], sizes["why_pre"])
        if sizes.get("foot_on_top"):
            self.mos(f"foot_{node}", "nfet_01v8", node, sizes["clock"], f"f_{node}", "vssd",
                     sizes["foot"], sizes["why_foot"])
            self.pulldown(node, expression, f"f_{node}", "vssd", sizes["logic"], sizes["why_logic"])
        else:
            self.pulldown(node, expression, node, f"f_{node}", sizes["logic"], sizes["why_logic"])
            self.mos(f"foot_{node}", "nfet_01v8", f"f_{node}", sizes["clock"], "vssd", "vssd",
                     sizes["foot"], sizes["why_foot"])
        wire = WIRE_UM[level]
        if output is None:
            self.lines.append(f"Cw_{node} {node} vssd {wire * 0.1:.1f}f $ estimate, {wire} um at 0.1 fF/um")
            return

        # Buffer the node so the next level never loads it directly
        # The pull-up is hvt because it sits off with the output low through power-down, where a
        # standard 0.15 um PMOS leaks 53 nA/um at ff (leak.txt).
        width, why = INVERTERS[level]
        self.mos(f"ip_{node}", "pfet_01v8_hvt", output, node, "vddd", "vddd", 2 * width,
                 why + ", hvt for power-down leakage, which stretches the rise about 1.6x (leak.txt, ion at ss)")
        self.mos(f"in_{node}", "nfet_01v8", output, node, "vssd", "vssd", width, why)
        self.mos(f"keep_{node}", "pfet_01v8", node, output, "vddd", "vddd", KEEPER_W,
                 "weak keeper against charge sharing, long so the stack wins", length=KEEPER_L)
        self.lines.append(f"Cw_{output} {output} vssd {wire * 0.1:.1f}f $ estimate, {wire} um at 0.1 fF/um")


def row_terms(index, bits):
    # Pull-down for x >= index, in the true nets of x = (b2 b1 b0)
    high, mid, low = bits
    return {
        1: ("p", [high, mid, low]),
        2: ("p", [high, mid]),
        3: ("p", [high, ("s", [mid, low])]),
        4: high,
        5: ("s", [high, ("p", [mid, low])]),
        6: ("s", [high, mid]),
        7: ("s", [high, mid, low]),
    }[index]


def cell_terms(row, column):
    # Pull-down for R(i+1) + R(i) C(j), with R(0) = C(0) = 1 and R(8) = 0
    if row == 0:
        return ("p", ["r1", f"c{column}"])
    if column == 0:
        return f"r{row}"
    if row == 7:
        return ("s", ["r7", f"c{column}"])
    return ("p", [f"r{row + 1}", ("s", [f"r{row}", f"c{column}"])])


def build():
    netlist = Netlist()
    cells = [f"l{k}" for k in range(1, 64)]
    ports = (["d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0", "force", "forceb",
              "k1", "k2", "k3", "k1b", "k2b", "k3b"] + cells + ["lb1", "lb0", "vddd", "vssd"])

    # Capture level
    netlist.lines.append("* L1 capture, dynamic nodes hold the complement of the forced bits")
    netlist.gate("d7n", ("p", ["d7", "force"]), "l1", output="b7")
    for bit in range(6, -1, -1):
        netlist.gate(f"d{bit}n", ("s", ["forceb", f"d{bit}"]), "l1", output=f"b{bit}")

    # Thermometer level
    netlist.lines.append("* L2 row and column thermometer, binary bits through dynamic inverters")
    for index in range(1, 8):
        netlist.gate(f"r{index}n", row_terms(index, ["b7", "b6", "b5"]), "l2", output=f"r{index}")
    for index in range(1, 8):
        netlist.gate(f"c{index}n", row_terms(index, ["b4", "b3", "b2"]), "l2", output=f"c{index}")
    netlist.gate("e1n", "b1", "l2bit", output="e1")
    netlist.gate("e0n", "b0", "l2bit", output="e0")

    # Cell level
    netlist.lines.append("* L3 cell gates, low means the cell is on")
    for k in range(1, 64):
        netlist.gate(f"l{k}", cell_terms(k // 8, k % 8), "l3")
    netlist.gate("lb1", "e1", "l3")
    netlist.gate("lb0", "e0", "l3")

    header = ["* decoder, generated by netlist/gen_decoder.py, do not edit",
              f"* {netlist.count} MOS",
              "", ".subckt decoder " + " ".join(ports[:16])]
    header += ["+ " + " ".join(ports[start:start + 16]) for start in range(16, len(ports), 16)]
    return header + netlist.lines + [".ends decoder", ""], netlist.count


def main():
    lines, count = build()
    OUTPUT.write_text("\n".join(lines))
    print(f"wrote {OUTPUT.name} with {count} MOS")


if __name__ == "__main__":
    main()
