#!/usr/bin/env python3
"""Trim network schematic generator."""

import argparse
import math
import os
import sys

# Design centre and trim ranges
GAIN_CENTRE = 1.60      # loop gain at gain code 0
GAIN_RANGE = 0.06       # relative move of the tap fraction at gain code -32
OFFSET_CENTRE = 0.055   # ladder fraction at offset code 0
OFFSET_RANGE = 0.048    # ladder fraction move at offset code -32 (50 mV at INPT for VD = 1.05 V)
STRING_TOTAL = 1.0e6    # feedback string, OUT to VSS
LADDER_TOTAL = 1.0e6    # offset ladder, VS to VP

# Lead capacitor
C_INN = 0.78e-12        # INNT, tree and tap region (0.68 pF at tt), plus 0.1 pF of tmux and op amp
CMIM_AREA = 1.5e-15     # F per um2
CMIM_EDGE = 0.04e-15    # F per um

# rppd
RPPD_WIDTH = 0.5        # um, long segments
STEP_WIDTH = 2.0        # um, tap steps
RPPD_SHEET = 260.0
RPPD_HEAD = 70.0        # ohm um, both heads
# The kit's model widens the body by 12 nm, where the symbol's value
# expression adds 6 nm. The tables follow the model.
RPPD_WIDTH_GAIN = 0.012  # um
UNIT_MAX = 30e3         # longest single rppd in a long segment
LENGTH_GRID = 0.01      # um

# Switch sizes (um, w and l of the NMOS and the PMOS)
# The gain tree is small because all of its nodes load the string's tap
# region (C_INN), and its PMOS well leakage into the 230 kohm tap moves INNT
# at 125 C. The PMOS adds little below 1.5 V. The offset tree sits on a
# 50 kohm tap and is sized for resistance.
GAIN_SWITCH = ((0.8, 0.45), (0.3, 0.4))
OFFSET_SWITCH = ((1.0, 0.45), (2.0, 0.4))

BITS = 6
CODES = range(-(1 << (BITS - 1)), 1 << (BITS - 1))
TAPS = 1 << BITS



def rppd_value(part):
    length, width = part
    return RPPD_HEAD / width + RPPD_SHEET * length / (width + RPPD_WIDTH_GAIN)


def rppd_part(resistance, width):
    length = (resistance - RPPD_HEAD / width) * (width + RPPD_WIDTH_GAIN) / RPPD_SHEET
    return round(length / LENGTH_GRID) * LENGTH_GRID, width


def segment(resistance):
    count = max(1, math.ceil(resistance / UNIT_MAX))
    return [rppd_part(resistance / count, RPPD_WIDTH)] * count


def gain_string():
    """Return the string top (OUT) to bottom (VSS) as lists of rppd (length, width)."""
    fraction_centre = 1.0 / GAIN_CENTRE
    step = fraction_centre * GAIN_RANGE / (TAPS // 2)
    top_fraction = fraction_centre + (TAPS // 2) * step
    bottom_fraction = fraction_centre - (TAPS // 2 - 1) * step
    top = segment((1.0 - top_fraction) * STRING_TOTAL)
    # Wide steps keep the heads' share near that of the long units, so that
    # the tap fractions hold over the sheet corners and temperature.
    steps = [rppd_part(step * STRING_TOTAL, STEP_WIDTH)] * (TAPS - 1)
    bottom = segment(bottom_fraction * STRING_TOTAL)
    return top, steps, bottom


def offset_ladder():
    """Return the ladder bottom (VS) to top (VP) as lists of rppd (length, width)."""
    step = OFFSET_RANGE / (TAPS // 2)
    low_fraction = OFFSET_CENTRE - (TAPS // 2) * step
    high_fraction = 1.0 - (OFFSET_CENTRE + (TAPS // 2 - 1) * step)
    low = segment(low_fraction * LADDER_TOTAL)
    steps = [rppd_part(step * LADDER_TOTAL, STEP_WIDTH)] * (TAPS - 1)
    high = segment(high_fraction * LADDER_TOTAL)
    return low, steps, high


def gain_table():
    """Gain G_g for every code, from the drawn resistor values."""
    top, steps, bottom = gain_string()
    total = sum(rppd_value(part) for part in top + steps + bottom)
    below = sum(rppd_value(part) for part in bottom)
    fractions = []
    for index in range(TAPS - 1, -1, -1):
        fractions.append(below / total)
        if index > 0:
            below += rppd_value(steps[index - 1])
    fractions.reverse()
    return {code: 1.0 / fractions[code + TAPS // 2] for code in CODES}


def offset_table():
    """Ladder fraction f_o for every code, from the drawn resistor values."""
    low, steps, high = offset_ladder()
    total = sum(rppd_value(part) for part in low + steps + high)
    below = sum(rppd_value(part) for part in low)
    fractions = []
    for index in range(TAPS):
        fractions.append(below / total)
        if index < TAPS - 1:
            below += rppd_value(steps[index])
    return {code: fractions[code + TAPS // 2] for code in CODES}


def lead_capacitor():
    """Side of a square cap_cmim giving C_INN / (G_0 - 1)."""
    target = C_INN / (GAIN_CENTRE - 1.0)
    side = (-4 * CMIM_EDGE + math.sqrt(16 * CMIM_EDGE ** 2 + 4 * CMIM_AREA * target)) / (2 * CMIM_AREA)
    return target, round(side / LENGTH_GRID) * LENGTH_GRID


class Sheet:
    """Collects xschem instance, label and text lines."""

    def __init__(self):
        self.lines = []
        self.count = {}

    def name(self, prefix):
        self.count[prefix] = self.count.get(prefix, 0) + 1
        return f"{prefix}{self.count[prefix]}"

    def text(self, x, y, body, size=0.15):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, right=True):
        flip = "0 1" if right else "0 0"
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {flip} {{name={self.name('l')} lab={net}}}")

    def stub(self, x, y, dx, dy, net, right=True):
        """Short wire from a pin, labelled at its far end."""
        self.lines.append(f"N {x} {y} {x + dx} {y + dy} {{lab={net}}}")
        self.label(x + dx, y + dy, net, right)

    def pin(self, kind, x, y, net):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name={self.name('p')} lab={net}}}")

    def nmos(self, x, y, drain, gate, source, size):
        width, length = size
        self.lines.append(
            f"C {{sg13g2_pr/sg13_hv_nmos.sym}} {x} {y} 0 0 {{name={self.name('M')} l={length:g}u w={width:g}u "
            "ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}")
        self.stub(x + 20, y - 30, 0, -30, drain)
        self.label(x - 20, y, gate, right=False)
        self.stub(x + 20, y + 30, 0, 30, source)
        self.stub(x + 20, y, 120, 0, "VSS")

    def pmos(self, x, y, source, gate, drain, size):
        width, length = size
        self.lines.append(
            f"C {{sg13g2_pr/sg13_hv_pmos.sym}} {x} {y} 0 0 {{name={self.name('M')} l={length:g}u w={width:g}u "
            "ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}")
        self.stub(x + 20, y - 30, 0, -30, source)
        self.label(x - 20, y, gate, right=False)
        self.stub(x + 20, y + 30, 0, 30, drain)
        self.stub(x + 20, y, 120, 0, "VDD")

    def rppd(self, x, y, plus, minus, part, reason):
        length, width = part
        self.lines.append(
            f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={self.name('R')} w={width:g}u l={length:.2f}u "
            "model=rppd spiceprefix=X b=0 m=1 body=VSS}")
        self.stub(x, y - 30, 0, -20, plus, right=False)
        self.stub(x, y + 30, 0, 20, minus, right=False)
        self.text(x + 110, y - 10, reason, 0.12)

    def wire_load(self, x, y, net, farads, reason):
        self.lines.append(
            f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={self.name('C')} model=cparasitic "
            f"spiceprefix=X C={farads}f}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "VSS")
        self.text(x + 20, y - 5, reason, 0.12)


# Wire loads (fF) of the tree nodes by level, level 6 being INNT or INPT
NODE_LOAD = {0: 2, 1: 2, 2: 3, 3: 4, 4: 6, 5: 8, 6: 10}
CONTROL_LOAD = {0: 20, 1: 15, 2: 10, 3: 6, 4: 4, 5: 3}
PITCH = 160
COLUMN = 900


def draw_string(sheet, x, y_tap, parts, ends, prefix, reasons):
    """Draw a string whose taps sit at y_tap[i]; parts run from the first end to the last."""
    first, steps, last = parts
    first_end, last_end = ends
    direction = 1 if y_tap[1] > y_tap[0] else -1

    def place(y, near, far, part, reason):
        # near is the node toward the first end
        if direction > 0:
            sheet.rppd(x, y, near, far, part, reason)
        else:
            sheet.rppd(x, y, far, near, part, reason)

    # first segment, ending on tap 0
    nodes = [first_end] + [f"{prefix}_A{k}" for k in range(1, len(first))] + [f"{prefix}_TAP0"]
    for k, part in enumerate(first):
        y = y_tap[0] - direction * (PITCH * (len(first) - k) - PITCH // 2)
        place(y, nodes[k], nodes[k + 1], part, reasons[0])
        if k > 0:
            sheet.wire_load(x - 260, y - direction * PITCH // 2 + 30, nodes[k], 2, "wire 2f")

    # steps between taps
    for index, part in enumerate(steps):
        y = y_tap[index] + direction * PITCH // 2
        place(y, f"{prefix}_TAP{index}", f"{prefix}_TAP{index + 1}", part, reasons[1])

    # last segment, from the last tap
    nodes = [f"{prefix}_TAP{TAPS - 1}"] + [f"{prefix}_B{k}" for k in range(1, len(last))] + [last_end]
    for k, part in enumerate(last):
        y = y_tap[-1] + direction * (PITCH * k + PITCH // 2)
        place(y, nodes[k], nodes[k + 1], part, reasons[2])
        if k > 0:
            sheet.wire_load(x - 260, y - direction * PITCH // 2 + 30, nodes[k], 2, "wire 2f")

    # tap stubs
    for index in range(TAPS):
        sheet.wire_load(x - 260, y_tap[index] + 30, f"{prefix}_TAP{index}", NODE_LOAD[0], "tap stub 2f")


def draw_tree(sheet, x, y_tap, prefix, bus, root, switch, reason):
    """Binary tree of transmission gates, one level a code bit, LSB at the taps."""
    nmos_size, pmos_size = switch
    y_level = list(y_tap)
    names = [f"{prefix}_TAP{i}" for i in range(TAPS)]
    for level in range(1, BITS + 1):
        bit = level - 1
        column = x + COLUMN * (level - 1)
        count = TAPS >> level
        parents = [root] if count == 1 else [f"{prefix}_N{level}_{j}" for j in range(count)]
        y_parent = []
        for j in range(count):
            for child in (0, 1):
                index = 2 * j + child
                # The MSB's sense is inverted: tap index = code + 32.
                on_high = (child == 1) != (bit == BITS - 1)
                gate_n = f"{bus}{bit}_Y" if on_high else f"{bus}{bit}_YB"
                gate_p = f"{bus}{bit}_YB" if on_high else f"{bus}{bit}_Y"
                y = y_level[index]
                sheet.nmos(column, y, parents[j], gate_n, names[index], nmos_size)
                sheet.pmos(column + 340, y, names[index], gate_p, parents[j], pmos_size)
                sheet.text(column + 540, y - 20, reason, 0.12)
            y_parent.append((y_level[2 * j] + y_level[2 * j + 1]) // 2)
            sheet.wire_load(column + 760, y_parent[j] + 80, parents[j], NODE_LOAD[level],
                            f"node {NODE_LOAD[level]}f")
        y_level = y_parent
        names = parents


def draw_shifters(sheet, x, y, bus):
    for bit in range(BITS - 1, -1, -1):
        pin = f"{bus}{bit}"
        sheet.lines.append(f"C {{gatsen_ls.sym}} {x} {y} 0 0 {{name={sheet.name('x')}}}")
        sheet.label(x - 60, y - 30, "VDD", right=False)
        sheet.label(x - 60, y - 10, "VDDD", right=False)
        sheet.label(x - 60, y + 10, "VSS", right=False)
        sheet.label(x - 60, y + 30, pin, right=False)
        sheet.label(x + 60, y - 10, f"{pin}_Y")
        sheet.label(x + 60, y + 10, f"{pin}_YB")
        sheet.text(x - 40, y + 60, "one shifter a bit", 0.12)
        load = CONTROL_LOAD[bit]
        sheet.wire_load(x + 200, y, f"{pin}_Y", load, f"{load}f: {2 * TAPS >> (bit + 1)} gates")
        sheet.wire_load(x + 340, y, f"{pin}_YB", load, f"{load}f")
        y += 200


def switch_text(switch):
    (nmos_w, nmos_l), (pmos_w, pmos_l) = switch
    return f"TG {nmos_w:g}/{nmos_l:g} + {pmos_w:g}/{pmos_l:g}"


def build():
    sheet = Sheet()
    sheet.text(-2600, -900, "Generated by gen_trim.py. Edit the script and run it again.", 0.4)
    sheet.text(-2600, -840,
               "Junction areas: as, ad, ps and pd are left at 0, so the sg13_hv subcircuits compute "
               "them from w and ng.\nEvery tree ends on an op amp gate, so no DC current flows in a switch.",
               0.2)

    # ports
    ports = [("iopin", "VDD"), ("iopin", "VSS"), ("iopin", "VDDD"), ("iopin", "VS"), ("iopin", "VP"),
             ("iopin", "OUT")]
    ports += [("ipin", f"GAIN{bit}") for bit in range(BITS - 1, -1, -1)]
    ports += [("ipin", f"OFS{bit}") for bit in range(BITS - 1, -1, -1)]
    ports += [("opin", "INPT"), ("opin", "INNT")]
    for k, (kind, net) in enumerate(ports):
        sheet.pin(kind, -2500, -700 + 40 * k, net)

    # level shifters
    draw_shifters(sheet, -2400, 200, "GAIN")
    draw_shifters(sheet, -2400, 1600, "OFS")

    # feedback string, OUT at the top
    y_gain = [PITCH * i for i in range(TAPS)]
    top, steps, bottom = gain_string()
    step_ohms = rppd_value(steps[0])
    draw_string(sheet, 0, y_gain, (top, steps, bottom), ("OUT", "VSS"), "GAIN",
                (f"{rppd_value(top[0]) / 1e3:.1f}k unit:\nupper leg",
                 f"{step_ohms:.0f}: one gain step,\n{STEP_WIDTH:g} um wide to track the units",
                 f"{rppd_value(bottom[0]) / 1e3:.1f}k unit:\nlower leg"))
    draw_tree(sheet, 400, y_gain, "GAIN", "GAIN", "INNT", GAIN_SWITCH,
              f"{switch_text(GAIN_SWITCH)}: 6 in series\nunder 30k, 1/8 of the tap, small C")

    # lead capacitor, bottom plate on the low-impedance OUT
    target, side = lead_capacitor()
    sheet.lines.append(
        f"C {{sg13g2_pr/cap_cmim.sym}} 5900 -400 0 0 {{name={sheet.name('C')} model=cap_cmim "
        f"w={side:.2f}e-6 l={side:.2f}e-6 m=1 spiceprefix=X}}")
    sheet.stub(5900, -430, 0, -20, "INNT", right=False)
    sheet.stub(5900, -370, 0, 20, "OUT", right=False)
    sheet.text(6000, -420, f"CF {target * 1e15:.0f}f = C_INN / (G_0 - 1), C_INN {C_INN * 1e15:.0f}f.\n"
                           "Top plate on INNT, bottom plate on OUT.", 0.15)
    sheet.wire_load(5700, -400, "INNT", 10, "INNT 10f")
    sheet.wire_load(5500, -400, "OUT", 10, "OUT 10f")

    # offset ladder, VP at the top
    y_offset = [PITCH * (TAPS - 1 - i) for i in range(TAPS)]
    low, steps, high = offset_ladder()
    draw_string(sheet, 6800, y_offset, (low, steps, high), ("VS", "VP"), "OFS",
                (f"{rppd_value(low[0]) / 1e3:.1f}k: VS to the first tap",
                 f"{rppd_value(steps[0]):.0f}: one offset step,\n{STEP_WIDTH:g} um wide to track the units",
                 f"{rppd_value(high[0]) / 1e3:.1f}k unit:\nupper leg"))
    draw_tree(sheet, 7200, y_offset, "OFS", "OFS", "INPT", OFFSET_SWITCH,
              f"{switch_text(OFFSET_SWITCH)}: 6 in series\nunder 20k against a 50k tap")
    sheet.wire_load(7200 + COLUMN * BITS, -400, "VS", 10, "VS 10f")
    sheet.wire_load(7400 + COLUMN * BITS, -400, "VP", 10, "VP 10f")

    header = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(header + sheet.lines) + "\n"


def print_tables():
    gains = gain_table()
    offsets = offset_table()
    print("code  tap  G_g       f_o")
    for code in CODES:
        print(f"{code:4d}  {code + TAPS // 2:3d}  {gains[code]:.6f}  {offsets[code]:.6f}")


def write_csv(path):
    gains = gain_table()
    offsets = offset_table()
    with open(path, "w") as handle:
        handle.write("# Generated by xschem/gen_trim.py --csv from the drawn resistor values\n")
        handle.write("code,gain,fraction\n")
        for code in CODES:
            handle.write(f"{code},{gains[code]:.9f},{offsets[code]:.9f}\n")


def main():
    parser = argparse.ArgumentParser(description="Write gatsen_trim.sch or print its ratio tables.")
    parser.add_argument("--table", action="store_true", help="print G_g and f_o for every code")
    parser.add_argument("--output", default=os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                                         "gatsen_trim.sch"))
    parser.add_argument("--csv", help="write the ratio tables to this CSV file")
    args = parser.parse_args()

    if args.csv:
        write_csv(args.csv)
        return 0
    if args.table:
        print_tables()
        return 0

    # write the schematic
    with open(args.output, "w") as handle:
        handle.write(build())
    gains = gain_table()
    offsets = offset_table()
    target, side = lead_capacitor()
    print(f"gen_trim: wrote {args.output}")
    print(f"gen_trim: G {gains[-32]:.4f} .. {gains[0]:.4f} .. {gains[31]:.4f}, "
          f"f {offsets[-32]:.5f} .. {offsets[0]:.5f} .. {offsets[31]:.5f}, "
          f"CF {target * 1e15:.0f}f ({side:.2f} um square)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
