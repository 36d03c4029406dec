"""Writer for the regular xschem schematics of fluxtally."""

from pathlib import Path

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

MOS_SYMBOLS = {
    "nfet_01v8": "sky130_fd_pr/nfet_01v8.sym",
    "nfet_01v8_lvt": "sky130_fd_pr/nfet_01v8_lvt.sym",
    "pfet_01v8": "sky130_fd_pr/pfet_01v8.sym",
    "pfet_01v8_lvt": "sky130_fd_pr/pfet_01v8_lvt.sym",
}

# junction areas and perimeters as the kit's symbols compute them
JUNCTIONS = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" as=\"'int((nf+2)/2) * W/nf * 0.29'\" "
    "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 mult=1"
)


class Sheet:
    """Devices placed on a grid of slots, each wired by net labels."""

    def __init__(self, columns=6, pitch_x=300, pitch_y=220):
        self.lines = []
        self.columns = columns
        self.pitch_x = pitch_x
        self.pitch_y = pitch_y
        self.column = 0
        self.row = 0
        self.origin_y = 0

    def text(self, body, x, y, size=0.2):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, net, x, y, right=False):
        rotation = 2 if right else 0
        self.lines.append(
            f"C {{devices/lab_pin.sym}} {x} {y} {rotation} 0 {{name=l{len(self.lines)} lab={net}}}")

    def pin(self, kind, net, x, y):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{len(self.lines)} lab={net}}}")

    def group(self, title):
        if self.column:
            self.row += 1
            self.column = 0
        self.origin_y += 120 if self.row else 0
        self.text(title, 0, self.origin_y + self.row * self.pitch_y - 120, 0.4)

    def slot(self):
        x = 120 + self.column * self.pitch_x
        y = self.origin_y + self.row * self.pitch_y
        self.column += 1
        if self.column == self.columns:
            self.column = 0
            self.row += 1
        return x, y

    def mos(self, name, model, d, g, s, b, w, l, nf=1, note=""):
        x, y = self.slot()
        self.lines.append(
            f"C {{{MOS_SYMBOLS[model]}}} {x} {y} 0 0 {{name={name} L={l} W={w} nf={nf} "
            f"{JUNCTIONS} model={model} spiceprefix=X}}")
        top, bottom = (d, s) if model.startswith("nfet") else (s, d)
        self.label(top, x + 20, y - 30, right=True)
        self.label(bottom, x + 20, y + 30, right=True)
        self.label(g, x - 20, y)
        self.label(b, x + 20, y, right=True)
        if note:
            self.text(note, x - 60, y + 50)

    def mim(self, name, top, bottom, w, l, note=""):
        x, y = self.slot()
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
            f"{{name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X}}")
        self.label(top, x, y - 30)
        self.label(bottom, x, y + 30)
        if note:
            self.text(note, x - 60, y + 50)

    def capa(self, name, top, bottom, value, note=""):
        x, y = self.slot()
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        self.label(top, x, y - 30)
        self.label(bottom, x, y + 30)
        if note:
            self.text(note, x - 60, y + 50)

    def write(self, path):
        Path(path).write_text(HEADER + "\n".join(self.lines) + "\n")
        print(f"wrote {path}")
