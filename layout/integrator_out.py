import argparse
import statistics

import klayout.db as db

# SCHEMATIC
# Each table copies one subcircuit of spice/ in its own order. A size changed there is a number changed here.
# MOSFET: name, model, drain, gate, source, bulk, w, l
# resistor: name, "res_high_po", end, end, bulk, w, l
# capacitor: name, "cap_mim_m3_1", top plate, bottom plate, w, l, units
# instance: name, subcircuit, nets in port order, parameters
# A size in quotes is an expression of the subcircuit's parameters.

NSWITCH = (["a", "b", "g", "vss"], {"w": 2}, [
    ("xswitch", "nfet_01v8_lvt", "a", "g", "b", "vss", "w", 0.15),
])

TGATE = (["a", "b", "g", "gb", "vdd", "vss"], {"wn": 2, "wp": 4}, [
    ("xn", "nfet_01v8_lvt", "a", "g", "b", "vss", "wn", 0.15),
    ("xp", "pfet_01v8", "a", "gb", "b", "vdd", "wp", 0.2),
])

RINGAMP = (["in", "out", "cmc", "hold", "holdb", "vdda", "vdd", "vss"], {"deadl": 1.44}, [
    ("xip1", "pfet_01v8", "a1", "in", "vdda", "vdd", 1.92, 0.15),
    ("xcn1", "nfet_01v8_lvt", "a1", "cmc", "trip", "vss", 9.22, 0.5),
    ("xtrip", "res_high_po", "trip", "vss", "vss", 1, 0.51),
    ("xfeedback", "res_high_po", "a1", "mid", "vss", 0.35, 249),
    ("xin2", "nfet_01v8_lvt", "lower", "a1", "vss", "vss", 1.96, 0.35),
    ("xip2", "pfet_01v8", "upper", "a1", "vdda", "vdd", 1.4, 0.15),
    ("xdeadu", "res_high_po", "upper", "mid", "vss", 0.35, "deadl/2"),
    ("xdeadl", "res_high_po", "mid", "lower", "vss", 0.35, "deadl/2"),
    ("xgatep", "tgate", ["upper", "pgate", "holdb", "hold", "vdd", "vss"], {"wn": 1, "wp": 2}),
    ("xgaten", "tgate", ["lower", "ngate", "holdb", "hold", "vdd", "vss"], {"wn": 1, "wp": 2}),
    ("xclampp", "pfet_01v8", "pgate", "holdb", "vdd", "vdd", 0.42, 0.2),
    ("xclampn", "nfet_01v8", "ngate", "hold", "vss", "vss", 0.42, 0.15),
    ("xon", "nfet_01v8_lvt", "out", "ngate", "vss", "vss", 3, 0.25),
    ("xop", "pfet_01v8", "out", "pgate", "vdda", "vdd", 2.2, 0.3),
])

CMFB = (["outp", "outn", "vcm", "cmc", "pa", "pab", "ps", "psb", "hold", "holdb", "vdda", "vdd", "vss"], {}, [
    ("xlate1p", "pfet_01v8", "paln", "pa", "vdd", "vdd", 0.42, 0.2),
    ("xlate1n", "nfet_01v8", "paln", "pa", "vss", "vss", 0.42, 0.15),
    ("xlatec", "cap_mim_m3_1", "paln", "vss", 2.09, 2.09, 1),
    ("xlate2p", "pfet_01v8", "palate", "paln", "vdd", "vdd", 0.84, 0.2),
    ("xlate2n", "nfet_01v8", "palate", "paln", "vss", "vss", 0.42, 0.15),
    ("xsensep", "tgate", ["outp", "sensep", "palate", "paln", "vdd", "vss"], {"wn": 1, "wp": 2}),
    ("xsensen", "tgate", ["outn", "sensen", "palate", "paln", "vdd", "vss"], {"wn": 1, "wp": 2}),
    ("xrefp", "nswitch", ["sensep", "vcm", "ps", "vss"], {"w": 1}),
    ("xrefn", "nswitch", ["sensen", "vcm", "ps", "vss"], {"w": 1}),
    ("xcsp", "cap_mim_m3_1", "sensep", "virtual", 4.17, 4.17, 1),
    ("xcsn", "cap_mim_m3_1", "sensen", "virtual", 4.17, 4.17, 1),
    ("xan", "nfet_01v8_lvt", "drive", "virtual", "vss", "vss", 3.2, 1),
    ("xap", "pfet_01v8", "drive", "virtual", "vdda", "vdd", 1.6, 0.15),
    ("xzero", "tgate", ["virtual", "drive", "pa", "pab", "vdd", "vss"], {"wn": 0.42, "wp": 0.84}),
    ("xci", "cap_mim_m3_1", "cmc", "plate", 13.96, 13.96, 1),
    ("xclose", "tgate", ["plate", "virtual", "ps", "psb", "vdd", "vss"], {"wn": 0.42, "wp": 0.84}),
    ("xrefresh", "tgate", ["drive", "cmc", "ps", "psb", "vdd", "vss"], {"wn": 2, "wp": 2}),
    ("xch", "cap_mim_m3_1", "cmc", "vss", 9.85, 9.85, 1),
    ("xparkc", "nswitch", ["cmc", "vcm", "hold", "vss"], {"w": 1}),
    ("xparkg", "tgate", ["virtual", "drive", "hold", "holdb", "vdd", "vss"], {"wn": 0.42, "wp": 0.84}),
    ("xparkl", "tgate", ["plate", "cmc", "hold", "holdb", "vdd", "vss"], {"wn": 0.42, "wp": 0.84}),
    ("xparkp", "nswitch", ["sensep", "vcm", "hold", "vss"], {"w": 0.42}),
    ("xparkn", "nswitch", ["sensen", "vcm", "hold", "vss"], {"w": 0.42}),
])

UNIT = 3.06  # cap_mim_m3_1 unit of the capacitor array, 20.7 fF at typical

INTEGRATOR_OUT = (["v2p", "v2n", "outp", "outn", "vcm", "pa", "pab", "pae", "paeb", "ps", "psb", "pse", "pseb",
                   "ca", "cab", "cs", "csb", "hold", "holdb", "vdda", "vdd", "vss"], {}, [
    ("xrecentp", "pfet_01v8", "recent", "psb", "vdd", "vdd", 0.42, 0.2),
    ("xrecentn1", "nfet_01v8", "recent", "vdd", "leak", "vss", 0.42, 10),
    ("xrecentn2", "nfet_01v8", "leak", "vdd", "vss", "vss", 0.42, 10),
    ("xrecentc", "nfet_01v8", "vss", "recent", "vss", "vss", 5, 7),
    ("xstoppedp", "pfet_01v8", "stopped", "recent", "vdd", "vdd", 0.42, 0.2),
    ("xstoppedn", "nfet_01v8", "stopped", "recent", "vss", "vss", 0.42, 0.15),
    ("xidlep1", "pfet_01v8", "idlemid", "pae", "vdd", "vdd", 3, 0.2),
    ("xidlep2", "pfet_01v8", "idle", "stopped", "idlemid", "vdd", 3, 0.2),
    ("xidlen1", "nfet_01v8", "idle", "pae", "vss", "vss", 0.42, 0.15),
    ("xidlen2", "nfet_01v8", "idle", "stopped", "vss", "vss", 0.42, 0.15),
    ("xfreezep1", "pfet_01v8", "freezemid", "idle", "vdd", "vdd", 4, 0.2),
    ("xfreezep2", "pfet_01v8", "frozenb", "hold", "freezemid", "vdd", 4, 0.2),
    ("xfreezen1", "nfet_01v8", "frozenb", "idle", "vss", "vss", 1, 0.15),
    ("xfreezen2", "nfet_01v8", "frozenb", "hold", "vss", "vss", 0.42, 0.15),
    ("xfrozenp", "pfet_01v8", "frozen", "frozenb", "vdd", "vdd", 3, 0.2),
    ("xfrozenn", "nfet_01v8", "frozen", "frozenb", "vss", "vss", 1.5, 0.15),
    ("xampp", "ringamp", ["sump", "outp", "cmc", "frozen", "frozenb", "vdda", "vdd", "vss"], {}),
    ("xampn", "ringamp", ["sumn", "outn", "cmc", "frozen", "frozenb", "vdda", "vdd", "vss"], {}),
    ("xcmfb", "cmfb", ["outp", "outn", "vcm", "cmc", "ca", "cab", "cs", "csb", "hold", "holdb", "vdda", "vdd",
                       "vss"], {}),
    ("xcfp", "cap_mim_m3_1", "sump", "outp", UNIT, UNIT, 43),
    ("xcfn", "cap_mim_m3_1", "sumn", "outn", UNIT, UNIT, 43),
    ("xcxp", "cap_mim_m3_1", "sump", "vss", 17.17, 17.17, 1),
    ("xcoutp", "cap_mim_m3_1", "outp", "vss", 27.24, 27.24, 1),
    ("xcxn", "cap_mim_m3_1", "sumn", "vss", 17.17, 17.17, 1),
    ("xcoutn", "cap_mim_m3_1", "outn", "vss", 27.24, 27.24, 1),
    ("xcdp", "cap_mim_m3_1", "damplp", "damprp", UNIT, UNIT, 12),
    ("xdampsp", "nswitch", ["damplp", "sump", "pae", "vss"], {"w": 4}),
    ("xdampop", "tgate", ["damprp", "outp", "pa", "pab", "vdd", "vss"], {}),
    ("xdamplp", "nswitch", ["damplp", "vcm", "ps", "vss"], {}),
    ("xdamprp", "nswitch", ["damprp", "vcm", "ps", "vss"], {}),
    ("xcdn", "cap_mim_m3_1", "dampln", "damprn", UNIT, UNIT, 12),
    ("xdampsn", "nswitch", ["dampln", "sumn", "pae", "vss"], {"w": 4}),
    ("xdampon", "tgate", ["damprn", "outn", "pa", "pab", "vdd", "vss"], {}),
    ("xdampln", "nswitch", ["dampln", "vcm", "ps", "vss"], {}),
    ("xdamprn", "nswitch", ["damprn", "vcm", "ps", "vss"], {}),
    ("xb2p", "cap_mim_m3_1", "b2lp", "b2rp", UNIT, UNIT, 14),
    ("xsampleb2p", "tgate", ["v2p", "b2lp", "ps", "psb", "vdd", "vss"], {}),
    ("xbottomb2p", "nswitch", ["b2rp", "vcm", "pse", "vss"], {}),
    ("xtransferb2p", "nswitch", ["b2rp", "sump", "pae", "vss"], {"w": 4}),
    ("xb2n", "cap_mim_m3_1", "b2ln", "b2rn", UNIT, UNIT, 14),
    ("xsampleb2n", "tgate", ["v2n", "b2ln", "ps", "psb", "vdd", "vss"], {}),
    ("xbottomb2n", "nswitch", ["b2rn", "vcm", "pse", "vss"], {}),
    ("xtransferb2n", "nswitch", ["b2rn", "sumn", "pae", "vss"], {"w": 4}),
    ("xshortb2", "tgate", ["b2lp", "b2ln", "pa", "pab", "vdd", "vss"], {}),
    ("xparksump", "nswitch", ["sump", "vcm", "hold", "vss"], {"w": 1}),
    ("xparksumn", "nswitch", ["sumn", "vcm", "hold", "vss"], {"w": 1}),
    ("xparkoutp", "nswitch", ["outp", "vcm", "hold", "vss"], {"w": 1}),
    ("xparkoutn", "nswitch", ["outn", "vcm", "hold", "vss"], {"w": 1}),
    ("xparkdamplp", "nswitch", ["damplp", "vcm", "hold", "vss"], {"w": 1}),
    ("xparkdampln", "nswitch", ["dampln", "vcm", "hold", "vss"], {"w": 1}),
    ("xparkdamprp", "nswitch", ["damprp", "vcm", "hold", "vss"], {"w": 1}),
    ("xparkdamprn", "nswitch", ["damprn", "vcm", "hold", "vss"], {"w": 1}),
    ("xparkb2lp", "nswitch", ["b2lp", "vcm", "hold", "vss"], {"w": 1}),
    ("xparkb2ln", "nswitch", ["b2ln", "vcm", "hold", "vss"], {"w": 1}),
    ("xparkb2rp", "nswitch", ["b2rp", "vcm", "hold", "vss"], {"w": 1}),
    ("xparkb2rn", "nswitch", ["b2rn", "vcm", "hold", "vss"], {"w": 1}),
])

SUBCIRCUITS = {"nswitch": NSWITCH, "tgate": TGATE, "ringamp": RINGAMP, "cmfb": CMFB}

# PLACEMENT
# Rows of transistors from the bottom (next to the capacitors) up, each with its terminals facing a channel of
# metal2 tracks above ("up") or below ("down"). An "up" row and a "down" row above it face each other, so their
# common nets stay within two neighbouring channels. A pair is drawn mirrored about the axis, the first device to
# the left, listed from the axis outward. Single devices sit in the middle. The two ring amplifier rows take their
# devices from AMPLIFIER instead.
ROWS = [
    ("n", "down",
     [("xtransferb2p.xswitch", "xtransferb2n.xswitch"), ("xdampsp.xswitch", "xdampsn.xswitch"),
      ("xparksump.xswitch", "xparksumn.xswitch"), ("xparkb2rp.xswitch", "xparkb2rn.xswitch"),
      ("xbottomb2p.xswitch", "xbottomb2n.xswitch"), ("xparkdamplp.xswitch", "xparkdampln.xswitch"),
      ("xdamplp.xswitch", "xdampln.xswitch"), ("xdamprp.xswitch", "xdamprn.xswitch"),
      ("xparkdamprp.xswitch", "xparkdamprn.xswitch"), ("xdampop.xn", "xdampon.xn"),
      ("xparkoutp.xswitch", "xparkoutn.xswitch"), ("xparkb2lp.xswitch", "xparkb2ln.xswitch"),
      ("xsampleb2p.xn", "xsampleb2n.xn")],
     ["xshortb2.xn"]),
    ("p", "down", None, None),
    ("n", "up", None, None),
    ("p", "up",
     [("xsampleb2p.xp", "xsampleb2n.xp"), ("xdampop.xp", "xdampon.xp"), ("xcmfb.xsensep.xp", "xcmfb.xsensen.xp")],
     ["xrecentp", "xstoppedp", "xidlep1", "xidlep2", "xfreezep1", "xfreezep2", "xfrozenp",
      "xcmfb.xlate1p", "xcmfb.xlate2p", "xcmfb.xzero.xp", "xcmfb.xap", "xcmfb.xparkg.xp",
      "xcmfb.xclose.xp", "xcmfb.xrefresh.xp", "xcmfb.xparkl.xp", "xshortb2.xp"]),
    ("n", "down",
     [("xcmfb.xrefp.xswitch", "xcmfb.xrefn.xswitch"), ("xcmfb.xparkp.xswitch", "xcmfb.xparkn.xswitch"),
      ("xcmfb.xsensep.xn", "xcmfb.xsensen.xn")],
     ["xrecentn1", "xstoppedn", "xidlen1", "xidlen2", "xfreezen1", "xfreezen2", "xfrozenn",
      "xcmfb.xlate1n", "xcmfb.xlate2n", "xcmfb.xzero.xn", "xcmfb.xan", "xcmfb.xparkg.xn",
      "xcmfb.xclose.xn", "xcmfb.xrefresh.xn", "xcmfb.xparkl.xn", "xcmfb.xparkc.xswitch", "xrecentn2", "xrecentc"]),
]

# Ring amplifier half xampp, from the axis outward; xampn is its mirror image. Each column holds p devices in the
# row below a gap and n devices in the row above it. The terminals on the half's own nets face the gap and are
# joined there on local interconnect, and the ports face the channels on the far sides. A "~" turns a device,
# so that its gate faces the axis (a resistor: its second end faces the gap). A number is an empty gap (um) that
# keeps the resistors clear of the guard rings. The feedback resistor is folded between the columns and the axis.
AMPLIFIER = [
    ([], ["xtrip"]), 1.6, ([0.79, "xip1"], ["xcn1"]), (["~xip2"], ["~xin2"]), 1.6, ([], ["xdeadu", 0.8, "~xdeadl"]),
    1.6, (["xgatep.xp"], ["xgatep.xn"]), (["xgaten.xp"], ["xgaten.xn"]), (["xclampp"], ["xclampn"]),
    (["~xop"], ["~xon"]),
]
FINGERS = {"xcn1": 2}  # a tall device folded about a shared drain
FEEDBACK = "xfeedback"

# Capacitor array: columns from the axis outward, mirrored on the right with p and n exchanged. Each column holds
# one kind, its p units reached from the channel on its left and its n units from the channel on its right.
# Rows run upward; D is an inner dummy. The two branch columns sit side by side with opposite patterns, so the
# extra unit of each odd column moves the centroid of a branch half by 0.4 um only.
ARRAY = [
    ("xcfp", "xcfn", "pnpnpnp"), ("xb2p", "xb2n", "pnpnpnp"), ("xb2p", "xb2n", "npnpnpn"),
    ("xcfp", "xcfn", "pnnDppn"), ("xcdp", "xcdn", "pnnDppn"), ("xcfp", "xcfn", "pnnDppn"),
    ("xcfp", "xcfn", "pnnDppn"), ("xcdp", "xcdn", "pnnDppn"), ("xcfp", "xcfn", "pnnDppn"),
    ("xcfp", "xcfn", "pnnDppn"), ("xcfp", "xcfn", "pnnDppn"),
]

# Single capacitors beside the transistors: columns from the transistors outward, each stacked up from the bus
# region, on the left and on the right. The capacitors of SIDE_PAIRS are mirror images, wherever they stand.
SIDE_LEFT = [["xcxp"], ["xcoutp"]]
SIDE_RIGHT = [["xcxn", "xcmfb.xci", "xcmfb.xch"], ["xcoutn"]]
SIDE_PAIRS = [("xcxp", "xcxn"), ("xcoutp", "xcoutn"), ("xcmfb.xcsp", "xcmfb.xcsn")]

# Capacitors drawn above the top row, each on the riser of its top plate, so that the CMFB's own nets stay short
# and away from the clocks and the outputs. Their bottom plates meet on metal3 strips, vss above them and any
# other net below them.
ABOVE = ["xcmfb.xcsp", "xcmfb.xcsn", "xcmfb.xlatec"]

# Nets that hold charge between clock edges, and the edges and ramps kept away from them. Two empty track
# pitches or three empty riser pitches lie between a quiet net and a noisy one, as 1.2 um between the risers of
# virtual and pab still set the output common mode 70 mV high. frozen and frozenb keep one empty pitch between them,
# because their coupling doubles on every edge.
QUIET = {"cmc", "xcmfb.virtual", "xcmfb.plate", "sump", "sumn"}
NOISY = {"recent", "frozen", "frozenb", "pa", "pab", "pae", "paeb", "ps", "psb", "pse", "pseb", "ca", "cab", "cs",
         "csb", "idle", "stopped", "idlemid", "freezemid", "xcmfb.paln", "xcmfb.palate", "xcmfb.drive"}
APART = {frozenset(("frozen", "frozenb"))}

# The outputs float while the output stages are frozen, so clock risers keep the same distance from theirs.
HELD = {"outp", "outn"}

# Clock ports whose risers cross the tracks of the summing nodes. Each gets a mirrored pair of risers, so that its
# edges reach sump and sumn alike; a single riser put a differential kick of 0.25 mV on them at the fall of pse.
SPLIT = {"pa", "pae", "ps", "pse"}

# Nets labelled inside the cell so that benches can probe them.
PROBED = ["sump", "sumn"]

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13), "m4label": (71, 5), "m4pin": (71, 16),
}

# RULES (um)
SD = 0.29          # source and drain length, as ad = as = 0.29 w in the schematics
STUB = 0.26        # metal1 from a terminal up to its track
TRACK = 0.3        # metal2 track width
TRACK_PITCH = 0.5
RISER = 0.4        # metal4 riser width
RISER_PITCH = 0.8
BUS = 0.4          # metal3 bus width
BUS_PITCH = 0.7
CAPM_TO_M3 = 1.4   # capm to any metal3 of another plate (Magic 1.34, KLayout 1.2 between bottom plates)
CHANNEL = 3.0      # gap between unit columns: two metal4 tracks, two metal2 tracks and a shield
ROW_GAP = 1.6      # gap between unit rows, so that a plate is 1.34 from the next capm
LANE = 0.17        # local interconnect lane in the ring amplifier's gap
LANE_PITCH = 0.46  # two stubs that end on neighbouring lanes stay 0.14 apart
GAP_CLEAR = 0.64   # diffusion edge to the nearest lane, past the gate contacts
HEAD = 2.08        # res_high_po contact head
RES_SPACE = 0.21   # between two precision resistor bodies
BRIDGE = 1.75      # top of the feedback resistor above the tallest n device, over the bridge to its head
POWER = {"vdd", "vss", "vdda"}


def snap(value):
    return round(value / 0.005) * 0.005


# NETLIST

def flatten(subcircuit, nets, prefix, parameters, devices):
    ports, defaults, elements = subcircuit
    values = dict(defaults, **parameters)
    local = dict(zip(ports, nets))

    def net(name):
        return local.get(name, prefix + name)

    def value(item):
        return eval(item, {}, dict(values)) if isinstance(item, str) else item

    for element in elements:
        name = prefix + element[0]
        model = element[1]
        if model in SUBCIRCUITS:
            flatten(SUBCIRCUITS[model], [net(n) for n in element[2]], name + ".", element[3], devices)
        elif model == "cap_mim_m3_1":
            devices[name] = dict(model=model, top=net(element[2]), bottom=net(element[3]), w=element[4],
                                 l=element[5], units=element[6])
        elif model == "res_high_po":
            devices[name] = dict(model=model, a=net(element[2]), b=net(element[3]), w=element[5],
                                 l=value(element[6]))
        else:
            devices[name] = dict(model=model, d=net(element[2]), g=net(element[3]), s=net(element[4]),
                                 w=value(element[6]), l=value(element[7]))
    return devices


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("integrator_out")
        self.regions = {name: db.Region() for name in LAYERS}
        self.texts = []

    def box(self, layer, x1, y1, x2, y2):
        if x1 > x2:
            x1, x2 = x2, x1
        if y1 > y2:
            y1, y2 = y2, y1
        self.regions[layer].insert(db.Box(round(snap(x1) * 1000), round(snap(y1) * 1000),
                                          round(snap(x2) * 1000), round(snap(y2) * 1000)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.texts.append((layer, text, x, y))

    def write(self, path):
        for name, region in self.regions.items():
            layer = self.layout.layer(*LAYERS[name])
            self.top.shapes(layer).insert(region.merged())
        for layer, text, x, y in self.texts:
            index = self.layout.layer(*LAYERS[layer])
            self.top.shapes(index).insert(db.Text(text, round(snap(x) * 1000), round(snap(y) * 1000)))
        self.layout.write(path)


# DEVICES
# Each device is drawn in its own frame with its diffusion (or resistor body) from y = 0 up, the side away from
# its channel at y = 0. It returns its shapes, its slot width along the row and its terminals as
# (net, x, y, end, kind): a metal1 stub at x must cover y to end and runs on to its track or lane.

def mosfet(device, fingers=1, gate_out=False, short=()):
    w, l = device["w"] / fingers, device["l"]
    ptype = device["model"].startswith("pfet")
    pitch = SD + l
    length = fingers * pitch + SD
    shapes = [("diff", 0, 0, length, w)]

    # SOURCE AND DRAIN
    count = int((w - 0.12 - 0.17) / 0.34 + 1e-9) + 1
    first = (w - (2 * count - 1) * 0.17) / 2
    strip = (first - 0.085, first + (2 * count - 1) * 0.17 + 0.085)
    vias = int((strip[1] - strip[0] - 0.17) / 0.36 + 1e-9) + 1
    via_first = (strip[0] + strip[1]) / 2 - (vias - 1) * 0.18
    pins = []
    for finger in range(fingers + 1):
        x = finger * pitch + 0.145
        terminal = "d" if finger % 2 else "s"
        for index in range(count):
            y = first + 0.34 * index
            shapes.append(("licon", x - 0.085, y, x + 0.085, y + 0.17))
        shapes.append(("li", x - 0.085, strip[0], x + 0.085, strip[1]))
        # A terminal in short is contacted at its y = 0 end only, and local interconnect carries it along the
        # strip, which keeps metal1 from running beside the next strip.
        used = min(vias, 2) if terminal in short else vias
        for index in range(used):
            y = via_first + 0.36 * index
            shapes.append(("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085))
        pins.append((device[terminal], x, min(strip[0], via_first - 0.145) if used == vias else via_first - 0.145,
                     max(strip[1], via_first + (vias - 1) * 0.36 + 0.145) if used == vias else
                     via_first + (used - 1) * 0.36 + 0.145, "strip"))

    # GATE
    # The gate is contacted beyond the diffusion and taken out beside the source, so the gate stub never runs
    # along the drain, which would add Miller capacitance over its whole length. It is contacted on the far side
    # and its stub runs past the device, unless gate_out puts the contact on the channel side.
    centre = SD + l / 2
    gate = -0.255
    gate_shapes = [("poly", SD + finger * pitch, -0.2, SD + finger * pitch + l, w + 0.13) for finger in range(fingers)]
    gate_shapes += [
        ("poly", min(SD, centre - 0.135), -0.53, max(length - SD, centre + 0.135), -0.2),
        ("licon", centre - 0.085, -0.45, centre + 0.085, -0.28),
        ("npc", min(SD, centre - 0.185), -0.55, max(SD + l, centre + 0.185), -0.18),
        ("li", gate - 0.085, -0.45, centre + 0.165, -0.28),
        ("mcon", gate - 0.085, -0.45, gate + 0.085, -0.28),
    ]
    gate_pin = (device["g"], gate, -0.51, -0.22, "gate")
    if gate_out:
        gate_shapes = [(layer, x1, w - y2, x2, w - y1) for layer, x1, y1, x2, y2 in gate_shapes]
        gate_pin = (device["g"], gate, w + 0.22, w + 0.51, "gate")
    shapes += gate_shapes
    pins.append(gate_pin)
    return dict(shapes=shapes, pins=pins, width=length + 0.97, height=w, shift=0.4,
                diffusion=(0, length), group="lvt" if device["model"].endswith("lvt") else ("p" if ptype else "n"))


def resistor(device, turned=False, contacts=(6, 6)):
    """A res_high_po standing across the row, with one head at y = 0 and the other at the far end. contacts
    gives the number of mcons on each head, counted from its outer end."""
    w, body = device["w"], device["l"]
    length = body + 2 * HEAD
    ends = ("b", "a") if turned else ("a", "b")
    shapes = [("polyres", 0, HEAD, w, HEAD + body)]
    shapes += head(w / 2, 0, w, contacts[0]) + head(w / 2, length, w, contacts[1], up=False)
    shapes.append(("poly", 0, HEAD, w, HEAD + body))
    pins = [(device[ends[0]], w / 2, 0.03, 0.03 + max(contacts[0], 1) * 0.36 - 0.06, "head"),
            (device[ends[1]], w / 2, length - 0.03 - max(contacts[1], 1) * 0.36 + 0.06, length - 0.03, "far")]
    return dict(shapes=shapes, pins=pins, width=w + RES_SPACE, height=length, shift=0, diffusion=None, group="res")


def draw_device(device, name, local=None):
    """Draws a device, turned (x mirrored in its slot) where its name in the table starts with a "~". With
    local, the test for a ring amplifier's own nets, its gate is contacted on the channel side unless it is on
    such a net, and the terminals on such nets take few contacts."""
    turned = name.startswith("~")
    if device["model"] == "res_high_po":
        ends = [device[terminal] for terminal in (("b", "a") if turned else ("a", "b"))]
        return resistor(device, turned, (2 if local and local(ends[0]) else 6, 0 if local and local(ends[1]) else 6))
    drawing = mosfet(device, FINGERS.get(name.lstrip("~").split(".")[-1], 1), bool(local and not local(device["g"])),
                     {terminal for terminal in "sd" if local and local(device[terminal])})
    shift, width = drawing["shift"], drawing["width"]

    def x(value):
        return width - shift - value if turned else shift + value

    drawing["shapes"] = [(layer, min(x(x1), x(x2)), y1, max(x(x1), x(x2)), y2)
                         for layer, x1, y1, x2, y2 in drawing["shapes"]]
    drawing["pins"] = [(net, x(pin_x), y, end, kind) for net, pin_x, y, end, kind in drawing["pins"]]
    drawing["diffusion"] = tuple(sorted(x(value) for value in drawing["diffusion"]))
    return drawing


# TRANSISTOR ROWS

def inner(net):
    return net.startswith("xamp")


def place_rows(devices, gap):
    rows = []
    amplifier = place_amplifier(devices, gap)
    for kind, direction, pairs, centre in ROWS:
        if pairs is None:
            rows.append(dict(kind=kind, sign=1 if direction == "up" else -1, gap=True, placed=amplifier[kind],
                             height=max(drawing["height"] for _, _, _, drawing in amplifier[kind]
                                        if drawing["diffusion"]),
                             depth=max(drawing["height"] for _, _, _, drawing in amplifier[kind]),
                             feedback=amplifier["feedback"]))
            continue
        placed = []
        width = 0
        previous = None
        drawings = []
        for name in centre:
            drawing = draw_device(devices[name], name)
            if previous and previous != drawing["group"]:
                width += 0.4
            drawings.append((name, width, drawing))
            width += drawing["width"]
            previous = drawing["group"]
        start = -snap(width / 2) if centre else -0.6
        for name, x, drawing in drawings:
            placed.append((name, start + x, False, drawing))
        edge = start
        first = drawings[0][2]["group"] if drawings else None
        for left, right in pairs:
            drawing = draw_device(devices[left], left)
            mirror = draw_device(devices[right], right)
            if drawing["shapes"] != mirror["shapes"]:
                raise ValueError(f"{left} and {right} differ, so they cannot be mirrored")
            gap = 0.4 if first and first != drawing["group"] else 0
            edge = snap(edge - gap - drawing["width"])
            placed.append((left, edge, False, drawing))
            placed.append((right, edge, True, mirror))
            first = drawing["group"]
        height = max(drawing["height"] for _, _, _, drawing in placed)
        rows.append(dict(kind=kind, sign=1 if direction == "up" else -1, gap=False, placed=placed, height=height,
                         depth=height))
    return rows


def place_amplifier(devices, gap):
    """Places both halves of the ring amplifier by the columns of AMPLIFIER, the p devices of a column in the
    row below the gap and its n devices in the row above, each from the axis end of the column."""
    columns = []
    for column in AMPLIFIER:
        if not isinstance(column, tuple):
            columns.append(column)
            continue
        sides = {}
        for kind, names in zip("pn", column):
            drawings = []
            for name in names:
                if not isinstance(name, str):
                    drawings.append((None, [dict(width=name)] * 2))
                    continue
                pair = []
                for prefix in ("xampp.", "xampn."):
                    device = devices[prefix + name.lstrip("~")]
                    pair.append(draw_device(device, name, inner))
                if pair[0]["shapes"] != pair[1]["shapes"]:
                    raise ValueError(f"the two halves of {name} differ, so they cannot be mirrored")
                drawings.append((name, pair))
            sides[kind] = drawings
        columns.append(sides)

    # FEEDBACK RESISTOR
    # The fewest columns (an odd count) whose legs fit between the bottom of the p row's guard ring and the
    # bridge above the n row's ring.
    feedback = devices["xampp." + FEEDBACK]
    w, step = feedback["w"], pitch(feedback)
    heights = {kind: max(pair[0]["height"] for column in columns if isinstance(column, dict)
                         for name, pair in column[kind] if name and pair[0]["diffusion"]) for kind in "pn"}
    low = -heights["p"] - 1.49 + step + w / 2
    count = 1
    while feedback_length(feedback_path(0, 1, count, gap + heights["n"] + BRIDGE, 0, low, w), w) < feedback["l"]:
        count += 2
    start = -snap(w + (count - 1) * step + 0.8)

    placed = {"p": [], "n": [], "feedback": (start, count, w, [(1, feedback["a"]),
                                                               (-1, devices["xampn." + FEEDBACK]["a"])])}
    edge = start
    groups = {}
    for column in columns:
        if not isinstance(column, dict):
            edge = snap(edge - column)
            continue
        widths = {}
        for kind, drawings in column.items():
            named = [pair[0]["group"] for name, pair in drawings if name]
            widths[kind] = sum(pair[0]["width"] for _, pair in drawings)
            widths[kind] += 0.4 if named and groups.get(kind) not in (None, named[0]) else 0
            if named:
                groups[kind] = named[-1]
        for kind, drawings in column.items():
            x = edge - (widths[kind] - sum(pair[0]["width"] for _, pair in drawings))
            for name, (left, right) in drawings:
                x = snap(x - left["width"])
                if not name:
                    continue
                placed[kind].append(("xampp." + name.lstrip("~"), x, False, left))
                placed[kind].append(("xampn." + name.lstrip("~"), x, True, right))
        edge = snap(edge - max(widths.values()))
    return placed


def pitch(resistor):
    return resistor["w"] + RES_SPACE


def feedback_path(x0, x1, count, high, head, low, w=0.35):
    """Centre line of the folded feedback resistor: from the head whose upper end is at high on column 1, down
    and up over columns 1 to count (x1 onward), with its lower bends at low, then along the bottom to column 0
    at x0 and up to the head whose upper end is at head."""
    step = w + RES_SPACE
    xs = [x0] + [x1 + index * step for index in range(count)]
    points = [(xs[1], high - HEAD)]
    for index in range(1, count):
        y = low if index % 2 else high - w / 2
        points += [(xs[index], y), (xs[index + 1], y)]
    points += [(xs[count], low - step), (xs[0], low - step), (xs[0], head - HEAD)]
    return points


def feedback_length(points, w=0.35):
    """Length as Magic extracts it: the centre line, less half a width at every corner."""
    length = sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(points, points[1:]))
    return length - (len(points) - 2) * w / 2


def head(x, y, w, contacts, up=True):
    """Contact head of a res_high_po with its outer end at y and its body beyond y + HEAD (below y - HEAD unless
    up), with metal1 over the first contacts mcons from the outer end."""
    sign = 1 if up else -1
    slots = max(1, int((w - 0.33) / 0.36 + 0.5))
    shapes = [("poly", 0, 0, HEAD), ("li", 0, 0, HEAD + 0.08)]
    if contacts:
        shapes.append(("m1", 0.03, 0.03, contacts * 0.36 - 0.03 if contacts < 6 else HEAD + 0.055))
    for index in range(slots):
        shapes.append(("licon", (index - (slots - 1) / 2) * 0.36, 0.08, HEAD))
    shapes += [("mcon", 0, 0.1 + 0.36 * index, 0.27 + 0.36 * index) for index in range(contacts)]
    half = {"poly": w / 2, "li": w / 2, "m1": 0.125, "licon": 0.095, "mcon": 0.085}
    drawn = []
    for layer, *rest in shapes:
        centre = rest[0] if layer == "licon" else 0
        y1, y2 = rest[-2:]
        drawn.append((layer, x + centre - half[layer], min(y + sign * y1, y + sign * y2), x + centre + half[layer],
                      max(y + sign * y1, y + sign * y2)))
    return drawn


def draw_feedback(drawing, devices, rows, bases):
    """Draws the folded feedback resistor of each half, the bridge from its head to the far heads of the
    dead-zone pair, and the implant and marker areas over every resistor of the half."""
    low_row = [index for index, row in enumerate(rows) if row["gap"]][0]
    high_row = low_row + 1
    start, count = rows[low_row]["feedback"][:2]
    feedback = devices["xampp." + FEEDBACK]
    w = feedback["w"]
    step = pitch(feedback)
    resistors = [(x, drawn, row) for row in (low_row, high_row) for name, x, _, drawn in rows[row]["placed"]
                 if name.startswith("xampp.") and drawn["group"] == "res"]
    nearest = max(x for x, _, row in resistors if row == high_row)
    pair = [(x, drawn) for x, drawn, row in resistors if row == high_row and x < nearest]
    if {drawn["pins"][1][0] for _, drawn in pair} != {feedback["b"]}:
        raise ValueError("the far ends of the dead-zone pair are not the feedback resistor's second end")
    x0, x1 = nearest + w / 2, start + w / 2
    high = bases[high_row] + rows[high_row]["height"] + BRIDGE

    # FOLD
    # Head A stands below the gap under the trip resistor, head B above the n row. The lower bends are set so
    # that the length is exactly the schematic's.
    def path(low):
        return feedback_path(x0, x1, count, high, bases[low_row], low, w)

    low = bases[low_row] - rows[low_row]["height"] - 1.49 + step + w / 2
    slope = feedback_length(path(low - 1), w) - feedback_length(path(low), w)
    low = snap(low + (feedback_length(path(low), w) - feedback["l"]) / slope)
    points = path(low)
    if low - step > bases[low_row] - HEAD - w or abs(feedback_length(points, w) - feedback["l"]) > 0.05:
        raise ValueError("the feedback resistor does not fit its columns")
    shapes = head(x1, high, w, 0, up=False) + head(x0, bases[low_row], w, 2, up=False)
    last = len(points) - 2
    for index, ((xa, ya), (xb, yb)) in enumerate(zip(points, points[1:])):
        # Each straight piece is drawn w wide and reaches half a width past its corners.
        before, after = (0 if index == 0 else w / 2), (0 if index == last else w / 2)
        if xa == xb:
            box = (xa - w / 2, min(ya, yb) - (after if ya > yb else before), xa + w / 2,
                   max(ya, yb) + (before if ya > yb else after))
        else:
            box = (min(xa, xb) - (after if xa > xb else before), ya - w / 2,
                   max(xa, xb) + (before if xa > xb else after), ya + w / 2)
        shapes += [("poly",) + box, ("polyres",) + box]

    # BRIDGE AND IMPLANTS
    # Head B meets the far heads of the dead-zone pair on local interconnect above the n row's guard ring.
    # One area of implant and marker covers the feedback resistor with the trip resistor, and one the pair.
    tops = bases[high_row] + max(drawn["height"] for _, drawn in pair)
    lefts = [x for x, _ in pair]
    shapes += [("li", min(lefts), tops - 0.35, max(lefts) + w, high),
               ("li", min(lefts), high - 0.35, x1 + w / 2, high)]
    areas = [[x0 - w / 2 - 0.2, low - step - w / 2 - 0.2, x1 + w / 2 + (count - 1) * step + 0.2, high + 0.2]]
    for x, drawn, row in sorted(resistors, key=lambda item: item[0]):
        box = [x - 0.2, bases[row] - 0.2, x + drawn["width"] - RES_SPACE + 0.2, bases[row] + drawn["height"] + 0.2]
        if rows[row]["sign"] < 0:
            box[1], box[3] = bases[row] - drawn["height"] - 0.2, bases[row] + 0.2
        area = next((area for area in areas if box[0] < area[2] + 1 and area[0] < box[2] + 1), None)
        if area:
            area[:] = [min(area[0], box[0]), min(area[1], box[1]), max(area[2], box[2]), max(area[3], box[3])]
        else:
            areas.append(box)
    shapes += [(layer,) + tuple(area) for area in areas for layer in ("rpm", "psdm", "npc")]
    for side in (1, -1):
        for layer, xa, ya, xb, yb in shapes:
            drawing.box(layer, side * xa, ya, side * xb, yb)


def place(x0, mirrored, x):
    return -(x0 + x) if mirrored else x0 + x


def draw_rows(drawing, rows, bases, channels, gap):
    """Draws the rows, flipped where they face down, and returns every terminal as
    (channel, net, x, y, direction of its stub, end of the strip that the stub must cover)."""
    pins = []
    well = None
    for index, (row, base, channel) in enumerate(zip(rows, bases, channels)):
        sign = row["sign"]
        tie = "vdd" if row["kind"] == "p" else "vss"
        left, right = 1e9, -1e9
        extents = {False: [], True: []}
        straps = []
        for name, x0, mirrored, device in row["placed"]:
            # A device meets the gap of the ring amplifier rows and the channel side of the others, so that the
            # stubs of the short devices are short too.
            lift = 0 if row["gap"] else row["height"] - device["height"]
            for layer, x1, y1, x2, y2 in device["shapes"]:
                a, b = place(x0, mirrored, x1), place(x0, mirrored, x2)
                drawing.box(layer, a, base + sign * (y1 + lift), b, base + sign * (y2 + lift))
                if device["diffusion"]:
                    left, right = min(left, a, b), max(right, a, b)
                extents[mirrored].append((min(a, b), max(a, b), device["diffusion"] is None))
            for net, x, y, end, kind in device["pins"]:
                x, y, end = place(x0, mirrored, x), base + sign * (y + lift), base + sign * (end + lift)
                if row["gap"] and inner(net):
                    if kind != "far":
                        pins.append((gap, net, x, end, -sign, y))
                elif net == tie and kind == "strip":
                    # A source on the ring's own net is strapped to the ring, which keeps its stub out of the
                    # channel: to the far side in the plain rows, away from the drain beside it.
                    straps.append((x, y, end))
                else:
                    pins.append((channel, net, x, y, sign, end))
        if row["gap"] and sign < 0:
            # Head A of the feedback resistor, under the resistor of the n row nearest the axis
            _, _, w, nets = row["feedback"]
            x = max(x0 for name, x0, mirrored, device in rows[index + 1]["placed"]
                    if device["group"] == "res" and not mirrored) + w / 2
            for side, net in nets:
                pins.append((gap, net, side * x, base - 0.69, 1, base - 0.03))

        # IMPLANTS
        # One implant (and one lvtn) spans each run of neighbouring devices that need it, so no gap between
        # them is narrower than the 0.38 um the layers allow.
        runs = []
        for name, x0, mirrored, device in sorted(row["placed"], key=lambda item: place(item[1], item[2], 0)):
            if row["gap"] and mirrored and runs and runs[-1] and runs[-1][0] < 0:
                runs.append(None)
            if device["diffusion"] is None:
                runs.append(None)
                continue
            a, b = (place(x0, mirrored, x) for x in device["diffusion"])
            lift = 0 if row["gap"] else row["height"] - device["height"]
            runs.append((min(a, b), max(a, b), lift, lift + device["height"], device["group"]))
        implant = "psdm" if row["kind"] == "p" else "nsdm"
        for layer, margin, member in ((implant, 0.125, lambda group: True),
                                      ("lvtn", 0.18, lambda group: group == "lvt")):
            current = None
            for run in runs + [None]:
                if run and member(run[4]):
                    current = run if current is None else (current[0], run[1], min(current[2], run[2]),
                                                           max(current[3], run[3]), "")
                    continue
                if current:
                    drawing.box(layer, current[0] - margin, base + sign * (current[2] - margin), current[1] + margin,
                                base + sign * (current[3] + margin))
                current = None

        # GUARD RING
        # A ring of tap around every row ties the substrate (vss) or the n-well (vdd) and guards the row. Each half
        # of the ring amplifier has a ring of its own, open on the gap, with the resistors outside it.
        groups = [(left, right)]
        if row["gap"]:
            groups = []
            for spans in extents.values():
                # A resistor between two devices splits the ring, so that it stays out of the n-well.
                for a, b, resistor in sorted(spans) + [(0, 0, True)]:
                    if resistor:
                        groups.append(None)
                    elif groups and groups[-1]:
                        groups[-1] = (min(groups[-1][0], a), max(groups[-1][1], b))
                    else:
                        groups.append((a, b))
            groups = [group for group in groups if group]
        for left, right in groups:
            box = ring(drawing, row, base, channel, left, right,
                       [strap for strap in straps if left <= strap[0] <= right], pins)
        if row["kind"] == "p" and not row["gap"]:
            if well:
                # Two n-well rows next to each other are joined, as they are closer than 1.27 um.
                drawing.box("nwell", max(box[0], well[0]), well[3], min(box[2], well[2]), box[1])
            well = box
        else:
            well = None
        row["extent"] = (min(box[0], -box[2]), max(box[2], -box[0]))
    return pins


def ring(drawing, row, base, channel, left, right, straps, pins):
    """Guard ring around left to right, with the straps of the sources on its net; returns its n-well or outline."""
    sign = row["sign"]
    tie = "vdd" if row["kind"] == "p" else "vss"
    # The far side of a plain row and the channel side of a ring amplifier row hold the gate contacts.
    low, high = sorted((base - sign * (0.3 if row["gap"] else 0.9), base + sign * (row["height"] + (0.9 if row["gap"] else 0.5))))
    inside = (left - 0.5, low, right + 0.5, high)
    outer = (inside[0] - 0.41, inside[1] - 0.41, inside[2] + 0.41, inside[3] + 0.41)
    implant = "nsdm" if row["kind"] == "p" else "psdm"
    sides = [(outer[0], inside[1], inside[0], inside[3]), (inside[2], inside[1], outer[2], inside[3])]
    for bottom in (True, False):
        if not row["gap"] or (sign > 0) != bottom:
            sides.append((outer[0], outer[1], outer[2], inside[1]) if bottom else
                         (outer[0], inside[3], outer[2], outer[3]))
    for x1, y1, x2, y2 in sides:
        drawing.box("tap", x1, y1, x2, y2)
        drawing.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        centre_x, centre_y = (x1 + x2) / 2, (y1 + y2) / 2
        if x2 - x1 > y2 - y1:
            drawing.box("li", x1 + 0.1, centre_y - 0.125, x2 - 0.1, centre_y + 0.125)
            count = int((x2 - x1 - 0.6) / 0.5)
            for step in range(count + 1):
                drawing.square("licon", centre_x + (step - count / 2) * 0.5, centre_y, 0.17)
        else:
            drawing.box("li", centre_x - 0.125, y1 - 0.1, centre_x + 0.125, y2 + 0.1)
            count = int((y2 - y1 - 0.6) / 0.5)
            for step in range(count + 1):
                drawing.square("licon", centre_x, centre_y + (step - count / 2) * 0.5, 0.17)
    box = [outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18]
    if row["kind"] == "p":
        if row["gap"]:
            box[1 if sign > 0 else 3] = inside[1 if sign > 0 else 3] - sign * 0.18
        drawing.box("nwell", *box)
    side = (inside[3] + outer[3]) / 2 if sign > 0 else (inside[1] + outer[1]) / 2
    far = (inside[1] + outer[1]) / 2 if sign > 0 else (inside[3] + outer[3]) / 2
    for x, y, end in straps:
        target = side if row["gap"] else far
        drawing.box("m1", x - STUB / 2, y if row["gap"] else end, x + STUB / 2,
                    target + (sign if row["gap"] else -sign) * 0.145)
        drawing.square("mcon", x, target, 0.17)
    for x in (inside[0] - 0.205, inside[2] + 0.205):
        drawing.square("mcon", x, side, 0.17)
        pins.append((channel, tie, x, side - sign * 0.145, sign, side + sign * 0.145))
    return box


def row_channels(rows):
    """The channel that each row faces, counted from the bottom, the gap of the ring amplifier rows and the
    number of channels."""
    channels = []
    for row in rows:
        channels.append((channels[-1] if channels else -1) + (2 if row["gap"] and row["sign"] > 0 else 1))
    gap = [channel for channel, row in zip(channels, rows) if row["gap"]][0] + 1
    return channels, gap, channels[-1] + 1


def row_span(row):
    """Below and above the base, rings, n-well and resistors included."""
    if row["gap"]:
        outside = max(row["height"] + 0.9 + 0.41 + 0.18, row["depth"] + 0.2) + 0.3
        return (outside, 0) if row["sign"] < 0 else (0, outside)
    inside, outside = 0.9 + 0.41 + 0.18 + 0.3, row["height"] + 0.5 + 0.41 + 0.18 + 0.3
    return (inside, outside) if row["sign"] > 0 else (outside, inside)


def gap_height(lanes):
    return 2 * GAP_CLEAR + max(lanes * LANE_PITCH - (LANE_PITCH - LANE), 0)


# CAPACITORS

def mim(drawing, x, y, w):
    """A cap_mim_m3_1 of w by w with its lower left corner at (x, y). The top plate is reached by one small
    metal4 patch on a cluster of via3 at its centre. Returns that centre."""
    # Magic counts metal4 over the capm as coupling to the plate below, which the capm in fact shields, so the
    # patch is kept small. Every unit has the same patch, so the ratios stay exact.
    drawing.box("capm", x, y, x + w, y + w)
    drawing.box("m3", x - 0.14, y - 0.14, x + w + 0.14, y + w + 0.14)
    centre_x, centre_y = x + w / 2, y + w / 2
    for dx in (-0.2, 0.2):
        for dy in (-0.2, 0.2):
            drawing.square("via3", centre_x + dx, centre_y + dy, 0.2)
    drawing.box("m4", centre_x - 0.365, centre_y - 0.365, centre_x + 0.365, centre_y + 0.365)
    return centre_x, centre_y


def array_columns():
    """Left edges of the unit columns, ring columns included, and each column's devices and rows."""
    count = 2 * len(ARRAY) + 2
    pitch = UNIT + CHANNEL
    lefts = [snap((index - count // 2) * pitch + CHANNEL / 2) for index in range(count)]
    columns = [None] * count
    swap = str.maketrans("pn", "np")
    for index, (p_device, n_device, pattern) in enumerate(ARRAY):
        columns[count // 2 - 1 - index] = (p_device, n_device, pattern)
        columns[count // 2 + index] = (p_device, n_device, pattern.translate(swap))
    return lefts, columns


def draw_array(drawing, devices, y0):
    """Draws the array with its dummy ring and returns its vertical tracks: (net, x, layer, y from)."""
    lefts, columns = array_columns()
    rows = len(ARRAY[0][2]) + 2
    pitch_y = UNIT + ROW_GAP
    bottoms = [y0 + index * pitch_y for index in range(rows)]
    tracks = []
    units = {}

    # ACTIVE UNITS
    # A p unit is reached from the channel on its left (metal4 to the top plate, metal2 to the plate), an n unit
    # from the channel on its right. Grounded metal2 and metal4 shields run down the middle of every channel, so
    # the tracks of neighbouring columns couple to vss rather than to each other.
    for column, left in enumerate(lefts):
        if columns[column] is None:
            continue
        p_device, n_device, pattern = columns[column]
        for row, kind in enumerate(pattern, start=1):
            bottom = bottoms[row]
            centre_x, centre_y = mim(drawing, left, bottom, UNIT)
            if kind == "D":
                # Inner dummy: its plate joins the unit below and its top plate is tied to that plate.
                drawing.box("m3", left - 0.14, bottom - ROW_GAP, left + UNIT + 0.14, bottom)
                drawing.square("via3", centre_x, bottom - ROW_GAP / 2, 0.2)
                drawing.box("m4", centre_x - 0.165, bottom - ROW_GAP / 2 - 0.165, centre_x + 0.165, centre_y)
                continue
            device = p_device if kind == "p" else n_device
            units[device] = units.get(device, 0) + 1
            side = -1 if kind == "p" else 1
            edge = left if kind == "p" else left + UNIT
            plate_y = bottom + 0.3 * UNIT
            drawing.box("m4", edge + side * 0.7, centre_y - 0.2, centre_x, centre_y + 0.2)
            drawing.box("m3", edge + side * 0.52, plate_y - 0.2, edge, plate_y + 0.2)
            drawing.box("via2", edge + side * 0.42, plate_y - 0.1, edge + side * 0.22, plate_y + 0.1)
            drawing.box("m2", edge + side * 1.1, plate_y - 0.15, edge, plate_y + 0.15)
        for kind, device in (("p", p_device), ("n", n_device)):
            side = -1 if kind == "p" else 1
            edge = left if kind == "p" else left + UNIT
            tracks.append((devices[device]["top"], edge + side * 0.5, "m4", bottoms[1]))
            tracks.append((devices[device]["bottom"], edge + side * 0.95, "m2", bottoms[1]))
        for layer in ("m2", "m4"):
            tracks.append(("vss", left + UNIT + CHANNEL / 2, layer, bottoms[1]))
    for layer in ("m2", "m4"):
        tracks.append(("vss", lefts[1] - CHANNEL / 2, layer, bottoms[1]))
    for device, count in units.items():
        if count != devices[device]["units"]:
            raise ValueError(f"{device} has {count} units in the array and {devices[device]['units']} in the table")

    # DUMMY RING
    # Every dummy is tied to vss through one metal3 frame, which its top plate reaches by a via3 outside the
    # capm on the side away from the array.
    last = lefts[-1] + UNIT
    drawing.box("m3", lefts[0] - 0.8, bottoms[0] - 0.8, last + 0.8, bottoms[0] + UNIT + 0.14)
    drawing.box("m3", lefts[0] - 0.8, bottoms[-1] - 0.14, last + 0.8, bottoms[-1] + UNIT + 0.8)
    drawing.box("m3", lefts[0] - 0.8, bottoms[0], lefts[0] + UNIT + 0.14, bottoms[-1] + UNIT)
    drawing.box("m3", lefts[-1] - 0.14, bottoms[0], last + 0.8, bottoms[-1] + UNIT)
    for column, left in enumerate(lefts):
        for row, bottom in enumerate(bottoms):
            ring_column = column in (0, len(lefts) - 1)
            if not ring_column and 0 < row < rows - 1:
                continue
            centre_x, centre_y = mim(drawing, left, bottom, UNIT)
            if ring_column:
                x = left - 0.5 if column == 0 else left + UNIT + 0.5
                drawing.square("via3", x, centre_y, 0.2)
                drawing.box("m4", x, centre_y - 0.165, centre_x, centre_y + 0.165)
                drawing.box("m4", x - 0.165, centre_y - 0.165, x + 0.165, centre_y + 0.165)
            else:
                y = bottom - 0.5 if row == 0 else bottom + UNIT + 0.5
                drawing.square("via3", centre_x, y, 0.2)
                drawing.box("m4", centre_x - 0.165, y, centre_x + 0.165, centre_y)
                drawing.box("m4", centre_x - 0.165, y - 0.165, centre_x + 0.165, y + 0.165)
    for left in (lefts[0] + 0.6, lefts[-1] + UNIT - 0.6):
        drawing.square("via2", left, bottoms[-1] + UNIT + 0.45, 0.2)
        tracks.append(("vss", left, "m2", bottoms[-1] + UNIT + 0.25))
    top = bottoms[-1] + UNIT + 0.8
    return tracks, top, (lefts[0] - 0.8, last + 0.8), lefts


def draw_side(drawing, devices, names, inner, y0, straps, sign):
    """Single capacitors stacked upward from y0 with their plates left of x = inner (mirrored for sign -1),
    each reached by a metal4 and a metal2 strap. Returns the straps: (net, x, layer, y to)."""
    ends = []
    y = y0
    for index, name in enumerate(names):
        device = devices[name]
        w = device["w"]
        top_x, bottom_x = straps[2 * index], straps[2 * index + 1]
        centre_x, centre_y = mim(drawing, min(sign * (inner - w), sign * inner), y, w)
        for layer, x1, y1, x2, y2 in [
            ("m4", inner - w / 2, centre_y - 0.2, top_x + 0.2, centre_y + 0.2),
            ("m3", inner, y + 0.28, inner + 0.52, y + 0.68),
            ("via2", inner + 0.22, y + 0.38, inner + 0.42, y + 0.58),
            ("m2", inner, y + 0.33, bottom_x + 0.15, y + 0.63),
        ]:
            drawing.box(layer, sign * x1, y1, sign * x2, y2)
        ends.append((device["top"], sign * top_x, "m4", centre_y + 0.2))
        ends.append((device["bottom"], sign * bottom_x, "m2", y + 0.63))
        y += w + 0.14 + CAPM_TO_M3 + 0.3
    return ends, y


# ROUTING
# Every terminal leaves its row on metal1 to a metal2 track of its net in the channel that the row faces, or, on
# a ring amplifier's own net, to a local interconnect lane in the gap between its two rows. A net in more than
# one channel, on a capacitor or at a port has a metal4 riser that joins its tracks, its metal3 bus below the
# transistors and, for a port, the top edge of the cell.

def apart(a, b, quiet=QUIET):
    """Empty track pitches needed between a and b."""
    if (a in quiet and b in NOISY) or (a in NOISY and b in quiet):
        return 2
    return 1 if frozenset((a, b)) in APART else 0


def mirror_nets(devices, rows):
    nets = {}
    pairs = [(left[0], right[0]) for row in rows for left, right in zip(row["placed"], row["placed"][1:])
             if not left[2] and right[2] and left[1] == right[1]]
    pairs += SIDE_PAIRS + [(p, n) for p, n, _ in ARRAY] + [("xampp." + FEEDBACK, "xampn." + FEEDBACK)]
    for left, right in pairs:
        for terminal in ("d", "g", "s", "a", "b", "top", "bottom"):
            if terminal in devices[left]:
                one, other = devices[left][terminal], devices[right][terminal]
                for a, b in ((one, other), (other, one)):
                    if nets.setdefault(a, b) != b:
                        raise ValueError(f"net {a} mirrors to both {nets[a]} and {b}")
    return nets


def allowed(x, lefts, width):
    """A vertical from above may reach the bus region over a unit column, not over a channel."""
    if x < lefts[0] - 1.2 or x > lefts[-1] + UNIT + 1.2:
        return True
    return any(left + 0.25 + width / 2 <= x <= left + UNIT - 0.25 - width / 2 for left in lefts)


def choose_risers(pins, bus_nets, mirror, lefts, channels, above=(), reach=()):
    """x of every riser, with the range of channels it spans (-1: the bus region, channels: the top edge). The
    nets of above rise to a capacitor above the top row, and other risers keep clear of it there. The nets of
    reach rise above the top row too."""
    by_net = {}
    for channel, net, x, _, _, _ in pins:
        by_net.setdefault(net, []).append((channel, x))
    wanted = {}
    for net, places in by_net.items():
        used = {channel for channel, _ in places}
        if len(used) > 1 or net in bus_nets or net in INTEGRATOR_OUT[0] or net in PROBED:
            low = -1 if net in bus_nets else min(used)
            high = channels if net in INTEGRATOR_OUT[0] or net in above or net in reach else max(used)
            wanted[net] = (low, high, statistics.median(x for _, x in places))
    risers = {}
    taken = []

    def free(x, low, high, net=""):
        if low < 0 and not allowed(x, lefts, RISER):
            return False
        return all(abs(x - other) > (2 * apart(net, owner, QUIET | HELD) or 1) * RISER_PITCH - 0.01 or high < a
                   or b < low
                   for other, a, b, owner in taken)

    candidates = sorted((0.4 + 0.8 * step) * side for step in range(200) for side in (-1, 1))
    for net in sorted(wanted, key=lambda net: (net not in POWER, net not in above, wanted[net][0] - wanted[net][1],
                                               net)):
        if net in risers:
            continue
        low, high, target = wanted[net]
        partner = mirror.get(net, net)
        clear = [0]
        if net in POWER:
            targets = [-abs(target) - 4, abs(target) + 4]
        elif net in above:
            targets, clear = [target], [-1.6, -0.8, 0, 0.8, 1.6]
        elif partner != net:
            targets = [target]
        else:
            targets = [0]
        split = net in SPLIT
        for target in targets:
            for x in sorted(candidates, key=lambda x: (abs(x - target), x)):
                if (partner != net and (x > 0) != (target > 0)) or (split and x > 0):
                    continue
                mirrored = -x if partner != net or split else x
                if all(free(x + dx, high, high) and free(mirrored + dx, high, high) for dx in clear) and \
                        free(x, low, high, net) and free(mirrored, low, high, partner):
                    taken += [(centre + dx, high, high, "") for dx in clear for centre in {x, mirrored}]
                    taken.append((x, low, high, net))
                    risers.setdefault(net, []).append((x, low, high))
                    if partner != net or split:
                        taken.append((mirrored, low, high, partner))
                        risers.setdefault(partner, []).append((mirrored, low, high))
                    break
            else:
                raise ValueError(f"no room for a riser of {net}")
    return risers


def assign_tracks(intervals, mirror, slots, outer=(), above=(), separate=True):
    """Greedy tracks for {net: (left, right)}, a mirrored pair on one track. Returns {net: track} and the count.
    Short nets come first and get the tracks nearest the row, which keeps the stubs of local nets short. The
    nets of outer come last, on the far side, where they meet the channel that faces this one. Each (a, b) of
    above puts net a on a higher track than net b, so that their stubs from above and below do not meet. With
    separate, nets that must stay apart never take neighbouring tracks where they overlap."""
    tracks, used = {}, []
    floor = None
    below = {}
    for a, b in above:
        below.setdefault(a, set()).add(b)
    pending = sorted(intervals, key=lambda net: (net in outer, net in POWER, intervals[net][1] - intervals[net][0],
                                                 net))
    while pending:
        for net in pending:
            group = [net]
            partner = mirror.get(net, net)
            if (partner != net and partner in intervals and partner not in tracks
                    and net not in below.get(partner, ()) and partner not in below.get(net, ())
                    and (intervals[net][1] + 0.3 < intervals[partner][0]
                         or intervals[partner][1] + 0.3 < intervals[net][0])):
                group.append(partner)
            lower = set().union(*(below.get(member, set()) for member in group))
            if all(other in tracks for other in lower):
                break
        else:
            raise ValueError(f"the stubs of {', '.join(pending)} cross in both orders")
        if net in outer and floor is None:
            floor = len(used)
        index = max([floor if net in outer else 0] + [tracks[other] + slots(other) for other in lower])
        while True:
            span = range(index, index + slots(net))
            if all(all(intervals[member][1] + 0.3 < a or b + 0.3 < intervals[member][0]
                       for member in group for a, b, _ in used[slot]) for slot in span if slot < len(used)) and \
                    all(all(not separate or apart(member, other) < distance or intervals[member][1] + 0.3 < a
                            or b + 0.3 < intervals[member][0] for member in group for a, b, other in used[slot])
                        for distance in (1, 2) for slot in (index - distance, index + slots(net) - 1 + distance)
                        if 0 <= slot < len(used)):
                break
            index += 1
        for slot in span:
            while len(used) <= slot:
                used.append([])
            used[slot] += [intervals[member] + (member,) for member in group]
        for member in group:
            tracks[member] = index
        pending = [other for other in pending if other not in tracks]
    return tracks, len(used)


# CELL

def build(path):
    devices = flatten(INTEGRATOR_OUT, INTEGRATOR_OUT[0], "", {}, {})
    rows = place_rows(devices, 2 * GAP_CLEAR)
    lefts, columns = array_columns()
    in_rows = [name for row in rows for name, _, _, _ in row["placed"]]
    placed = in_rows + ["xampp." + FEEDBACK, "xampn." + FEEDBACK]
    placed += [name for column in columns if column for name in column[:2]]
    placed += [name for side in SIDE_LEFT + SIDE_RIGHT for name in side] + ABOVE
    missing = sorted(set(devices) - set(placed))
    repeated = sorted({name for name in in_rows if in_rows.count(name) > 1})
    if missing or repeated:
        raise ValueError(f"no place for {missing}, two places for {repeated}")
    mirror = mirror_nets(devices, rows)
    channels, gap, channel_count = row_channels(rows)
    owner = dict(zip(channels, rows))
    capacitors = [name for name, device in devices.items() if device["model"] == "cap_mim_m3_1" and name not in ABOVE]
    bus_nets = {devices[name][plate] for name in capacitors for plate in ("top", "bottom")}

    # TRACKS
    # The gap of the ring amplifier needs its lanes counted before the feedback resistor can be folded to fit
    # it, so the rows are placed a second time.
    slots = lambda net: 2 if net in POWER else 1
    for attempt in range(2):
        if attempt:
            rows = place_rows(devices, gap_height(channel_tracks[gap][2]))
        pins = draw_rows(Drawing(), rows, [0] * len(rows), channels, gap)
        risers = choose_risers(pins, bus_nets, mirror, lefts, channel_count, {devices[name]["top"] for name in ABOVE},
                               {devices[name]["bottom"] for name in ABOVE} - POWER)
        channel_tracks = []
        for channel in range(channel_count):
            spans = {}
            for index, net, x, _, _, _ in pins:
                if index == channel:
                    spans.setdefault(net, []).append(x)
            for net in spans:
                spans[net] += [x for x, low, high in risers.get(net, []) if low <= channel <= high]
            intervals = {net: (min(xs) - 0.3, max(xs) + 0.3) for net, xs in spans.items()}
            facing = channel + owner[channel]["sign"] if channel in owner else None
            shared = ({net for index, net, _, _, _, _ in pins if index == facing} if facing in owner
                      and owner[facing]["sign"] == -owner[channel]["sign"] else set())
            # A stub from above and one from below at nearly the same x must not meet.
            stubs = [pin for pin in pins if pin[0] == channel]
            above = {(a[1], b[1]) for a in stubs for b in stubs
                     if a[4] < 0 < b[4] and a[1] != b[1] and abs(a[2] - b[2]) < STUB + 0.15}
            tracks, count = assign_tracks(intervals, mirror, lambda net: 1 if channel == gap else slots(net),
                                          shared & set(intervals), above, channel != gap)
            channel_tracks.append((intervals, tracks, count))

    # SIDE CAPACITORS, HORIZONTALLY
    # Each column has its straps on the side toward the transistors, where they may reach the bus region.
    block = max(max(abs(x) for x in row["extent"]) for row in rows) + 0.5
    block = max([block] + [abs(x) + 0.5 for net in risers for x, _, _ in risers[net]])
    columns = []
    edge = -block
    for left, right in zip(SIDE_LEFT, SIDE_RIGHT):
        straps = []
        x = edge - 1.2
        while len(straps) < 2 * max(len(left), len(right)):
            if allowed(x, lefts, 0.4) and abs(x - lefts[0] - 0.6) > 1.2:
                straps.append(snap(x))
            x -= 0.8
        straps.reverse()
        inner = straps[0] - 1.0
        columns.append((left, right, inner, straps))
        edge = inner - max(devices[name]["w"] for name in left + right) - 1.4

    # VERTICAL LAYOUT
    # Below the transistors runs one metal3 bus for every net that reaches a capacitor, each between two
    # grounded shields, as the lines run the width of the array.
    drawing = Drawing()
    array_tracks, array_top, _, _ = draw_array(drawing, devices, 0.8)
    below = [(net, x, layer) for net, x, layer, _ in array_tracks]
    above = [(net, x, "m4") for net in risers for x, low, _ in risers[net] if low < 0]
    for left, right, _, straps in columns:
        for names, sign in ((left, 1), (right, -1)):
            for index, name in enumerate(names):
                above.append((devices[name]["top"], sign * straps[2 * index], "m4"))
                above.append((devices[name]["bottom"], sign * straps[2 * index + 1], "m2"))
    spans = {}
    for net, x, _ in below + above:
        if net != "vss":
            spans.setdefault(net, []).append(x)
    buses, bus_count = assign_tracks({net: (min(xs) - 0.4, max(xs) + 0.4) for net, xs in spans.items()}, mirror,
                                     lambda net: 1, separate=False)
    bus_base = array_top + 0.8
    shields = [bus_base + 2 * index * BUS_PITCH + BUS / 2 for index in range(bus_count + 1)]
    bus_y = {net: bus_base + (2 * index + 1) * BUS_PITCH + BUS / 2 for net, index in buses.items()}
    bus_top = shields[-1] + BUS / 2
    reach = {("vss", "below"): shields[0], ("vss", "above"): shields[-1]}

    # Tracks may run over the rows themselves, as the devices use no metal2, which keeps the stubs short. The
    # channels of the ring amplifier rows lie beyond their rings, off the devices, and the two rows face each other
    # across the gap.
    bases, channel_bottoms = [], [None] * channel_count
    y = bus_top + 1.0
    top_edge = y
    for row, channel in zip(rows, channels):
        under, over = row_span(row)
        height = channel_tracks[channel][2] * TRACK_PITCH
        if row["gap"] and row["sign"] < 0:
            channel_bottoms[channel] = y
            base = y + height + 0.3 + under
            channel_bottoms[gap] = base + GAP_CLEAR
        elif row["gap"]:
            base = bases[-1] + gap_height(channel_tracks[gap][2])
            channel_bottoms[channel] = base + over
        elif row["sign"] > 0:
            base = y + under
            channel_bottoms[channel] = base + 0.3
        else:
            base = max(y + under, y + height + 0.3)
            channel_bottoms[channel] = base - 0.3 - height
        bases.append(base)
        y = base + over
        if row["sign"] > 0:
            y = max(y, channel_bottoms[channel] + height + 0.3)
        top_edge = max(top_edge, y)
    # Above the top row: a strip for the bottom plates on signal nets, the capacitors, then a vss strip.
    tops = {devices[name]["top"]: name for name in ABOVE}
    strips = {}
    strip_low = top_edge + 0.4
    capacitor_low = strip_low + 0.2 + CAPM_TO_M3 - 0.14
    capacitor_high = capacitor_low + max(devices[name]["w"] for name in ABOVE) + 0.28
    strip_high = capacitor_high - 0.14 + CAPM_TO_M3 + 0.2
    top_edge = strip_high + 1.0

    # DRAWING
    pins = draw_rows(drawing, rows, bases, channels, gap)
    draw_feedback(drawing, devices, rows, bases)
    centres = {}
    for channel, (intervals, tracks, count) in enumerate(channel_tracks):
        for net, (left, right) in intervals.items():
            if channel == gap:
                bottom = channel_bottoms[channel] + tracks[net] * LANE_PITCH
                drawing.box("li", left, bottom, right, bottom + LANE)
                centres[(channel, net)] = bottom + LANE / 2
                continue
            index = tracks[net] if owner[channel]["sign"] > 0 else count - tracks[net] - slots(net)
            bottom = channel_bottoms[channel] + index * TRACK_PITCH
            height = TRACK + (slots(net) - 1) * TRACK_PITCH
            drawing.box("m2", left, bottom, right, bottom + height)
            centres[(channel, net)] = bottom + height / 2
    placed = []
    for channel, net, x, y, sign, end in pins:
        centre = centres[(channel, net)]
        low, high = min(y, end, centre - 0.16), max(y, end, centre + 0.16)
        drawing.box("m1", x - STUB / 2, min(low, high - 0.4), x + STUB / 2, high)
        near = [other for other in placed if other[:2] == (channel, net) and abs(other[2] - x) < STUB + 0.15]
        if near:
            # Stubs of one net from above and below that nearly meet are joined and share one via.
            drawing.box("m1", min(x, near[0][2]) - STUB / 2, centre - 0.16, max(x, near[0][2]) + STUB / 2,
                        centre + 0.16)
        else:
            drawing.square("mcon" if channel == gap else "via1", x, centre, 0.17 if channel == gap else 0.15)
            placed.append((channel, net, x))

    labels = {}
    for net, places in risers.items():
        for x, low, high in places:
            bottom = reach.get((net, "above"), bus_y.get(net)) if low < 0 else centres[(low, net)]
            top = top_edge if high == channel_count else centres[(high, net)]
            if net in tops:
                # The riser ends on the capacitor's top plate, and its bottom plate reaches down (or up, for
                # vss) to the strip of its net.
                w = devices[tops[net]]["w"]
                _, top = mim(drawing, x - w / 2, capacitor_low + 0.14, w)
                plate = devices[tops[net]]["bottom"]
                level = strip_high if plate in POWER else strip_low
                drawing.box("m3", x - 0.2, min(level, top), x + 0.2, max(level, top))
                strips.setdefault(plate, [level]).append(x)
            elif net in {devices[name]["bottom"] for name in ABOVE} - POWER and high == channel_count:
                top = strip_low + 0.2
                strips.setdefault(net, [strip_low]).append(x)
            drawing.box("m4", x - RISER / 2, bottom - 0.2, x + RISER / 2, top + (0 if high == channel_count else 0.2))
            stops = sorted(centres[(channel, net)] for channel in range(max(low, 0), min(high, channel_count - 1) + 1)
                           if (channel, net) in centres)
            for centre in stops:
                drawing.square("via2", x, centre, 0.2)
                drawing.box("m3", x - 0.2, centre - 0.325, x + 0.2, centre + 0.325)
                drawing.square("via3", x, centre, 0.2)
            for lower, upper in zip(stops, stops[1:]):
                # Pads of neighbouring channels closer than the metal3 spacing are joined.
                if upper - lower < 0.95:
                    drawing.box("m3", x - 0.2, lower, x + 0.2, upper)
            if low < 0:
                drawing.square("via3", x, bottom, 0.2)
            labels.setdefault(net, (x, top))

    for net, (level, *xs) in strips.items():
        if net in POWER:
            xs.append(min((x for x, _, _ in risers[net]), key=lambda x: abs(x - statistics.mean(xs))))
        drawing.box("m3", min(xs) - 0.2, level - 0.2, max(xs) + 0.2, level + 0.2)
        for x, _, _ in risers[net]:
            if min(xs) <= x <= max(xs):
                drawing.square("via3", x, level, 0.2)

    # BUSES
    for net, xs in spans.items():
        drawing.box("m3", min(xs) - 0.3, bus_y[net] - BUS / 2, max(xs) + 0.3, bus_y[net] + BUS / 2)
    xs = [x for _, x, _ in below + above]
    left, right = min(xs) - 1.0, max(xs) + 1.0
    for y in shields:
        drawing.box("m3", left, y - BUS / 2, right, y + BUS / 2)
    for x in (left, right):
        drawing.box("m3", x, shields[0] - BUS / 2, x + (BUS if x == left else -BUS), shields[-1] + BUS / 2)
    for net, x, layer, start in array_tracks:
        width = RISER if layer == "m4" else TRACK
        end = reach.get((net, "below"), bus_y.get(net))
        drawing.box(layer, x - width / 2, start, x + width / 2, end + 0.2)
        drawing.square("via3" if layer == "m4" else "via2", x, end, 0.2)

    # SIDE CAPACITORS
    ends = []
    for left, right, inner, straps in columns:
        for names, sign in ((left, 1), (right, -1)):
            ends += draw_side(drawing, devices, names, inner, bus_top + 1.6, straps, sign)[0]
    for net, x, layer, end in ends:
        width = RISER if layer == "m4" else TRACK
        start = reach.get((net, "above"), bus_y.get(net))
        drawing.box(layer, x - width / 2, start - 0.2, x + width / 2, end)
        drawing.square("via3" if layer == "m4" else "via2", x, start, 0.2)

    # LABELS
    free = max(x for x, _ in labels.values()) + RISER_PITCH
    for net in INTEGRATOR_OUT[0]:
        if net not in labels:
            # A port that no device uses gets a pin of its own at the top edge.
            labels[net] = (free, top_edge)
            drawing.box("m4", free - RISER / 2, top_edge - 1.0, free + RISER / 2, top_edge)
            free += RISER_PITCH
        x, top = labels[net]
        drawing.box("m4pin", x - RISER / 2, top - 0.6, x + RISER / 2, top)
        drawing.label("m4pin", net, x, top - 0.3)
    for net in PROBED:
        x, top = labels[net]
        drawing.label("m4label", net, x, top - 0.3)
    drawing.write(path)
    return devices


def main():
    parser = argparse.ArgumentParser(description="Draws integrator_out with its capacitor array.")
    parser.add_argument("gds", help="GDS file to write")
    arguments = parser.parse_args()
    build(arguments.gds)


if __name__ == "__main__":
    main()
