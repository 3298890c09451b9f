"""Types cells/lusir_bias.sch, the wired drawing of the bias block."""

from pathlib import Path

OUTPUT = Path(__file__).with_name("lusir_bias.sch")

SYMBOLS = {
    "nfet": "sky130_fd_pr/nfet_01v8.sym",
    "nlvt": "sky130_fd_pr/nfet_01v8_lvt.sym",
    "pfet": "sky130_fd_pr/pfet_01v8.sym",
    "plvt": "sky130_fd_pr/pfet_01v8_lvt.sym",
    "res": "sky130_fd_pr/res_high_po.sym",
}
MODELS = {"nfet": "nfet_01v8", "nlvt": "nfet_01v8_lvt", "pfet": "pfet_01v8", "plvt": "pfet_01v8_lvt"}

# pin offsets of the kit's symbols, unrotated
NMOS_PINS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PMOS_PINS = {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}
RES_PINS = {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}

# body wire length, so the rail label clears the symbol's own text
BODY = 80

# Devices are written in the order of the earlier drawing. The recovery bench's
# transient moves by about 1 us when the netlist lists the same devices in
# another order, so a change of drawing must not reorder them.
ORDER = """
r0 l1 l2 l3 l4 ps1 ps2 psc pg pt pn2 n2 ks1 ks2 kt kc kk rkr cps cpt cns ei en o1 o5 o6 o8 o9
o11 rfs rn2 rn1 nf ny ips fps ipt fpt ins fns bps2 bps bpt2 bpt bns2 bns ipsc cpsc ocs ei2 en2
tr tc ct l1p l1n lr l2p l2n er h1p h1n h2p h2n h3p h3n uc0 uc1 uc2 uc3 uc4 uc5 uc6 uc7 uc8 uc9
cu u1p u1n u2p u2n u3p u3n tcn w1a w1b w1c w1d w2a w2b w2c w2d qns2 qns w3p w3n te tre cte
""".split()


def place(x, y, rot, flip, dx, dy):
    if flip:
        dx = -dx
    turned = {0: (dx, dy), 1: (-dy, dx), 2: (-dx, -dy), 3: (dy, -dx)}[rot]
    return x + turned[0], y + turned[1]


class Sheet:
    def __init__(self):
        self.texts = []
        self.wires = []
        self.devices = {}
        self.parts = []
        # l1 to l4 are the mirror legs, so labels start at l5
        self.labels = 4

    def text(self, x, y, body, size=0.2):
        self.texts.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def title(self, x, y, body):
        self.text(x, y, body, 0.3)

    def wire(self, net, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.wires.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def label(self, x, y, net, right=True):
        self.labels += 1
        self.parts.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if right else 0} "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def name(self, x, y, net):
        self.labels += 1
        self.parts.append(f"C {{devices/lab_wire.sym}} {x} {y} 0 0 "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def lead(self, pin, dx, dy, net, right=None):
        """Wire from a pin by (dx, dy), ending in a label."""
        end = (pin[0] + dx, pin[1] + dy)
        self.wire(net, pin, end)
        self.label(*end, net, right=(dx >= 0) if right is None else right)
        return end

    def mos(self, kind, name, x, y, size, rot=0, flip=0):
        w, l, nf, mult = size
        self.devices[name] = (f"C {{{SYMBOLS[kind]}}} {x} {y} {rot} {flip} {{name={name} W={w} L={l} "
                              f"nf={nf} mult={mult} model={MODELS[kind]} spiceprefix=X}}")
        offsets = PMOS_PINS if kind[0] == "p" else NMOS_PINS
        pins = {pin: place(x, y, rot, flip, *offset) for pin, offset in offsets.items()}
        pins["O"] = (x, y)
        return pins

    def res(self, name, x, y, w, l, mult=1, rot=2, flip=0):
        self.devices[name] = (f"C {{{SYMBOLS['res']}}} {x} {y} {rot} {flip} {{name={name} W={w} L={l} "
                              f"model=res_high_po spiceprefix=X mult={mult}}}")
        return {pin: place(x, y, rot, flip, *offset) for pin, offset in RES_PINS.items()}

    def body(self, device, net):
        outward = 1 if device["B"][0] > device["O"][0] else -1
        self.lead(device["B"], outward * BODY, 0, net)

    def gate(self, device, net, length=40):
        outward = 1 if device["G"][0] > device["O"][0] else -1
        self.lead(device["G"], outward * length, 0, net)

    def write(self, path):
        head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        assert sorted(self.devices) == sorted(ORDER)
        devices = [self.devices[name] for name in ORDER]
        path.write_text("\n".join(head + self.texts + self.wires + devices + self.parts) + "\n")


def switch(sheet, kind, name, x, y, size, gate, rail, rot=0, flip=0):
    """A device whose gate and body go to labels; returns its pins."""
    device = sheet.mos(kind, name, x, y, size, rot=rot, flip=flip)
    sheet.gate(device, gate)
    sheet.body(device, rail)
    return device


def moscap(sheet, kind, name, x, y, size, rail):
    """MOS capacitor, gate on the left, drain, source and body tied to the rail on the right."""
    device = sheet.mos(kind, name, x, y, size)
    tie = device["B"][0] + BODY
    upper = device["S"] if kind[0] == "p" else device["D"]
    lower = device["D"] if kind[0] == "p" else device["S"]
    top, bottom = (tie, upper[1]), (tie, lower[1])
    sheet.wire(rail, upper, top)
    sheet.wire(rail, device["B"], (tie, device["B"][1]))
    sheet.wire(rail, lower, bottom)
    sheet.wire(rail, top, (tie, device["B"][1]), bottom)
    if kind[0] == "p":
        sheet.lead(top, 0, -20, rail)
    else:
        sheet.lead(bottom, 0, 20, rail)
    return device


def inverter(sheet, x, y, upper, lower, source, output):
    """PMOS over NMOS at column x, output node at y; returns the input and output points."""
    pname, pkind, psize = upper
    nname, nkind, nsize = lower
    p = sheet.mos(pkind, pname, x, y - 70, psize)
    n = sheet.mos(nkind, nname, x, y + 70, nsize)
    node = (x + 20, y)
    sheet.wire(output, p["D"], node, n["D"])
    sheet.lead(p["S"], 0, -20, "VDD")
    sheet.lead(n["S"], 0, 20, "VSS")
    sheet.body(p, "VDD")
    sheet.body(n, "VSS")
    bend = x - 40
    sheet.wire(source, p["G"], (bend, p["G"][1]), (bend, y), (bend, n["G"][1]), n["G"])
    return (bend, y), node


def nor(sheet, x, y, names, first, second, output, series):
    """Two-input NOR, series PMOS over two NMOS in parallel; returns the first input and the output node."""
    upper, lower, left, right = names
    top = sheet.mos("pfet", upper, x, y - 200, (2, 0.15, 1, 1))
    middle = sheet.mos("pfet", lower, x, y - 80, (2, 0.15, 1, 1))
    a = sheet.mos("nfet", left, x, y + 80, (1, 0.15, 1, 1))
    b = sheet.mos("nfet", right, x + 300, y + 80, (1, 0.15, 1, 1))
    sheet.lead(top["S"], 0, -20, "VDD")
    for device, rail in ((top, "VDD"), (middle, "VDD"), (a, "VSS"), (b, "VSS")):
        sheet.body(device, rail)
    sheet.wire(series, top["D"], middle["S"])
    sheet.name(x + 20, y - 140, series)
    node = (x + 20, y)
    sheet.wire(output, middle["D"], node, a["D"])
    sheet.wire(output, node, (b["D"][0], y), b["D"])
    sheet.lead(a["S"], 0, 20, "VSS")
    sheet.lead(b["S"], 0, 20, "VSS")
    bend = x - 100
    sheet.wire(first, top["G"], (bend, top["G"][1]), (bend, y + 80), a["G"])
    sheet.gate(middle, second, length=20)
    sheet.gate(b, second)
    return (bend, y - 200), (b["D"][0], y)


sheet = Sheet()
sheet.title(-440, -720, "typed by cells/draw_bias.py, edit that script and run it again")

# Ports
sheet.title(-440, -660, "Ports")
ports = [("ipin", "IBIAS"), ("ipin", "EN"), ("iopin", "VDD"), ("iopin", "VSS"), ("opin", "PS"),
         ("opin", "PSC"), ("opin", "PCG"), ("opin", "PT"), ("opin", "NS"), ("opin", "N2"),
         ("opin", "PG"), ("opin", "ENB"), ("opin", "ENI"), ("opin", "END"), ("opin", "SET"),
         ("opin", "HB"), ("ipin", "VREF")]
for number, (kind, net) in enumerate(ports, 1):
    sheet.parts.append(f"C {{devices/{kind}.sym}} -400 {-620 + 30 * number} 0 0 "
                       f"{{name=p{number} lab={net} sim_pinnumber={number}}}")

# Reference diode and mirror legs
UNIT = (8, 4, 1)
RAIL = -520
sheet.title(60, -620, "Reference and mirror legs")
sheet.text(60, -580, "reference diode and mirror legs, 2.5 uA per unit, L 4 against flicker")
legs = [("r0", 4, "IBIAS"), ("l1", 10, "PSR"), ("l2", 4, "PSC"), ("l3", 3, "PTR"), ("l4", 4, "PG"),
        ("ny", 20, "RY")]
bus = []
columns = {}
for index, (name, mult, net) in enumerate(legs):
    x = 100 + 240 * index
    leg = sheet.mos("nfet", name, x, 0, UNIT + (mult,))
    sheet.lead(leg["S"], 0, 20, "VSS")
    sheet.body(leg, "VSS")
    sheet.wire("IBIAS", leg["G"], (leg["G"][0], 70))
    bus.append((leg["G"][0], 70))
    columns[net] = leg
sheet.wire("IBIAS", *bus)

# the reference diode takes IBIAS from the pin
diode = columns["IBIAS"]
sheet.wire("IBIAS", diode["G"], (diode["G"][0], -60), (diode["D"][0], -60))
sheet.wire("IBIAS", diode["D"], (diode["D"][0], -60))
sheet.lead((diode["D"][0], -60), 0, -60, "IBIAS")
sheet.text(40, 100, "reference diode,\n4 units of 2.5 uA")

# S source reference, one unit in a low-voltage cascode
leg = columns["PSR"]
column = leg["D"][0]
cascode = sheet.mos("plvt", "ps2", column - 20, -180, (10, 0.5, 1, 1))
sheet.gate(cascode, "PSC")
sheet.body(cascode, "VDD")
source = sheet.mos("plvt", "ps1", column - 20, -320, (60, 6, 1, 1))
sheet.body(source, "VDD")
sheet.wire("PSR", leg["D"], (column, -90), cascode["D"])
sheet.wire("PA", cascode["S"], (column, -250), source["D"])
sheet.name(column, -250, "PA")
sheet.wire("PSR", (column, -90), (column - 130, -90), (column - 130, -320), source["G"])
sheet.lead((column, -90), 80, 0, "PSR")
sheet.wire("VDD", source["S"], (column, RAIL))
rail = [(column, RAIL)]
sheet.text(column - 80, 100, "S reference leg; ps1 and ps2 are\none S-source unit in a low-voltage\ncascode")

# diode legs: cascode gate, top reference and PG line
notes = {
    "PSC": ("psc", (4, 4, 1, 1), "cascode gate leg; psc is W 4\nso the S cascode keeps\n0.3 V or more"),
    "PTR": ("pt", (40, 8, 1, 1), "top reference leg; pt is one\ntop-source unit at 7.5 uA"),
    "PG": ("pg", (4, 1, 1, 1), "PG line leg and its diode"),
}
for net, (name, size, note) in notes.items():
    leg = columns[net]
    column = leg["D"][0]
    load = sheet.mos("plvt", name, column - 20, -180, size)
    sheet.body(load, "VDD")
    sheet.wire(net, leg["D"], (column, -90), load["D"])
    sheet.wire(net, load["G"], (load["G"][0], -90), (column, -90))
    sheet.lead((column, -90), 80, 0, net)
    sheet.wire("VDD", load["S"], (column, RAIL))
    rail.append((column, RAIL))
    sheet.text(column - 80, 100, note)

# NCL replica: VREF follower and two diodes on one S unit
leg = columns["RY"]
column = leg["D"][0]
lower = sheet.mos("nlvt", "rn1", column - 20, -140, (10, 1, 1, 20))
upper = sheet.mos("nlvt", "rn2", column - 20, -280, (10, 1, 1, 20))
feed = sheet.mos("plvt", "rfs", column - 20, -420, (60, 6, 1, 1))
sheet.body(lower, "RY")
sheet.body(upper, "RM")
sheet.body(feed, "VDD")
sheet.gate(feed, "PSR")
sheet.wire("RY", leg["D"], (column, -70), lower["S"])
sheet.wire("RM", lower["D"], (column, -200), upper["S"])
sheet.wire("RM", lower["G"], (lower["G"][0], -200), (column, -200))
sheet.name(column, -220, "RM")
sheet.wire("NCR", upper["D"], (column, -340), feed["D"])
sheet.wire("NCR", upper["G"], (upper["G"][0], -340), (column, -340))
sheet.lead((column, -340), 80, 0, "NCR")
sheet.wire("VDD", feed["S"], (column, RAIL))
rail.append((column, RAIL))
follower = sheet.mos("nlvt", "nf", column + 280, -140, (10, 1, 1, 20))
sheet.gate(follower, "VREF")
sheet.body(follower, "RY")
sheet.wire("RY", (column, -70), (follower["S"][0], -70), follower["S"])
sheet.name(column + 60, -70, "RY")
sheet.wire("VDD", follower["D"], (follower["D"][0], RAIL))
rail.append((follower["D"][0], RAIL))
sheet.text(column - 80, 100, "20 mirror units, 50 uA: the\nS unit and nf's 25 uA")
sheet.text(column + 440, -160, "follower, VREF - V_GS")
sheet.text(column + 340, -480, "NCL replica: NCR = VREF - V_GS(nf) + V_GS(rn1)\n"
           "+ V_GS(rn2) = VREF + V_GS(ml), with one S unit\n"
           "through two diodes and nf at 25 uA, each 20 units\n"
           "at the density of stage 1's ml and with its body\n"
           "on its source in a deep n-well")
sheet.wire("VDD", *sorted(rail))
sheet.lead(min(rail), -40, 0, "VDD")

# Stage-2 sink line, 20 uA
x = 2040
sheet.title(x - 40, -620, "Stage-2 sink line")
sheet.text(x - 40, -580, "20 uA")
source = sheet.mos("plvt", "pn2", x, -180, (4, 1, 1, 2))
sheet.gate(source, "PG")
sheet.body(source, "VDD")
diode = sheet.mos("nfet", "n2", x, 0, (5, 1, 1, 1))
sheet.body(diode, "VSS")
sheet.lead(diode["S"], 0, 20, "VSS")
sheet.lead(source["S"], 0, -20, "VDD")
sheet.wire("N2", source["D"], (x + 20, -90), diode["D"])
sheet.wire("N2", diode["G"], (x - 20, -90), (x + 20, -90))
sheet.lead((x + 20, -90), 80, 0, "N2")

# Sink reference
x = 2400
sheet.title(x - 40, -620, "Sink reference")
sheet.text(x + 460, -560, "replicas of I_S (8 units) and I_TOP (4 units) into\n"
           "8 degenerated sink units, 2/25 of the sink, because\n"
           "the S replica's mismatch sets most of the output\n"
           "offset; its cascode gate NCR copies stage 1's NCL\n"
           "from VREF, so KB sits at D1 at every corner; the\n"
           "replicas take the unfiltered lines, equal to PS and\n"
           "PT at DC, so NSR settles with the mirrors and only\n"
           "the NS filter stands in the start-up")
source = sheet.mos("plvt", "ks1", x, -320, (60, 6, 1, 8))
cascode = sheet.mos("plvt", "ks2", x, -180, (10, 0.5, 1, 8))
top = sheet.mos("plvt", "kt", x + 280, -180, (40, 8, 1, 4))
for device, net in ((source, "PSR"), (cascode, "PSC"), (top, "PTR")):
    sheet.gate(device, net)
    sheet.body(device, "VDD")
column = x + 20
sheet.wire("VDD", source["S"], (column, -370), (top["S"][0], -370), top["S"])
sheet.lead((column, -370), 0, -30, "VDD")
sheet.wire("KA", source["D"], (column, -250), cascode["S"])
sheet.name(column, -250, "KA")
sheet.wire("NSR", cascode["D"], (column, -100), (top["D"][0], -100), top["D"])
cascode = sheet.mos("nfet", "kc", x, 0, (10, 3, 1, 88))
sheet.gate(cascode, "NCR")
sheet.body(cascode, "VSS")
sink = sheet.mos("nfet", "kk", x + 40, 140, (120, 6, 1, 8), flip=1)
sheet.body(sink, "VSS")
sheet.wire("NSR", (column, -100), cascode["D"])
sheet.wire("NSR", (top["D"][0], -100), (top["D"][0], 140), sink["G"])
sheet.name(top["D"][0], 20, "NSR")
sheet.wire("KB", cascode["S"], (column, 70), sink["D"])
sheet.name(column, 70, "KB")
degeneration = sheet.res("rkr", column, 230, 3, 47, mult=8)
sheet.wire("KSR", sink["S"], degeneration["M"])
sheet.name(column, 185, "KSR")
sheet.lead(degeneration["P"], 0, 20, "VSS")
sheet.lead((degeneration["B"][0], 230), 40, 0, "VSS")
sheet.text(column + 130, 220, "one degeneration unit per\nsink unit, as in stage 1")

# Held gate-line filters
Y = 420
sheet.title(60, Y - 120, "Held gate-line filters")
sheet.text(60, Y - 80, "each line keeps its charge while EN is low and until END (series switch open, closed only once\n"
           "the references have settled); a long res_high_po puts the corner near 50 to 330 Hz, below the band")
lines = [
    ("PSR", "PS", "ips", "PSI", "fps", 2620, "bps2", "PSB", "bps", ("cps", "plvt", (600, 20, 6, 2), "VDD")),
    ("PTR", "PT", "ipt", "PTI", "fpt", 10480, "bpt2", "PTB", "bpt", ("cpt", "plvt", (600, 20, 6, 1), "VDD")),
    ("NSR", "NS", "ins", "NSI", "fns", 2880, "bns2", "NSB", "bns", ("cns", "nfet", (600, 20, 6, 7), "VSS")),
]
for index, (reference, line, series, inner, resistor, length, bypass, middle, tail, cap) in enumerate(lines):
    left = 100 + 820 * index
    a, b = left + 100, left + 360
    sheet.label(left, Y, reference, right=False)
    sheet.wire(reference, (left, Y), (a, Y), (b, Y))
    hold = switch(sheet, "nlvt", series, a - 20, Y + 60, (0.42, 0.5, 1, 1), "END", "VSS", rot=2, flip=1)
    sheet.wire(reference, (a, Y), hold["S"])
    filt = sheet.res(resistor, a, Y + 160, 0.35, length)
    sheet.wire(inner, hold["D"], filt["M"])
    sheet.name(a, Y + 110, inner)
    sheet.lead(filt["B"], 40, 0, "VSS")
    first = switch(sheet, "nlvt", bypass, b - 20, Y + 60, (8, 0.15, 1, 1), "END", "VSS", rot=2, flip=1)
    second = switch(sheet, "nlvt", tail, b - 20, Y + 160, (2, 0.15, 1, 1), "WIN", "VSS", rot=2, flip=1)
    sheet.wire(reference, (b, Y), first["S"])
    sheet.wire(middle, first["D"], second["S"])
    sheet.name(b, Y + 110, middle)
    name, kind, size, rail = cap
    c = b + 200
    sheet.wire(line, filt["P"], (a, Y + 240), (b, Y + 240), (c - 20, Y + 240))
    sheet.wire(line, second["D"], (b, Y + 240))
    sheet.lead((a, Y + 240), -60, 0, line)
    moscap(sheet, kind, name, c, Y + 240, size, rail)
    if line == "NS":
        # NS sits 0.93 V up at ss_hot, where an NMOS with its gate at 1.62 V barely
        # conducts. PS and PT take no PMOS half: their references are clamped to
        # VDD while EN is low, and a low-Vt PMOS there leaks into the held line.
        d = b + 100
        upper = switch(sheet, "plvt", "qns2", d - 20, Y + 420, (8, 0.35, 1, 1), "LB", "VDD", rot=2, flip=1)
        lower = switch(sheet, "plvt", "qns", d - 20, Y + 540, (4, 0.35, 1, 1), "WINB", "VDD", rot=2, flip=1)
        # rotated PMOS: drain at the top, source at the bottom
        sheet.lead(upper["D"], 0, -20, reference)
        sheet.wire(middle, upper["S"], lower["D"])
        sheet.name(upper["S"][0], (upper["S"][1] + lower["D"][1]) // 2, middle)
        sheet.lead(lower["S"], 0, 20, line)
sheet.text(60, Y + 330, "NMOS switches throughout; only the line-side switch (W 2) and, through the resistor, the series\n"
           "switch (W 0.42) touch a held line, so the reference side is wide for speed; gate at VSS and both\n"
           "ends above it while off, so a held line loses charge by junction leakage only")
sheet.text(860, Y + 330, "bypass: the reference drives each line directly from END (about 6 us after EN) until\n"
           "HB falls (about 45 us), and after power-up until P2B falls (about 3 ms); see WIN below")
sheet.text(1660, Y + 330, "the NS line has the most capacitance because the sink's gate noise reaches the input\n"
           "directly. The degenerated sink's gate capacitance is bootstrapped by its source in\n"
           "operation but not while D1 is low at start-up, when the bypass charges it")

# Cascode gate line
x = 2700
sheet.title(x - 100, Y - 120, "Cascode gate line")
sheet.text(x + 340, Y - 60, "PSH holds the PSC diode on 50 pF while off;\n"
           "the cascode gates PCG are switched between\n"
           "VDD and PSH, so the S source starts within\n"
           "nanoseconds of EN; tcn alone, because a PMOS\n"
           "half leaks tens of nA into PSH at 105 C")
sheet.label(x, Y, "PSC", right=True)
hold = switch(sheet, "nlvt", "ipsc", x - 20, Y + 60, (2, 0.5, 1, 1), "ENI", "VSS", rot=2, flip=1)
sheet.wire("PSC", (x, Y), hold["S"])
gate = switch(sheet, "nlvt", "tcn", x - 20, Y + 200, (4, 0.15, 1, 1), "ENI", "VSS", rot=2, flip=1)
sheet.wire("PSH", hold["D"], (x, Y + 130), gate["S"])
sheet.wire("PSH", (x, Y + 130), (x + 180, Y + 130))
sheet.name(x + 100, Y + 130, "PSH")
moscap(sheet, "plvt", "cpsc", x + 200, Y + 130, (600, 10, 6, 1), "VDD")
pullup = switch(sheet, "pfet", "ocs", x + 380, Y + 200, (2, 0.15, 1, 1), "ENI", "VDD")
sheet.lead(pullup["S"], 0, -20, "VDD")
sheet.wire("PCG", gate["D"], (x, Y + 280), (x + 400, Y + 280), pullup["D"])
sheet.lead((x, Y + 280), -60, 0, "PCG", right=False)

# Enable inverter, EN buffer and shutdown clamps
Y = 1100
sheet.title(60, Y - 200, "Enable")
sheet.label(40, Y, "EN", right=False)
source, output = inverter(sheet, 160, Y, ("ei", "pfet", (2, 0.15, 1, 1)), ("en", "nfet", (1, 0.15, 1, 1)), "EN", "ENB")
sheet.wire("EN", (40, Y), source)
buffer_in, buffer_out = inverter(sheet, 400, Y, ("ei2", "pfet", (2, 0.15, 1, 1)), ("en2", "nfet", (1, 0.15, 1, 1)),
                                 "ENB", "ENI")
sheet.wire("ENB", output, (buffer_in[0] - 40, Y), buffer_in)
sheet.name(buffer_in[0] - 40, Y, "ENB")
sheet.lead(buffer_out, 80, 0, "ENI")
sheet.text(100, Y + 180, "enable inverter")
sheet.text(340, Y + 180, "EN buffer")

x = 900
sheet.title(x - 60, Y - 200, "Shutdown clamps")
sheet.text(x - 60, Y - 160, "with EN low, the sink lines go to VSS and the source lines to VDD")
for index, (name, net) in enumerate((("o1", "IBIAS"), ("o5", "N2"))):
    clamp = switch(sheet, "nfet", name, x + 300 * index, Y + 60, (1, 0.15, 1, 1), "ENB", "VSS")
    sheet.lead(clamp["D"], 0, -20, net)
    sheet.lead(clamp["S"], 0, 20, "VSS")
for index, (name, net) in enumerate((("o6", "PSR"), ("o8", "PSC"), ("o9", "PTR"), ("o11", "PG"))):
    clamp = switch(sheet, "pfet", name, x + 600 + 300 * index, Y + 60, (1, 0.15, 1, 1), "EN", "VDD")
    sheet.lead(clamp["S"], 0, -20, "VDD")
    sheet.lead(clamp["D"], 0, 20, net)

# Bypass timer
Y = 1600
sheet.title(60, Y - 260, "Bypass timer")
sheet.text(60, Y - 220, "T and TE are reset while EN is low and charged from PG;\n"
           "LB switches when TE passes about 0.4 V (END), H1 when T\npasses about 0.9 V (SET, HB)")
x = 160
charge = switch(sheet, "plvt", "tc", x, Y - 70, (0.42, 10, 1, 1), "PG", "VDD")
sheet.lead(charge["S"], 0, -20, "VDD")
reset = switch(sheet, "nfet", "tr", x, Y + 70, (4, 0.15, 1, 1), "ENB", "VSS")
sheet.lead(reset["S"], 0, 20, "VSS")
node = (x + 20, Y)
sheet.wire("T", charge["D"], node, reset["D"])
sheet.wire("T", node, (x + 160, Y), (x + 240, Y))
moscap(sheet, "nfet", "ct", x + 260, Y, (40, 20, 1, 1), "VSS")
sheet.wire("T", (x + 160, Y - 160), (x + 160, Y), (x + 160, Y + 200))
sheet.name(x + 100, Y, "T")

# Fast ramp TE for END: the references settle within a few microseconds, and
# every microsecond that a drifted line waits for its bypass moves CAP
xe = 2500
fast = switch(sheet, "plvt", "te", xe, Y - 70, (0.42, 2, 1, 1), "PG", "VDD")
sheet.lead(fast["S"], 0, -20, "VDD")
clear = switch(sheet, "nfet", "tre", xe, Y + 70, (2, 0.15, 1, 1), "ENB", "VSS")
sheet.lead(clear["S"], 0, 20, "VSS")
sheet.wire("TE", fast["D"], (xe + 20, Y), clear["D"])
sheet.wire("TE", (xe + 20, Y), (xe + 240, Y))
moscap(sheet, "nfet", "cte", xe + 260, Y, (40, 20, 1, 1), "VSS")
sheet.name(xe + 120, Y, "TE")
sheet.lead((xe + 120, Y), 0, 120, "TE")
sheet.text(xe - 40, Y - 200, "TE: about 0.5 uA into 6.6 pF,\nso END comes about 6 us after EN")

# TE to END through LB
row = Y - 160
into, lb = inverter(sheet, 640, row, ("l1p", "pfet", (0.42, 8, 1, 1)), ("l1n", "nfet", (16, 0.5, 1, 1)), "TE", "LB")
sheet.lead(into, -60, 0, "TE")
pullup = switch(sheet, "pfet", "lr", 900, row - 70, (2, 0.15, 1, 1), "ENI", "VDD")
sheet.lead(pullup["S"], 0, -20, "VDD")
sheet.wire("LB", lb, (pullup["D"][0], row), pullup["D"])
into, end = inverter(sheet, 1160, row, ("l2p", "pfet", (2, 0.15, 1, 1)), ("l2n", "nfet", (1, 0.15, 1, 1)), "LB", "END")
sheet.wire("LB", (pullup["D"][0], row), (into[0] - 40, row), into)
sheet.name(into[0] - 40, row, "LB")
pulldown = switch(sheet, "nfet", "er", 1440, row + 70, (4, 0.15, 1, 1), "ENB", "VSS")
sheet.lead(pulldown["S"], 0, 20, "VSS")
sheet.wire("END", end, (pulldown["D"][0], row), pulldown["D"])
sheet.lead((pulldown["D"][0], row), 120, 0, "END")
sheet.text(1660, row - 20, "lr and er open the reference side at once\nwhen EN falls, before HB closes the line side")

# T to SET and HB through H1
row = Y + 200
into, h1 = inverter(sheet, 640, row, ("h1p", "pfet", (8, 0.5, 1, 1)), ("h1n", "nfet", (0.42, 8, 1, 1)), "T", "H1")
sheet.wire("T", (x + 160, row), into)
into, set_node = inverter(sheet, 880, row, ("h2p", "pfet", (2, 0.15, 1, 1)), ("h2n", "nfet", (1, 0.15, 1, 1)),
                          "H1", "SET")
sheet.wire("H1", h1, into)
sheet.name(h1[0] + 60, row, "H1")
into, hb = inverter(sheet, 1120, row, ("h3p", "pfet", (2, 0.15, 1, 1)), ("h3n", "nfet", (1, 0.15, 1, 1)), "SET", "HB")
sheet.wire("SET", set_node, into)
sheet.name(set_node[0] + 60, row, "SET")
sheet.lead(hb, 120, 0, "HB")

# Power-up timer
Y = 2200
sheet.title(60, Y - 140, "Power-up timer")
sheet.text(60, Y - 100, "U charges from PG through ten L 20 units in series (about 5 nA) into 20 pF\n"
           "and EN does not reset it, so only the first enable after power-up gets the\nlong bypass")
x, bus, rail = 180, 120, 320
gates, bodies = [], [(rail, Y + 20)]
top = (x + 20, Y + 20)
sheet.wire("VDD", top, (rail, Y + 20))
sheet.lead(top, -40, 0, "VDD")
previous = ("VDD", top)
for index in range(10):
    y = Y + 80 + 100 * index
    unit = sheet.mos("plvt", f"uc{index}", x, y, (0.42, 20, 1, 1))
    sheet.wire(previous[0], previous[1], unit["S"])
    if index:
        sheet.name(x + 20, y - 50, previous[0])
    sheet.wire("PG", unit["G"], (bus, y))
    sheet.wire("VDD", unit["B"], (rail, y))
    gates.append((bus, y))
    bodies.append((rail, y))
    previous = (f"U{index + 1}" if index < 9 else "U", unit["D"])
sheet.wire("PG", *gates)
sheet.lead(gates[-1], 0, 40, "PG", right=False)
sheet.wire("VDD", *bodies)

Y = previous[1][1] + 50
u = (x + 20, Y)
sheet.wire("U", previous[1], u, (x + 120, Y))
sheet.name(x + 20, Y - 25, "U")
sheet.wire("U", (x + 120, Y), (x + 120, Y + 140), (x + 200, Y + 140))
moscap(sheet, "nfet", "cu", x + 220, Y + 140, (120, 20, 1, 1), "VSS")
into, u1b = inverter(sheet, 760, Y, ("u1p", "pfet", (8, 0.5, 1, 1)), ("u1n", "nfet", (0.42, 8, 1, 1)), "U", "U1B")
sheet.wire("U", (x + 120, Y), into)
into, p2 = inverter(sheet, 1000, Y, ("u2p", "pfet", (2, 0.15, 1, 1)), ("u2n", "nfet", (1, 0.15, 1, 1)), "U1B", "P2")
sheet.wire("U1B", u1b, into)
sheet.name(u1b[0] + 60, Y, "U1B")
into, p2b = inverter(sheet, 1240, Y, ("u3p", "pfet", (2, 0.15, 1, 1)), ("u3n", "nfet", (1, 0.15, 1, 1)), "P2", "P2B")
sheet.wire("P2", p2, into)
sheet.name(p2[0] + 60, Y, "P2")
sheet.lead(p2b, 80, 0, "P2B")

# Bypass gate
Y = 2560
sheet.title(700, Y - 340, "Bypass gate")
sheet.text(700, Y - 300, "WIN = ENI and (HB or P2B): one line-side switch a line, open whenever EN is low,\n"
           "so only two small diffusions touch a held line")


into, nwin = nor(sheet, 840, Y, ("w1a", "w1b", "w1c", "w1d"), "HB", "P2B", "NWIN", "WO1")
sheet.lead(into, -40, 0, "HB")
into, win = nor(sheet, 1480, Y, ("w2a", "w2b", "w2c", "w2d"), "NWIN", "ENB", "WIN", "WO2")
sheet.wire("NWIN", nwin, (nwin[0] + 160, Y), (nwin[0] + 160, Y - 200), into)
sheet.name(nwin[0] + 80, Y, "NWIN")
sheet.wire("WIN", win, (win[0] + 200, Y))
into, winb = inverter(sheet, win[0] + 260, Y, ("w3p", "pfet", (2, 0.15, 1, 1)), ("w3n", "nfet", (1, 0.15, 1, 1)), "WIN", "WINB")
sheet.wire("WIN", (win[0] + 200, Y), into)
sheet.lead((win[0] + 100, Y), 0, -60, "WIN")
sheet.lead(winb, 80, 0, "WINB")
sheet.text(win[0] + 180, Y + 140, "WINB and LB drive the PMOS halves of NS's bypass")

sheet.write(OUTPUT)
