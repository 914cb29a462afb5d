# Writes ota.spice beside this file from the size table below.
from pathlib import Path

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
RES = "sky130_fd_pr__res_high_po"

SIZES = {
    "unit_n": (3, 6),          # bias mirror unit, 1 uA a finger
    "unit_p": (6, 3),
    "tail": 28,                # fingers of the unit, each tail
    "base": 6,                 # top sources, always on
    "extra": 14,               # top sources, negative state only
    "bottom": (8, 3, 8),       # W, L, fingers of the folding mirror
    "casc_n": (8, 2, 6),
    "casc_p": (12, 4, 6),
    "vc_n": (1.5, 8, 1),
    "vc_p": (2, 8, 1),
    "ref_n": (8, 2, 2),
    "ref_p": (8, 2, 2),
    "ref_shift": (0.35, 100, 1),  # strip W, L, count between REFN and the diode gate
    "ref_bias": 2,             # fingers of the unit feeding each reference
    "res": (0.35, 100, 7),     # strip W, L, count in series
    "sw_n": (0.42, 12, 2),     # W, L, devices in series
    "sw_p": (0.42, 7, 1),
    "logic_n": (1, 0.5),
    "logic_p": (2, 0.5),
    "switch_n": (1, 0.5),
    "switch_p": (1, 0.5),
}


def num(value):
    return f"{value:g}"


# Parallel fingers of one device are a single kit instance with m. The kit scales its
# mismatch by 1/sqrt(mult), so mult = m keeps the spread of the separate fingers, and
# the top-level decks stay smaller.
def parallel(fingers):
    return f" m={fingers} mult={fingers}" if fingers > 1 else ""


class Netlist:
    def __init__(self):
        self.lines = []
        self.count = {}

    def add(self, prefix, text):
        self.count[prefix] = self.count.get(prefix, 0) + 1
        self.lines.append(f"X{prefix}{self.count[prefix]} {text}")

    def mos(self, prefix, kind, d, g, s, size, fingers=1):
        model, body = (NFET, "VSS") if kind == "n" else (PFET, "VDD")
        self.add(prefix, f"{d} {g} {s} {body} {model} w={num(size[0])} l={num(size[1])}{parallel(fingers)}")

    def chain(self, prefix, kind, a, b, g, size, count, inner):
        """Devices or strips in series from a to b, inner nodes inner_1..."""
        nodes = [a] + [f"{inner}_{i}" for i in range(1, count)] + [b]
        for i in range(count):
            if kind == "r":
                self.add(prefix, f"{nodes[i]} {nodes[i + 1]} VSS {RES} w={num(size[0])} l={num(size[1])}")
            else:
                self.mos(prefix, kind, nodes[i], g, nodes[i + 1], size)

    def gap(self, title=None):
        self.lines.append("")
        if title:
            self.lines.append(f"* {title}")


def cell():
    z = dict(SIZES)
    n = Netlist()
    un, up = z["unit_n"], z["unit_p"]
    sub = []
    sub += [".subckt ota_inv A Y VDD VSS",
            f"XP Y A VDD VDD {PFET} w={num(z['logic_p'][0])} l={num(z['logic_p'][1])}",
            f"XN Y A VSS VSS {NFET} w={num(z['logic_n'][0])} l={num(z['logic_n'][1])}",
            ".ends ota_inv", "",
            ".subckt ota_nor2 A B Y VDD VSS",
            f"XPA M A VDD VDD {PFET} w={num(z['logic_p'][0])} l={num(z['logic_p'][1])}",
            f"XPB Y B M VDD {PFET} w={num(z['logic_p'][0])} l={num(z['logic_p'][1])}",
            f"XNA Y A VSS VSS {NFET} w={num(z['logic_n'][0])} l={num(z['logic_n'][1])}",
            f"XNB Y B VSS VSS {NFET} w={num(z['logic_n'][0])} l={num(z['logic_n'][1])}",
            ".ends ota_nor2", ""]

    n.lines.append(".subckt ota INP INN OUT POL PD IBIAS VDD VSS")
    n.gap("ENABLES")
    n.lines += ["XL1 PD PDB VDD VSS ota_inv",
                "XL2 POL POLB VDD VSS ota_inv",
                "XL3 POLB PD ENP VDD VSS ota_nor2",
                "XL4 POL PD ENN VDD VSS ota_nor2",
                "XL5 ENP ENPB VDD VSS ota_inv",
                "XL6 ENN ENNB VDD VSS ota_inv"]

    n.gap("INPUT DIODE AND PMOS BIAS")
    n.mos("BN", "n", "IBIAS", "IBIAS", "VSS", un)
    n.mos("BM", "n", "VBP", "IBIAS", "VSS", un, 2)
    n.mos("BP", "p", "VBP", "VBP", "VDD", up, 2)

    n.gap("CASCODE GATES")
    n.mos("VNS", "p", "VCN", "VBP", "VDD", up)
    n.mos("VND", "n", "VCN", "VCN", "VSS", z["vc_n"][:2], z["vc_n"][2])
    n.mos("VPS", "n", "VCP", "IBIAS", "VSS", un)
    n.mos("VPD", "p", "VCP", "VCP", "VDD", z["vc_p"][:2], z["vc_p"][2])

    n.gap("STEERED GATE LINES")
    sw_n, sw_p = z["switch_n"], z["switch_p"]
    n.mos("MS", "p", "PTG", "ENPB", "VBP", sw_p)     # PMOS tail on in the positive state
    n.mos("MS", "p", "PTG", "ENP", "VDD", sw_p)
    n.mos("MS", "p", "PXG", "ENNB", "VBP", sw_p)     # extra top current in the negative state
    n.mos("MS", "p", "PXG", "ENN", "VDD", sw_p)
    n.mos("MS", "n", "NTG", "ENN", "IBIAS", sw_n)    # NMOS tail on in the negative state
    n.mos("MS", "n", "NTG", "ENNB", "VSS", sw_n)

    n.gap("POWER-DOWN CLAMPS")
    n.lines.append("* IBIAS may keep sourcing in power-down. XMD1 sinks it and holds every NMOS gate low.")
    n.mos("MD", "n", "IBIAS", "PD", "VSS", sw_n)
    n.mos("MD", "p", "VBP", "PDB", "VDD", sw_p)
    n.mos("MD", "n", "Z1", "PD", "VSS", sw_n)

    n.gap("TAILS")
    n.mos("TP", "p", "TP", "PTG", "VDD", up, z["tail"])
    n.mos("TN", "n", "TN", "NTG", "VSS", un, z["tail"])

    n.gap("PMOS PAIR")
    n.add("PA", f"X1 INP TP VDD {PFET} w=24 l=1{parallel(10)}")
    n.add("PB", f"X2 INN TP VDD {PFET} w=24 l=1{parallel(10)}")

    n.gap("NMOS PAIR")
    n.add("NA", f"Y1 INP TN VSS {NFET} w=24 l=1.15{parallel(4)}")
    n.add("NB", f"Y2 INN TN VSS {NFET} w=24 l=1.15{parallel(4)}")

    n.gap("TOP SOURCES")
    n.lines.append("* XTX carry the NMOS pair's current and are on only while that pair is.")
    n.mos("TB1", "p", "Y1", "VBP", "VDD", up, z["base"])
    n.mos("TX1", "p", "Y1", "PXG", "VDD", up, z["extra"])
    n.mos("TB2", "p", "Y2", "VBP", "VDD", up, z["base"])
    n.mos("TX2", "p", "Y2", "PXG", "VDD", up, z["extra"])

    n.gap("CASCODES")
    n.lines.append("* PMOS cascodes stay at L = 4 um. At L = 2 um the ss model gives them 6 % substrate")
    n.lines.append("* current at -40 C, which shunts OUT.")
    cn, cp = z["casc_n"], z["casc_p"]
    n.mos("CP1", "p", "Z1", "VCP", "Y1", cp[:2], cp[2])
    n.mos("CP2", "p", "OUT", "VCP", "Y2", cp[:2], cp[2])
    n.mos("CN1", "n", "Z1", "VCN", "X1", cn[:2], cn[2])
    n.mos("CN2", "n", "OUT", "VCN", "X2", cn[:2], cn[2])

    n.gap("FOLDING MIRROR")
    b = z["bottom"]
    n.mos("F1", "n", "X1", "Z1", "VSS", b[:2], b[2])
    n.mos("F2", "n", "X2", "Z1", "VSS", b[:2], b[2])

    n.gap("GAIN RETURN")
    n.lines.append("* OUT returns to REFP or REFN through XR and one steering switch, which sets the gain.")
    n.lines.append("* The switch channel is part of that resistance on purpose. It rises with temperature")
    n.lines.append("* and offsets the falling g_m of the input pairs, so its length is a gain setting.")
    n.chain("R", "r", "OUT", "RX", None, z["res"][:2], z["res"][2], "RM")
    n.chain("SN", "n", "RX", "REFP", "ENP", z["sw_n"][:2], z["sw_n"][2], "SNM")
    n.chain("SP", "p", "RX", "REFN", "ENNB", z["sw_p"][:2], z["sw_p"][2], "SPM")

    n.gap("REFERENCES")
    n.mos("RPS", "p", "REFP", "PTG", "VDD", up, z["ref_bias"])
    n.mos("RPD", "n", "REFP", "REFP", "VSS", z["ref_n"][:2], z["ref_n"][2])
    n.lines.append("* The drop on XRL lifts REFN above the diode voltage, toward the middle of the")
    n.lines.append("* PMOS gate range.")
    n.mos("RNS", "n", "RNG", "NTG", "VSS", un, z["ref_bias"])
    n.mos("RND", "p", "REFN", "RNG", "VDD", z["ref_p"][:2], z["ref_p"][2])
    n.chain("RL", "r", "REFN", "RNG", None, z["ref_shift"][:2], z["ref_shift"][2], "RLM")

    n.gap()
    n.lines.append(".ends ota")
    return "\n".join(["* ota, written by cells/ota.py", ""] + sub + n.lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_suffix(".spice").write_text(cell())
