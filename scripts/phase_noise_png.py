# Generates doc/plots/phase_noise.png from the jitter bench's table (make phase-noise-plot).
# ----------------------------------------------------------------------------
# phase_noise_png.py   Estimated spine phase noise by source
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "build/jitter/spec/jitter/tt_027C_1v80/phase_noise.txt"
PNG = ROOT / "doc/plots/phase_noise.png"

# Drawn in um with 1 um a pixel, so klayout renders the picture.
WIDTH_PX = 1200
HEIGHT_PX = 820
LEFT, RIGHT, BOTTOM, TOP = 130, 1160, 90, 640
MAX_BYTES = 200_000
TEXT_MAG = 20          # 0.7 um glyphs, so 14 px
LINE_UM = 2.5

COLOURS = ["#000000", "#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd",
           "#8c564b", "#e377c2", "#7f7f7f", "#bcbd22", "#17becf"]
GRID_COLOUR = "#c8c8c8"
AXIS_COLOUR = "#404040"


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def read_table(path):
    if not path.is_file():
        fail(f"{path} is missing; run the jitter bench first (make phase-noise-plot runs it)")
    notes = {}
    names = None
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#"):
            key, _, value = line[1:].partition(":")
            notes[key.strip()] = value.strip()
            continue
        fields = line.split()
        if not fields:
            continue
        if names is None:
            names = fields
            continue
        if len(fields) != len(names):
            fail(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            fail(f"{path}:{number}: a field is not a number")
    if names is None or len(rows) < 2 or names[:2] != ["offset_hz", "total"]:
        fail(f"{path}: no table of offset_hz, total and sources")
    if "estimate" not in notes or "run" not in notes:
        fail(f"{path}: the table does not say that it is an estimate, or which run it is from")
    return notes, names, np.array(rows)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("phase_noise")
        self.layers = {}
        self.generator = db.TextGenerator.default_generator()

    def layer(self, colour):
        if colour not in self.layers:
            self.layers[colour] = self.layout.layer(len(self.layers) + 1, 0)
        return self.layers[colour]

    def line(self, points, colour, width=LINE_UM):
        path = db.DPath([db.DPoint(x, y) for x, y in points], width)
        self.cell.shapes(self.layer(colour)).insert(path)

    def text(self, x, y, words, colour="#000000", anchor="left", mag=TEXT_MAG):
        region = self.generator.text(words, self.layout.dbu, mag)
        box = region.bbox()
        width_um = box.width() * self.layout.dbu
        shift = {"left": 0.0, "centre": -width_um / 2, "right": -width_um}[anchor]
        move = db.DCplxTrans(1.0, 0, False, x + shift, y).to_itrans(self.layout.dbu)
        self.cell.shapes(self.layer(colour)).insert(region.transformed(move))

    def save(self, path):
        view = lay.LayoutView()
        index = view.create_layout(True)
        view.cellview(index).layout().assign(self.layout)
        view.select_cell(view.cellview(index).layout().cell("phase_noise").cell_index(), index)
        for colour, layer in self.layers.items():
            info = self.layout.get_info(layer)
            properties = lay.LayerProperties()
            properties.source = f"{info.layer}/{info.datatype}@{index + 1}"
            properties.fill_color = int(colour[1:], 16)
            properties.frame_color = int(colour[1:], 16)
            properties.dither_pattern = 0
            properties.width = 1
            view.insert_layer(view.end_layers(), properties)
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.max_hier()
        view.zoom_box(db.DBox(0, 0, WIDTH_PX, HEIGHT_PX))
        path.parent.mkdir(parents=True, exist_ok=True)
        view.save_image(str(path), WIDTH_PX, HEIGHT_PX)


def main() -> int:
    table = Path(sys.argv[1]) if len(sys.argv) > 1 else TABLE
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else PNG
    notes, names, data = read_table(table)
    offset = data[:, 0]
    if np.any(offset <= 0) or np.any(np.diff(offset) <= 0):
        fail(f"{table}: offsets must be positive and increasing")

    # axes ranges
    x_low = math.floor(math.log10(offset[0]))
    x_high = math.ceil(math.log10(offset[-1]))
    top = math.ceil(np.max(data[:, 1]) / 10) * 10 + 10
    bottom = top - 90

    def to_x(f):
        return LEFT + (math.log10(f) - x_low) / (x_high - x_low) * (RIGHT - LEFT)

    def to_y(level):
        level = min(max(level, bottom), top)
        return BOTTOM + (level - bottom) / (top - bottom) * (TOP - BOTTOM)

    canvas = Canvas()

    # grid and axes
    for decade in range(x_low, x_high + 1):
        x = to_x(10.0 ** decade)
        canvas.line([(x, BOTTOM), (x, TOP)], GRID_COLOUR, 1)
        canvas.text(x, BOTTOM - 30, f"1e{decade}", AXIS_COLOUR, "centre")
    for level in range(bottom, top + 1, 10):
        y = to_y(level)
        canvas.line([(LEFT, y), (RIGHT, y)], GRID_COLOUR, 1)
        canvas.text(LEFT - 12, y - 6, f"{level}", AXIS_COLOUR, "right")
    canvas.line([(LEFT, BOTTOM), (RIGHT, BOTTOM), (RIGHT, TOP), (LEFT, TOP), (LEFT, BOTTOM)], AXIS_COLOUR, 2)
    canvas.text((LEFT + RIGHT) / 2, BOTTOM - 62, "offset from 500 MHz (Hz)", AXIS_COLOUR, "centre")
    canvas.text(LEFT - 110, TOP + 18, "L(f) (dBc/Hz)", AXIS_COLOUR, "left")

    # curves, total first and widest
    for column, name in enumerate(names[1:], 1):
        colour = COLOURS[(column - 1) % len(COLOURS)]
        points = [(to_x(f), to_y(level)) for f, level in zip(offset, data[:, column])]
        canvas.line(points, colour, LINE_UM * (1.6 if name == "total" else 1.0))

    # legend beside the plot's top right
    for row, name in enumerate(names[1:]):
        colour = COLOURS[row % len(COLOURS)]
        y = TOP - 24 - 22 * row
        canvas.line([(RIGHT - 190, y + 6), (RIGHT - 160, y + 6)], colour, 4)
        canvas.text(RIGHT - 150, y, name, "#000000")

    # title: what the figure is and which run it comes from
    canvas.text(LEFT, HEIGHT_PX - 40, "Colvane spine phase noise, an ESTIMATE from kick sensitivities and .noise",
                "#000000", "left", 21)
    canvas.text(LEFT, HEIGHT_PX - 78, f"run: {notes['run']}", "#000000", "left", 18)
    if "rj_rms" in notes:
        canvas.text(LEFT, HEIGHT_PX - 110, f"random jitter {notes['rj_rms']}, not a noisy transient",
                    "#000000", "left", 18)

    canvas.save(png)
    size = png.stat().st_size
    if size > MAX_BYTES:
        fail(f"{png} is {size} bytes, over {MAX_BYTES}")
    print(f"wrote {png} ({size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
