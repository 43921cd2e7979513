# ==============================================================================
# sch.py    draws xschem leaf schematics from Python
# ==============================================================================
"""Each leaf cell's draw script places kit devices on a grid and joins them
with net labels, so the .sch is generated and carries a note saying so."""

import os
import sys

KIT = "sky130_fd_pr"

# pin offsets of the kit and xschem symbols, unrotated
PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "cap_mim_m3_1": {"c0": (0, -30), "c1": (0, 30)},
    "res_high_po": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}

PITCH_X = 260
PITCH_Y = 200


class Schematic:
    def __init__(self, name, note, columns=8):
        self.name = name
        self.note = note
        self.columns = columns
        self.items = []
        self.ports = []
        self.slot = 0
        self.labels = 0
        self.names = set()

    # placement
    def _place(self):
        column, row = self.slot % self.columns, self.slot // self.columns
        self.slot += 1
        return 300 + column * PITCH_X, row * PITCH_Y

    def _label(self, x, y, net):
        self.labels += 1
        self.items.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def _claim(self, name):
        if name in self.names:
            raise SystemExit(f"{self.name}: {name} placed twice")
        self.names.add(name)

    def _device(self, symbol, kind, name, nets, attributes, comment):
        self._claim(name)
        x, y = self._place()
        self.items.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name}\n{attributes}}}")
        for pin, net in nets.items():
            dx, dy = PINS[kind][pin]
            self._label(x + dx, y + dy, net)
        if comment:
            self.items.append(f"T {{{comment}}} {x - 40} {y + 45} 0 0 0.2 0.2 {{}}")

    # kit devices
    def mos(self, kind, model, name, d, g, s, b, w, l, nf=1, comment=""):
        finger = w / nf
        # diffusion of 0.29 um beside each finger, shared between fingers
        outer = (nf + 1) // 2
        ad = f"{outer * finger * 0.29:.4g}"
        pd = f"{2 * outer * (finger + 0.29):.4g}"
        attributes = (f"L={l:g}\nW={w:g}\nnf={nf}\nad={ad}\nas={ad}\npd={pd}\nps={pd}\n"
                      f"nrd=\"'0.29 / W'\"\nnrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\nmult=1\nmodel={model}\nspiceprefix=X")
        self._device(f"{KIT}/{model}.sym", kind, name, {"D": d, "G": g, "S": s, "B": b}, attributes, comment)

    def nmos(self, name, d, g, s, b, w, l, nf=1, comment="", model="nfet_01v8"):
        self.mos("nfet", model, name, d, g, s, b, w, l, nf, comment)

    def nlvt(self, name, d, g, s, b, w, l, nf=1, comment=""):
        self.mos("nfet", "nfet_01v8_lvt", name, d, g, s, b, w, l, nf, comment)

    def pmos(self, name, d, g, s, b, w, l, nf=1, comment=""):
        self.mos("pfet", "pfet_01v8", name, d, g, s, b, w, l, nf, comment)

    def mim(self, name, top, bottom, w, l, comment=""):
        self._device(f"{KIT}/cap_mim_m3_1.sym", "cap_mim_m3_1", name, {"c0": top, "c1": bottom},
                     f"model=cap_mim_m3_1\nW={w:g}\nL={l:g}\nMF=1\nspiceprefix=X", comment)

    def rhigh(self, name, plus, minus, body, w, l, comment=""):
        self._device(f"{KIT}/res_high_po.sym", "res_high_po", name, {"P": plus, "M": minus, "B": body},
                     f"W={w:g}\nL={l:g}\nmodel=res_high_po\nspiceprefix=X\nmult=1", comment)

    def wire(self, name, net, farads, comment="wire estimate", ground=None):
        """Estimated routing load to ground, until the block is drawn and extracted."""
        if ground is None:
            ground = "AVSS" if "AVSS" in self.ports else "VSS"
        # xschem netlists the instance name as is, so it must start with C
        if not name.lower().startswith("c"):
            name = "C" + name
        self._device("capa.sym", "capa", name, {"p": net, "m": ground},
                     f"m=1\nvalue={farads}\nfootprint=1206\ndevice=\"wire load\"", comment)

    # composite helpers
    def tgate(self, name, a, b, on, off, high, low, wn, wp, l=0.15, comment=""):
        """nfet_01v8_lvt and pfet_01v8 in parallel, gates driven in antiphase."""
        self.nlvt(f"{name}n", a, on, b, low, wn, l, comment=comment)
        self.pmos(f"{name}p", a, off, b, high, wp, l)

    def inverter(self, name, a, y, high, low, wn=0.42, wp=0.84, l=0.15, comment=""):
        self.nmos(f"{name}n", y, a, low, low, wn, l, comment=comment)
        self.pmos(f"{name}p", y, a, high, high, wp, l)

    # ports, in subcircuit order
    def port(self, name, direction="inout"):
        symbol = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[direction]
        self.ports.append(name)
        y = 40 * len(self.ports)
        self.items.append(f"C {{{symbol}}} 0 {y} 0 0 {{name=p{len(self.ports)} lab={name}}}")

    def write(self, folder):
        text = [
            "v {xschem version=3.4.5 file_version=1.2}",
            "G {}", "K {}", "V {}", "S {}", "E {}",
            f"T {{{self.name}: {self.note}}} 0 -160 0 0 0.4 0.4 {{}}",
            f"T {{Generated by {os.path.basename(sys.argv[0])} with tools/sch.py; edit that script, not this file.}} 0 -110 0 0 0.25 0.25 {{}}",
            *self.items,
        ]
        path = os.path.join(folder, f"{self.name}.sch")
        with open(path, "w") as stream:
            stream.write("\n".join(text) + "\n")
        return path
