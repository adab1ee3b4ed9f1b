#!/usr/bin/env python3
"""Trim network schematic generator"""

import argparse
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))

# Design centres and trim ranges, from a 67-sample mismatch run at tt; the run in doc/mismatch.rst puts the
# means within one code of them. After a change, run `make ratios`, which writes gatsen_trim.sch and
# gatsen/ratios.csv again
GAIN_CENTRE = 1.660     # loop gain at gain code 0
GAIN_RANGE = 0.08       # relative move of the tap fraction at gain code -32 (a step of 0.25 %)
GAIN_BITS = 6           # two's complement, -32..31
OFFSET_CENTRE = 0.086   # ladder fraction at offset code 0
OFFSET_RANGE = 0.075    # ladder fraction move at offset code -64: about 120 mV at OUT for VD 1.02 V and G 1.6
OFFSET_BITS = 7         # two's complement, -64..63; a step of about 1.9 mV at OUT
STRING_TOTAL = 1.0e6    # feedback string, OUT to VSS
LADDER_TOTAL = 1.0e6    # offset ladder, VS to VP

# Lead capacitor
# C_INN is INNT, tree and tap region, plus 0.1 pF of tmux and op amp. The first part is Im(Y)/w at INNT of the
# netlisted gatsen_trim without CF, codes 0/0, OUT held, 10 to 100 kHz, tt: 0.69 pF at 27 C (0.66 pF at 125 C).
# It was 0.68 pF with the 6 % gain range; the longer steps of the 8 % range add 14 fF.
C_INN = 0.79e-12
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

# Switch cells, drawn by hand with the reasons for their sizes beside the devices.
# The gain tree is small because all of its nodes load the string's tap
# region (C_INN), and its PMOS well leakage into the 230 kohm tap moves INNT
# at 125 C. The PMOS adds little below 1.5 V. The offset tree sits on ladder
# taps of 10 to 130 kohm and is sized for resistance.
GAIN_SWITCH = "gatsen_sw_gain"
OFFSET_SWITCH = "gatsen_sw_ofs"

# Wire loads (fF). A tree node's wire crosses the taps below it, so its load grows with its level; level 0
# is a tap stub, and the top level is INNT or INPT.
NODE_LOAD = {0: 2, 1: 2, 2: 3, 3: 4, 4: 6, 5: 8, 6: 10, 7: 12}
# On each of Y and YB of a bit. The 128-tap ladder and its tree stand twice as tall as the 64-tap string, so
# the offset tree's line of a bit is about twice as long as the gain tree's; each MSB drives the two switches
# at its root.
GAIN_CONTROL_LOAD = {0: 20, 1: 15, 2: 10, 3: 6, 4: 4, 5: 3}
OFFSET_CONTROL_LOAD = {0: 40, 1: 30, 2: 20, 3: 12, 4: 8, 5: 6, 6: 3}


def codes(bits):
    """Two's complement codes of a field."""
    return range(-(1 << (bits - 1)), 1 << (bits - 1))


GAIN_CODES = codes(GAIN_BITS)
OFFSET_CODES = codes(OFFSET_BITS)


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
    taps = 1 << GAIN_BITS
    fraction_centre = 1.0 / GAIN_CENTRE
    step = fraction_centre * GAIN_RANGE / (taps // 2)
    top_fraction = fraction_centre + (taps // 2) * step
    bottom_fraction = fraction_centre - (taps // 2 - 1) * step
    top = segment((1.0 - top_fraction) * STRING_TOTAL)
    # Wide steps keep the heads' share near that of the long units, so that
    # the tap fractions hold over the sheet corners and temperature.
    steps = [rppd_part(step * STRING_TOTAL, STEP_WIDTH)] * (taps - 1)
    bottom = segment(bottom_fraction * STRING_TOTAL)
    return top, steps, bottom


def offset_ladder():
    """Return the ladder bottom (VS) to top (VP) as lists of rppd (length, width)."""
    taps = 1 << OFFSET_BITS
    step = OFFSET_RANGE / (taps // 2)
    low_fraction = OFFSET_CENTRE - (taps // 2) * step
    high_fraction = 1.0 - (OFFSET_CENTRE + (taps // 2 - 1) * step)
    if low_fraction <= 0:
        raise ValueError(f"the offset range {OFFSET_RANGE} reaches below VS from the centre {OFFSET_CENTRE}")
    low = segment(low_fraction * LADDER_TOTAL)
    steps = [rppd_part(step * LADDER_TOTAL, STEP_WIDTH)] * (taps - 1)
    high = segment(high_fraction * LADDER_TOTAL)
    return low, steps, high


def gain_table():
    """Gain G_g for every code, from the drawn resistor values. Tap 0 is the top tap, at code -32."""
    taps = 1 << GAIN_BITS
    top, steps, bottom = gain_string()
    total = sum(rppd_value(part) for part in top + steps + bottom)
    below = sum(rppd_value(part) for part in bottom)
    fractions = []
    for index in range(taps - 1, -1, -1):
        fractions.append(below / total)
        if index > 0:
            below += rppd_value(steps[index - 1])
    fractions.reverse()
    return {code: 1.0 / fractions[code + taps // 2] for code in GAIN_CODES}


def offset_table():
    """Ladder fraction f_o for every code, from the drawn resistor values. Tap 0 is next to VS, at code -64."""
    taps = 1 << OFFSET_BITS
    low, steps, high = offset_ladder()
    total = sum(rppd_value(part) for part in low + steps + high)
    below = sum(rppd_value(part) for part in low)
    fractions = []
    for index in range(taps):
        fractions.append(below / total)
        if index < taps - 1:
            below += rppd_value(steps[index])
    return {code: fractions[code + taps // 2] for code in OFFSET_CODES}


def lead_capacitor():
    """Side of a square cap_cmim giving C_INN / (G_0 - 1)."""
    target = C_INN / (GAIN_CENTRE - 1.0)
    side = (-4 * CMIM_EDGE + math.sqrt(16 * CMIM_EDGE ** 2 + 4 * CMIM_AREA * target)) / (2 * CMIM_AREA)
    return target, round(side / LENGTH_GRID) * LENGTH_GRID


def switch_sizes(cell):
    """(w, l) in um of the NMOS and the PMOS drawn in a switch cell, for the sheet's notes."""
    with open(os.path.join(HERE, f"{cell}.sch")) as handle:
        text = handle.read()
    sizes = {}
    for kind in ("nmos", "pmos"):
        found = re.search(rf"sg13_hv_{kind}\.sym\}} .*? l=([\d.]+)u w=([\d.]+)u", text)
        if not found:
            raise ValueError(f"{cell}.sch has no sg13_hv_{kind} with l and w")
        sizes[kind] = (float(found[2]), float(found[1]))
    return sizes["nmos"], sizes["pmos"]


def switch_text(cell):
    (nmos_w, nmos_l), (pmos_w, pmos_l) = switch_sizes(cell)
    return f"{cell}: TG {nmos_w:g}/{nmos_l:g} + {pmos_w:g}/{pmos_l:g}"


def bus(net, high, low=0, stride=1):
    """xschem bus notation, or the one net when the bus has one member."""
    if high == low:
        return f"{net}[{high}]"
    return f"{net}[{high}:{low}]" if stride == 1 else f"{net}[{high}:{low}:{stride}]"


def array(name, count):
    return f"{name}[{count - 1}:0]" if count > 1 else name


class Sheet:
    """Collects xschem instance, wire, label and text lines."""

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
        """Short wire from a pin, labelled at its far end; a bus wire where the net is a bus."""
        flag = " bus=true" if "[" in net and ":" in net or "," in net else ""
        self.lines.append(f"N {x} {y} {x + dx} {y + dy} {{lab={net}{flag}}}")
        self.label(x + dx, y + dy, net, right)

    def pin(self, kind, x, y, net):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name={self.name('p')} lab={net}}}")

    def rppd(self, x, y, name, plus, minus, part, reason):
        length, width = part
        self.lines.append(
            f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={width:g}u l={length:.2f}u "
            "model=rppd spiceprefix=X b=0 m=1 body=VSS}")
        self.stub(x, y - 30, 0, -20, plus, right=False)
        self.stub(x, y + 30, 0, 20, minus, right=False)
        self.text(x + 30, y - 90, reason, 0.12)

    def wire_load(self, x, y, name, net, farads, reason):
        self.lines.append(
            f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic "
            f"spiceprefix=X C={farads}f}}")
        self.stub(x, y - 30, 0, -20, net)
        self.stub(x, y + 30, 0, 20, "VSS")
        self.text(x + 20, y - 5, reason, 0.12)

    def switch(self, x, y, cell, name, child, parent, gate, gate_bar, reason):
        """An array of transmission gates: A on the children, B on the parents."""
        self.lines.append(f"C {{{cell}.sym}} {x} {y} 0 0 {{name={name}}}")
        self.stub(x - 60, y, -60, 0, child, right=False)
        self.stub(x + 60, y, 60, 0, parent)
        self.stub(x - 20, y - 60, 0, -40, gate, right=False)
        self.stub(x - 20, y + 60, 0, 40, gate_bar, right=False)
        self.stub(x + 20, y - 60, 0, -20, "VDD")
        self.stub(x + 20, y + 60, 0, 20, "VSS")
        self.text(x - 60, y + 130, reason, 0.15)


def draw_shifters(sheet, x, y, name, pins, prefix, loads, gates):
    """One gatsen_ls a bit, as one array, and the wire loads of its outputs."""
    bits = len(pins)
    sheet.lines.append(f"C {{gatsen_ls.sym}} {x} {y} 0 0 {{name={array(name, bits)}}}")
    sheet.stub(x - 60, y - 30, -60, 0, "VDD", right=False)
    sheet.stub(x - 60, y - 10, -100, 0, "VDDD", right=False)
    sheet.stub(x - 60, y + 10, -60, 0, "VSS", right=False)
    sheet.stub(x - 60, y + 30, -100, 0, ",".join(pins), right=False)
    sheet.stub(x + 60, y - 10, 80, 0, bus(f"{prefix}_Y", bits - 1))
    sheet.stub(x + 60, y + 10, 80, 0, bus(f"{prefix}_YB", bits - 1))
    sheet.text(x - 160, y + 70, f"one gatsen_ls a bit: {pins[0]} on {name}[{bits - 1}] .. {pins[-1]} on {name}[0]",
               0.12)
    for bit in range(bits - 1, -1, -1):
        row = y + 200 + 140 * (bits - 1 - bit)
        sheet.wire_load(x + 100, row, array(f"C{prefix[0]}Y{bit}_", 2), f"{prefix}_Y[{bit}],{prefix}_YB[{bit}]",
                        loads[bit], f"{loads[bit]}f each: {gates[bit]} switches")


def draw_string(sheet, x, y, prefix, short, parts, ends, rising, reasons):
    """A string as three arrays: the first leg, the tap steps and the last leg, with their wire loads.

    parts run from the first end to the last; tap 0 is at the first leg's end. With rising, each rppd's
    plus terminal is toward the last end (the offset ladder, VS to VP); else toward the first end
    (the feedback string, OUT to VSS).
    """
    first, steps, last = parts
    first_end, last_end = ends
    taps = len(steps) + 1

    def chain(y, name, start, inner, end, count, part, reason):
        # start, inner[1] .. inner[count - 1], end; array member [count - 1] sits at the start
        middle = [] if count < 2 else [inner if count == 2 else f"{inner[:-3]}[1:{count - 1}]"]
        near, far = ",".join([start] + middle), ",".join(middle + [end])
        plus, minus = (far, near) if rising else (near, far)
        sheet.rppd(x, y, array(name, count), plus, minus, part, reason)

    chain(y, f"R{short}A", first_end, f"{prefix}_A[1]", f"{prefix}_TAP[0]", len(first), first[0], reasons[0])
    near, far = bus(f"{prefix}_TAP", taps - 2), bus(f"{prefix}_TAP", taps - 1, 1)
    plus, minus = (far, near) if rising else (near, far)
    sheet.rppd(x, y + 300, array(f"R{short}S", taps - 1), plus, minus, steps[0], reasons[1])
    chain(y + 600, f"R{short}B", f"{prefix}_TAP[{taps - 1}]", f"{prefix}_B[1]", last_end, len(last), last[0],
          reasons[2])

    if len(first) > 1:
        sheet.wire_load(x - 600, y, array(f"C{short}A", len(first) - 1), bus(f"{prefix}_A", len(first) - 1, 1), 2,
                        "wire 2f")
    sheet.wire_load(x - 600, y + 300, array(f"C{short}T", taps), bus(f"{prefix}_TAP", taps - 1), NODE_LOAD[0],
                    f"tap stub {NODE_LOAD[0]}f")
    if len(last) > 1:
        sheet.wire_load(x - 600, y + 600, array(f"C{short}B", len(last) - 1), bus(f"{prefix}_B", len(last) - 1, 1), 2,
                        "wire 2f")


def draw_tree(sheet, x, y, prefix, short, bits, root, cell, column):
    """Binary tree of transmission gates, one level a code bit, LSB at the taps.

    Each level is two arrays: the switches from the even children and those from the odd children to the
    same bus of parents. Tap index = code + half the taps, so the MSB's sense is inverted.
    """
    taps = 1 << bits
    children = f"{prefix}_TAP"
    for level in range(1, bits + 1):
        bit = level - 1
        count = taps >> level
        left = x + column * (level - 1)
        parents = root if count == 1 else bus(f"{prefix}_N{level}", count - 1)
        msb = bit == bits - 1
        for child, y_row in ((0, y), (1, y + 400)):
            source = bus(children, 2 * count - 2 + child, child, 2)
            on_high = (child == 1) != msb
            gate, gate_bar = (f"{prefix}_Y[{bit}]", f"{prefix}_YB[{bit}]")
            if not on_high:
                gate, gate_bar = gate_bar, gate
            side = "odd" if child else "even"
            sense = "high" if on_high else "low"
            sheet.switch(left, y_row, cell, array(f"X{short}{side[0].upper()}{level}", count), source, parents,
                         gate, gate_bar, f"{count} from the {side} children,\non while bit {bit} is {sense}")
        load = NODE_LOAD[level]
        sheet.wire_load(left + 200, y + 800, array(f"C{short}N{level}_", count), parents, load, f"node {load}f")
        role = "LSB" if bit == 0 else "MSB, inverted" if msb else ""
        sheet.text(left - 80, y - 200, f"bit {bit}" + (f" ({role})" if role else ""), 0.25)
        children = f"{prefix}_N{level}"


def build():
    sheet = Sheet()
    gain_pins = [f"GAIN{bit}" for bit in range(GAIN_BITS - 1, -1, -1)]
    offset_pins = [f"OFS{bit}" for bit in range(OFFSET_BITS - 1, -1, -1)]
    gain_taps, offset_taps = 1 << GAIN_BITS, 1 << OFFSET_BITS
    gains, offsets = gain_table(), offset_table()

    sheet.text(-2600, -1100, "gatsen_trim: generated by xschem/gen_trim.py (make ratios). Edit the script and run "
                             "it again.", 0.4)
    sheet.text(-2600, -1040,
               f"Gain: {GAIN_BITS} bits, two's complement {GAIN_CODES[0]}..{GAIN_CODES[-1]}, G {gains[GAIN_CODES[0]]:.4f}"
               f" .. {gains[0]:.4f} .. {gains[GAIN_CODES[-1]]:.4f} (GAIN_CENTRE {GAIN_CENTRE:g}, GAIN_RANGE "
               f"{GAIN_RANGE:g}).\n"
               f"Offset: {OFFSET_BITS} bits, two's complement {OFFSET_CODES[0]}..{OFFSET_CODES[-1]}, f "
               f"{offsets[OFFSET_CODES[0]]:.5f} .. {offsets[0]:.5f} .. {offsets[OFFSET_CODES[-1]]:.5f} "
               f"(OFFSET_CENTRE {OFFSET_CENTRE:g}, OFFSET_RANGE {OFFSET_RANGE:g}).\n"
               "OUT = G_g (VS + f_o VD). Every tree ends on an op amp gate, so no DC current flows in a switch.\n"
               "Names such as XGE1[31:0] are instance arrays: XGE1[31] .. XGE1[0] in the netlist, on the nets of "
               "the bus labels\nin order (GAIN_TAP[62:0:2] is GAIN_TAP[62], GAIN_TAP[60] .. GAIN_TAP[0]). "
               "A single net on an array's pin goes to every member.",
               0.2)

    # ports
    ports = [("iopin", "VDD"), ("iopin", "VSS"), ("iopin", "VDDD"), ("iopin", "VS"), ("iopin", "VP"),
             ("iopin", "OUT")]
    ports += [("ipin", pin) for pin in gain_pins + offset_pins]
    ports += [("opin", "INPT"), ("opin", "INNT")]
    for k, (kind, net) in enumerate(ports):
        sheet.pin(kind, -2500, -700 + 40 * k, net)

    # level shifters
    draw_shifters(sheet, -2200, 400, "XLSG", gain_pins, "GAIN", GAIN_CONTROL_LOAD,
                  {bit: 2 * gain_taps >> (bit + 1) for bit in range(GAIN_BITS)})
    draw_shifters(sheet, -2200, 1500, "XLSO", offset_pins, "OFS", OFFSET_CONTROL_LOAD,
                  {bit: 2 * offset_taps >> (bit + 1) for bit in range(OFFSET_BITS)})

    # feedback string, OUT at the top, tap 0 (code -32) next to the upper leg
    top, steps, bottom = gain_string()
    sheet.text(-300, -300, f"Feedback string, OUT to VSS: {len(top)} + {len(steps)} + {len(bottom)} rppd", 0.25)
    draw_string(sheet, 0, 0, "GAIN", "G", (top, steps, bottom), ("OUT", "VSS"), False,
                (f"{len(top)} x {rppd_value(top[0]) / 1e3:.1f}k: upper leg",
                 f"{len(steps)} x {rppd_value(steps[0]):.0f}: one gain step each,\n{STEP_WIDTH:g} um wide to track "
                 "the units",
                 f"{len(bottom)} x {rppd_value(bottom[0]) / 1e3:.1f}k: lower leg"))
    sheet.text(600, -500, f"Gain tree, GAIN_TAP to INNT: {switch_text(GAIN_SWITCH)}, {GAIN_BITS} in series", 0.25)
    draw_tree(sheet, 700, 0, "GAIN", "G", GAIN_BITS, "INNT", GAIN_SWITCH, 600)

    # lead capacitor, bottom plate on the low-impedance OUT
    target, side = lead_capacitor()
    x_cap = 700 + 600 * GAIN_BITS
    sheet.lines.append(
        f"C {{sg13g2_pr/cap_cmim.sym}} {x_cap} -400 0 0 {{name=C1 model=cap_cmim "
        f"w={side:.2f}e-6 l={side:.2f}e-6 m=1 spiceprefix=X}}")
    sheet.stub(x_cap, -430, 0, -20, "INNT", right=False)
    sheet.stub(x_cap, -370, 0, 20, "OUT", right=False)
    sheet.text(x_cap + 60, -420, f"CF {target * 1e15:.0f}f = C_INN / (G_0 - 1), C_INN {C_INN * 1e15:.0f}f.\n"
                                 "Top plate on INNT, bottom plate on OUT.", 0.15)
    sheet.wire_load(x_cap, -100, "CINNT", "INNT", 10, "INNT 10f")
    sheet.wire_load(x_cap + 200, -100, "COUT", "OUT", 10, "OUT 10f")

    # offset ladder, VS at the bottom end, tap 0 (code -64) next to VS
    x_ladder = x_cap + 1000
    low, steps, high = offset_ladder()
    sheet.text(x_ladder - 300, -300, f"Offset ladder, VS to VP: {len(low)} + {len(steps)} + {len(high)} rppd", 0.25)
    draw_string(sheet, x_ladder, 0, "OFS", "O", (low, steps, high), ("VS", "VP"), True,
                (f"{len(low)} x {rppd_value(low[0]) / 1e3:.1f}k: VS to the first tap",
                 f"{len(steps)} x {rppd_value(steps[0]):.0f}: one offset step each,\n{STEP_WIDTH:g} um wide to track "
                 "the units",
                 f"{len(high)} x {rppd_value(high[0]) / 1e3:.1f}k: upper leg"))
    sheet.text(x_ladder + 600, -500, f"Offset tree, OFS_TAP to INPT: {switch_text(OFFSET_SWITCH)}, {OFFSET_BITS} in "
                                     "series", 0.25)
    draw_tree(sheet, x_ladder + 700, 0, "OFS", "O", OFFSET_BITS, "INPT", OFFSET_SWITCH, 600)
    x_end = x_ladder + 700 + 600 * OFFSET_BITS
    sheet.wire_load(x_end, -100, "CVS", "VS", 10, "VS 10f")
    sheet.wire_load(x_end + 200, -100, "CVP", "VP", 10, "VP 10f")

    header = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(header + sheet.lines) + "\n"


def print_tables():
    gains = gain_table()
    offsets = offset_table()
    print("code  tap  G_g")
    for code in GAIN_CODES:
        print(f"{code:4d}  {code + (1 << GAIN_BITS) // 2:3d}  {gains[code]:.6f}")
    print("code  tap  f_o")
    for code in OFFSET_CODES:
        print(f"{code:4d}  {code + (1 << OFFSET_BITS) // 2:3d}  {offsets[code]:.6f}")


def write_csv(path):
    gains = gain_table()
    offsets = offset_table()
    with open(path, "w") as handle:
        handle.write("# Generated by xschem/gen_trim.py --csv from the drawn resistor values\n")
        handle.write(f"# table gain: G_g, the gain at gain code g, {GAIN_CODES[0]}..{GAIN_CODES[-1]}\n")
        handle.write(f"# table fraction: f_o, the ladder fraction at offset code o, "
                     f"{OFFSET_CODES[0]}..{OFFSET_CODES[-1]}\n")
        handle.write("table,code,value\n")
        for code in GAIN_CODES:
            handle.write(f"gain,{code},{gains[code]:.9f}\n")
        for code in OFFSET_CODES:
            handle.write(f"fraction,{code},{offsets[code]:.9f}\n")


def main():
    parser = argparse.ArgumentParser(description="Write gatsen_trim.sch or print its ratio tables.")
    parser.add_argument("--table", action="store_true", help="print G_g and f_o for every code")
    parser.add_argument("--output", default=os.path.join(HERE, "gatsen_trim.sch"))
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
    print(f"gen_trim: G {gains[GAIN_CODES[0]]:.4f} .. {gains[0]:.4f} .. {gains[GAIN_CODES[-1]]:.4f}, "
          f"f {offsets[OFFSET_CODES[0]]:.5f} .. {offsets[0]:.5f} .. {offsets[OFFSET_CODES[-1]]:.5f}, "
          f"CF {target * 1e15:.0f}f ({side:.2f} um square)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
