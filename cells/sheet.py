# ==============================================================================
# sheet.py  xschem sheet writer shared by the schematic generators
# ==============================================================================
"""Lines of an xschem schematic: kit devices with a label on each terminal and a
note beside each device. cells/bias_schematic.py and cells/ref_schematic.py type
out their cells with it.
"""

HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]


class Sheet:
    def __init__(self, note_dx=190):
        self.lines = []
        self.note_dx = note_dx          # x offset of a device's note
        self.serial = {}                # last number used for each name prefix
        self.devices = 0

    def next_name(self, prefix):
        self.serial[prefix] = self.serial.get(prefix, 0) + 1
        return f"{prefix}{self.serial[prefix]}"

    def text(self, body, x, y, size=0.2):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def title(self, body, x, y):
        rule = "-" * 40
        self.text(f"{rule}\n{body}\n{rule}", x, y - 60, 0.25)

    def port(self, kind, x, y, index, net):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{index} lab={net}}}")

    def label(self, x, y, net, left=False):
        flip = "0 0" if left else "0 1"
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {flip} {{name={self.next_name('l')} lab={net}}}")

    def note(self, body, x, y):
        self.text(body, x + self.note_dx, y - 10)

    def mos(self, kind, x, y, d, g, s, b, w, l, note, ng=1, name=None):
        name = name or self.next_name("M")
        self.devices += 1
        model = f"sg13_hv_{kind}"
        self.lines.append(
            f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 "
            f"{{name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X}}")
        top, bottom = (d, s) if kind == "nmos" else (s, d)
        self.label(x + 20, y - 30, top)
        self.label(x - 20, y, g, left=True)
        self.label(x + 20, y + 30, bottom)
        self.label(x + 20, y, b)
        self.note(note, x, y)
        return name

    def nmos(self, *args, **kwargs):
        return self.mos("nmos", *args, **kwargs)

    def pmos(self, *args, **kwargs):
        return self.mos("pmos", *args, **kwargs)

    def resistor(self, x, y, top, bottom, w, l, note, bends=0, name=None):
        name = name or self.next_name("R")
        self.devices += 1
        self.lines.append(
            f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 "
            f"{{name={name} w={w} l={l} model=rppd body=VSS spiceprefix=X b={bends} m=1}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.note(note, x, y)

    def capacitor(self, x, y, top, bottom, w, l, note, name=None):
        name = name or self.next_name("C")
        self.devices += 1
        self.lines.append(
            f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 "
            f"{{name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.note(note, x, y)

    def render(self):
        return "\n".join(HEADER + self.lines) + "\n"
