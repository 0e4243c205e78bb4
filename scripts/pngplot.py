"""Small line and bar plots drawn with NumPy into an RGB array and written as PNG with zlib.

No plotting package is installed on the project's machines, and the datasheet needs only a few plain curves:
this module draws axes (linear or log), polylines (solid or dashed), bars, markers, a legend and text in its
own 5x7 pixel font (with a descender row), and writes an 8-bit RGB PNG. It knows nothing of the circuit;
scripts/guash_plots.py turns the benches' records into curves.
"""
import math
import struct
import zlib

import numpy as np

# ---------------------------------------------------------------- PNG

def png_bytes(rgb):
    """An RGB uint8 array (height, width, 3) as the bytes of a PNG file (no filter, zlib level 9)."""
    rgb = np.asarray(rgb)
    if rgb.ndim != 3 or rgb.shape[2] != 3 or rgb.dtype != np.uint8:
        raise ValueError("png_bytes needs a (height, width, 3) uint8 array")
    h, w, _ = rgb.shape
    raw = np.zeros((h, w * 3 + 1), dtype=np.uint8)  # each row: filter byte 0, then the pixels
    raw[:, 1:] = rgb.reshape(h, w * 3)

    def chunk(tag, data):
        return struct.pack(">I", len(data)) + tag + data + struct.pack(">I", zlib.crc32(tag + data) & 0xFFFFFFFF)

    return (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", w, h, 8, 2, 0, 0, 0))
            + chunk(b"IDAT", zlib.compress(raw.tobytes(), 9)) + chunk(b"IEND", b""))


def read_png_size(data):
    """(width, height) from a PNG's header; raises ValueError on anything that is not a PNG."""
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise ValueError("not a PNG")
    return struct.unpack(">II", data[16:24])


# ---------------------------------------------------------------- font: 5 columns, 7 rows above the base line
# and one descender row; '#' is ink. Glyphs drawn for this module.

_GLYPHS = {
    " ": ".....|.....|.....|.....|.....|.....|.....",
    "0": ".###.|#...#|#..##|#.#.#|##..#|#...#|.###.",
    "1": "..#..|.##..|..#..|..#..|..#..|..#..|.###.",
    "2": ".###.|#...#|....#|...#.|..#..|.#...|#####",
    "3": "#####|...#.|..#..|...#.|....#|#...#|.###.",
    "4": "...#.|..##.|.#.#.|#..#.|#####|...#.|...#.",
    "5": "#####|#....|####.|....#|....#|#...#|.###.",
    "6": "..##.|.#...|#....|####.|#...#|#...#|.###.",
    "7": "#####|....#|...#.|..#..|.#...|.#...|.#...",
    "8": ".###.|#...#|#...#|.###.|#...#|#...#|.###.",
    "9": ".###.|#...#|#...#|.####|....#|...#.|.##..",
    "A": ".###.|#...#|#...#|#####|#...#|#...#|#...#",
    "B": "####.|#...#|#...#|####.|#...#|#...#|####.",
    "C": ".###.|#...#|#....|#....|#....|#...#|.###.",
    "D": "###..|#..#.|#...#|#...#|#...#|#..#.|###..",
    "E": "#####|#....|#....|####.|#....|#....|#####",
    "F": "#####|#....|#....|####.|#....|#....|#....",
    "G": ".###.|#...#|#....|#.###|#...#|#...#|.####",
    "H": "#...#|#...#|#...#|#####|#...#|#...#|#...#",
    "I": ".###.|..#..|..#..|..#..|..#..|..#..|.###.",
    "J": "..###|...#.|...#.|...#.|...#.|#..#.|.##..",
    "K": "#...#|#..#.|#.#..|##...|#.#..|#..#.|#...#",
    "L": "#....|#....|#....|#....|#....|#....|#####",
    "M": "#...#|##.##|#.#.#|#.#.#|#...#|#...#|#...#",
    "N": "#...#|#...#|##..#|#.#.#|#..##|#...#|#...#",
    "O": ".###.|#...#|#...#|#...#|#...#|#...#|.###.",
    "P": "####.|#...#|#...#|####.|#....|#....|#....",
    "Q": ".###.|#...#|#...#|#...#|#.#.#|#..#.|.##.#",
    "R": "####.|#...#|#...#|####.|#.#..|#..#.|#...#",
    "S": ".####|#....|#....|.###.|....#|....#|####.",
    "T": "#####|..#..|..#..|..#..|..#..|..#..|..#..",
    "U": "#...#|#...#|#...#|#...#|#...#|#...#|.###.",
    "V": "#...#|#...#|#...#|#...#|#...#|.#.#.|..#..",
    "W": "#...#|#...#|#...#|#.#.#|#.#.#|#.#.#|.#.#.",
    "X": "#...#|#...#|.#.#.|..#..|.#.#.|#...#|#...#",
    "Y": "#...#|#...#|.#.#.|..#..|..#..|..#..|..#..",
    "Z": "#####|....#|...#.|..#..|.#...|#....|#####",
    "a": ".....|.....|.###.|....#|.####|#...#|.####",
    "b": "#....|#....|#.##.|##..#|#...#|#...#|####.",
    "c": ".....|.....|.###.|#....|#....|#...#|.###.",
    "d": "....#|....#|.##.#|#..##|#...#|#...#|.####",
    "e": ".....|.....|.###.|#...#|#####|#....|.###.",
    "f": "..##.|.#..#|.#...|###..|.#...|.#...|.#...",
    "g": ".....|.....|.####|#...#|#...#|.####|....#|.###.",
    "h": "#....|#....|#.##.|##..#|#...#|#...#|#...#",
    "i": "..#..|.....|.##..|..#..|..#..|..#..|.###.",
    "j": "...#.|.....|..##.|...#.|...#.|...#.|#..#.|.##..",
    "k": "#....|#....|#..#.|#.#..|##...|#.#..|#..#.",
    "l": ".##..|..#..|..#..|..#..|..#..|..#..|.###.",
    "m": ".....|.....|##.#.|#.#.#|#.#.#|#.#.#|#.#.#",
    "n": ".....|.....|#.##.|##..#|#...#|#...#|#...#",
    "o": ".....|.....|.###.|#...#|#...#|#...#|.###.",
    "p": ".....|.....|####.|#...#|#...#|####.|#....|#....",
    "q": ".....|.....|.####|#...#|#...#|.####|....#|....#",
    "r": ".....|.....|#.##.|##..#|#....|#....|#....",
    "s": ".....|.....|.###.|#....|.###.|....#|####.",
    "t": ".#...|.#...|###..|.#...|.#...|.#..#|..##.",
    "u": ".....|.....|#...#|#...#|#...#|#..##|.##.#",
    "v": ".....|.....|#...#|#...#|#...#|.#.#.|..#..",
    "w": ".....|.....|#...#|#...#|#.#.#|#.#.#|.#.#.",
    "x": ".....|.....|#...#|.#.#.|..#..|.#.#.|#...#",
    "y": ".....|.....|#...#|#...#|#...#|.####|....#|.###.",
    "z": ".....|.....|#####|...#.|..#..|.#...|#####",
    ".": ".....|.....|.....|.....|.....|.##..|.##..",
    ",": ".....|.....|.....|.....|.....|.##..|..#..|.#...",
    "-": ".....|.....|.....|.###.|.....|.....|.....",
    "+": ".....|..#..|..#..|#####|..#..|..#..|.....",
    "%": "##...|##..#|...#.|..#..|.#...|#..##|...##",
    "(": "...#.|..#..|.#...|.#...|.#...|..#..|...#.",
    ")": ".#...|..#..|...#.|...#.|...#.|..#..|.#...",
    "/": ".....|....#|...#.|..#..|.#...|#....|.....",
    ":": ".....|.##..|.##..|.....|.##..|.##..|.....",
    "=": ".....|.....|#####|.....|#####|.....|.....",
    "|": "..#..|..#..|..#..|..#..|..#..|..#..|..#..",
    "_": ".....|.....|.....|.....|.....|.....|#####",
    "<": "...#.|..#..|.#...|#....|.#...|..#..|...#.",
    ">": ".#...|..#..|...#.|....#|...#.|..#..|.#...",
    "*": ".....|..#..|#.#.#|.###.|#.#.#|..#..|.....",
    "'": "..#..|..#..|.#...|.....|.....|.....|.....",
    ";": ".....|.##..|.##..|.....|.##..|.##..|..#..|.#...",
    "!": "..#..|..#..|..#..|..#..|..#..|.....|..#..",
    "?": ".###.|#...#|....#|...#.|..#..|.....|..#..",
    "[": ".###.|.#...|.#...|.#...|.#...|.#...|.###.",
    "]": ".###.|...#.|...#.|...#.|...#.|...#.|.###.",
    '"': ".#.#.|.#.#.|.....|.....|.....|.....|.....",
    "#": ".#.#.|.#.#.|#####|.#.#.|#####|.#.#.|.#.#.",
    "~": ".....|.....|.#...|#.#.#|...#.|.....|.....",
}
GLYPH_W, GLYPH_H, ADVANCE = 5, 8, 6


def _glyph(ch):
    rows = _GLYPHS[ch].split("|")
    rows += ["....."] * (GLYPH_H - len(rows))
    return np.array([[c == "#" for c in r] for r in rows], dtype=bool)


FONT = {ch: _glyph(ch) for ch in _GLYPHS}


def text_mask(s, scale=2):
    """The ink of string s as a boolean array (rows, columns), each font pixel scale x scale. A character that
    the font lacks raises ValueError (no text is drawn wrong in silence)."""
    missing = sorted(set(c for c in s if c not in FONT))
    if missing:
        raise ValueError(f"the plot font has no glyph for {''.join(missing)!r}")
    w = max(len(s) * ADVANCE - 1, 1)
    m = np.zeros((GLYPH_H, w), dtype=bool)
    for i, ch in enumerate(s):
        m[:, i * ADVANCE:i * ADVANCE + GLYPH_W] = FONT[ch]
    return np.kron(m, np.ones((scale, scale), dtype=bool))


# ---------------------------------------------------------------- canvas

BLACK = (0, 0, 0)
GREY = (120, 120, 120)
LIGHT = (225, 225, 225)
WHITE = (255, 255, 255)


class Canvas:
    def __init__(self, width, height):
        self.w, self.h = int(width), int(height)
        self.img = np.full((self.h, self.w, 3), 255, dtype=np.uint8)

    def rect(self, x0, y0, x1, y1, color):
        """Filled rectangle over pixel columns x0..x1 and rows y0..y1 (inclusive, any order)."""
        xa, xb = sorted((int(round(x0)), int(round(x1))))
        ya, yb = sorted((int(round(y0)), int(round(y1))))
        xa, ya = max(xa, 0), max(ya, 0)
        xb, yb = min(xb, self.w - 1), min(yb, self.h - 1)
        if xa <= xb and ya <= yb:
            self.img[ya:yb + 1, xa:xb + 1] = color

    def polyline(self, xs, ys, color, width=2, dash=None, clip=None):
        """A polyline through pixel points (xs, ys), `width` pixels wide; dash = (on, off) in pixels;
        clip = (x0, y0, x1, y1) keeps only the pixels inside. NaN points break the line."""
        xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
        pts, arc = [], []
        s0 = 0.0
        for i in range(len(xs) - 1):
            a, b = (xs[i], ys[i]), (xs[i + 1], ys[i + 1])
            if not all(map(math.isfinite, a + b)):
                continue
            seg = math.hypot(b[0] - a[0], b[1] - a[1])
            n = max(int(seg / 0.4) + 1, 1)
            u = np.linspace(0.0, 1.0, n + 1)
            pts.append(np.column_stack([a[0] + u * (b[0] - a[0]), a[1] + u * (b[1] - a[1])]))
            arc.append(s0 + u * seg)
            s0 += seg
        if not pts:
            return
        p, s = np.concatenate(pts), np.concatenate(arc)
        if dash:
            p = p[(s % (dash[0] + dash[1])) < dash[0]]
        self._stamp(p, color, width, clip)

    def markers(self, xs, ys, color, size=7, clip=None):
        """Filled square markers, `size` pixels across, centred on the pixel points."""
        p = np.column_stack([np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)])
        p = p[np.all(np.isfinite(p), axis=1)]
        self._stamp(p, color, size, clip, square=True)

    def _stamp(self, p, color, width, clip, square=False):
        if len(p) == 0:
            return
        r = (width - 1) / 2.0
        offs = [(dx, dy) for dx in range(-int(math.ceil(r)), int(math.ceil(r)) + 1)
                for dy in range(-int(math.ceil(r)), int(math.ceil(r)) + 1)
                if square or dx * dx + dy * dy <= r * r + 0.5]
        x0, y0, x1, y1 = clip if clip else (0, 0, self.w - 1, self.h - 1)
        base = np.round(p).astype(int)
        for dx, dy in offs:
            x, y = base[:, 0] + dx, base[:, 1] + dy
            m = (x >= max(x0, 0)) & (x <= min(x1, self.w - 1)) & (y >= max(y0, 0)) & (y <= min(y1, self.h - 1))
            self.img[y[m], x[m]] = color

    def text(self, x, y, s, color=BLACK, scale=2, ha="left", va="top", vertical=False):
        """Text with its anchor at pixel (x, y): ha left/center/right, va top/center/bottom; vertical text reads
        upwards (for a y axis label)."""
        m = text_mask(s, scale)
        if vertical:
            m = np.rot90(m)
        h, w = m.shape
        x0 = {"left": x, "center": x - w / 2, "right": x - w}[ha]
        y0 = {"top": y, "center": y - h / 2, "bottom": y - h}[va]
        x0, y0 = int(round(x0)), int(round(y0))
        ys, xs = np.nonzero(m)
        xs, ys = xs + x0, ys + y0
        ok = (xs >= 0) & (xs < self.w) & (ys >= 0) & (ys < self.h)
        self.img[ys[ok], xs[ok]] = color
        return w, h

    def paragraph(self, x, y, text, color=BLACK, scale=2, right=None):
        """Text wrapped to the canvas's width (or to column `right`) from (x, y) down; returns the next free
        row."""
        width = int(((right if right is not None else self.w - 10) - x + 1) // (ADVANCE * scale))
        for line in wrap(text, width):
            self.text(x, y, line, color, scale)
            y += (GLYPH_H + 2) * scale
        return y

    def save(self, path):
        with open(path, "wb") as f:
            f.write(png_bytes(self.img))


# ---------------------------------------------------------------- axes

def nice_ticks(lo, hi, most=8):
    """Round linear tick values covering [lo, hi], steps of 1, 2 or 5 times a power of ten."""
    if not hi > lo:
        raise ValueError(f"empty axis range {lo} .. {hi}")
    raw = (hi - lo) / most
    mag = 10 ** math.floor(math.log10(raw))
    step = next(k * mag for k in (1, 2, 5, 10) if k * mag >= raw)
    first = math.ceil(lo / step - 1e-9)
    last = math.floor(hi / step + 1e-9)
    return [round(k * step, 12) for k in range(first, last + 1)]


def fmt_tick(v):
    """A tick label: plain decimals from 0.001 to 99999, else a power of ten as 1e-5 or 2e6."""
    if v == 0:
        return "0"
    if 1e-3 <= abs(v) < 1e5:
        return f"{v:.6f}".rstrip("0").rstrip(".")
    mant, exp = f"{v:.2e}".split("e")
    return f"{mant.rstrip('0').rstrip('.')}e{int(exp)}"


def fmt_log_tick(v):
    """A decade's label: plain from 0.001 to 1000, else 1e-5, 1e6."""
    if 1e-3 <= abs(v) <= 1e3:
        return fmt_tick(v)
    return f"1e{int(round(math.log10(abs(v))))}" if v > 0 else fmt_tick(v)


def wrap(text, width):
    """Lines of at most `width` characters, broken at spaces (a longer word stands alone on its line)."""
    lines, cur = [], ""
    for word in text.split():
        if cur and len(cur) + 1 + len(word) > width:
            lines.append(cur)
            cur = word
        else:
            cur = f"{cur} {word}" if cur else word
    if cur:
        lines.append(cur)
    return lines


class Axes:
    """A plot box on a canvas: box = (left, top, right, bottom) in pixels; xlim, ylim in data units; xlog, ylog
    for decades."""

    def __init__(self, canvas, box, xlim, ylim, xlog=False, ylog=False):
        self.c, self.box = canvas, tuple(int(v) for v in box)
        self.xlim, self.ylim, self.xlog, self.ylog = xlim, ylim, xlog, ylog
        for lim, log in ((xlim, xlog), (ylim, ylog)):
            if not lim[1] > lim[0] or (log and lim[0] <= 0):
                raise ValueError(f"bad axis limits {lim}")

    def _u(self, v, lim, log):
        v = np.asarray(v, dtype=float)
        if log:
            with np.errstate(divide="ignore", invalid="ignore"):
                v = np.where(v > 0, np.log10(np.where(v > 0, v, 1.0)), np.nan)
            lo, hi = math.log10(lim[0]), math.log10(lim[1])
        else:
            lo, hi = lim
        return (v - lo) / (hi - lo)

    def px(self, x, y):
        """Pixel coordinates of data points (NaN where a log axis gets a value <= 0)."""
        l, t, r, b = self.box
        return l + self._u(x, self.xlim, self.xlog) * (r - l), b - self._u(y, self.ylim, self.ylog) * (b - t)

    def frame(self, xticks=None, yticks=None, xlabels=None, grid=True, scale=2):
        """Grid, ticks with their labels, and the box. Log axes tick each decade unless ticks are given;
        xlabels replaces the x tick labels (a category axis)."""
        c, (l, t, r, b) = self.c, self.box
        if xticks is None:
            xticks = self._decades(self.xlim) if self.xlog else nice_ticks(*self.xlim)
        if yticks is None:
            yticks = self._decades(self.ylim) if self.ylog else nice_ticks(*self.ylim)
        xp, _ = self.px(xticks, [self.ylim[0]] * len(xticks))
        _, yp = self.px([self.xlim[0]] * len(yticks), yticks)
        xfmt = fmt_log_tick if self.xlog else fmt_tick
        yfmt = fmt_log_tick if self.ylog else fmt_tick
        self.ytick_w = max(len(yfmt(v)) for v in yticks) * ADVANCE * scale if yticks else 0
        for i, (v, x) in enumerate(zip(xticks, xp)):
            if grid:
                c.rect(x, t, x, b, LIGHT)
            c.rect(x, b - 5, x, b, BLACK)
            for k, line in enumerate((xlabels[i] if xlabels else xfmt(v)).split("\n")):
                c.text(x, b + 6 + k * (GLYPH_H + 2) * scale, line, scale=scale, ha="center")
        for v, y in zip(yticks, yp):
            if grid:
                c.rect(l, y, r, y, LIGHT)
            c.rect(l, y, l + 5, y, BLACK)
            c.text(l - 6, y, yfmt(v), scale=scale, ha="right", va="center")
        for x0, y0, x1, y1 in ((l, t, r, t), (l, b, r, b), (l, t, l, b), (r, t, r, b)):
            c.rect(x0, y0, x1, y1, BLACK)

    @staticmethod
    def _decades(lim):
        lo, hi = math.ceil(math.log10(lim[0]) - 1e-9), math.floor(math.log10(lim[1]) + 1e-9)
        return [10.0 ** k for k in range(lo, hi + 1)]

    def labels(self, xlabel=None, ylabel=None, title=None, scale=2):
        c, (l, t, r, b) = self.c, self.box
        if xlabel:
            c.text((l + r) / 2, b + 8 + 10 * scale, xlabel, scale=scale, ha="center")
        if ylabel:
            tick_w = getattr(self, "ytick_w", 6 * ADVANCE * scale)
            c.text(l - 10 - tick_w - GLYPH_H * scale / 2 - 4, (t + b) / 2, ylabel, scale=scale, ha="center",
                   va="center", vertical=True)
        if title:
            c.text((l + r) / 2, t - 6, title, scale=scale, ha="center", va="bottom")

    def clip(self):
        l, t, r, b = self.box
        return (l + 1, t + 1, r - 1, b - 1)

    def plot(self, x, y, color, width=2, dash=None):
        xp, yp = self.px(x, y)
        self.c.polyline(xp, yp, color, width, dash, clip=self.clip())

    def points(self, x, y, color, size=9):
        xp, yp = self.px(x, y)
        self.c.markers(xp, yp, color, size, clip=self.clip())

    def hline(self, y, color, width=2, dash=(8, 5)):
        self.plot(list(self.xlim), [y, y], color, width, dash)

    def vline(self, x, color, width=2, dash=(8, 5)):
        self.plot([x, x], list(self.ylim), color, width, dash)

    def bar(self, x, y, half_width, color, base=None):
        """A bar from `base` (the bottom of the axis by default) to y, half_width in data units of x."""
        b0 = self.ylim[0] if base is None else base
        x0, y0 = self.px(x - half_width, b0)
        x1, y1 = self.px(x + half_width, y)
        l, t, r, b = self.clip()
        self.c.rect(max(x0, l), max(min(y0, y1), t), min(x1, r), min(max(y0, y1), b), color)

    def legend(self, entries, corner="upper right", scale=2):
        """entries: (label, color, dash or None). A white box with a short line sample beside each label."""
        c, (l, t, r, b) = self.c, self.box
        line_h = (GLYPH_H + 3) * scale
        wmax = max(len(s) for s, _, _ in entries) * ADVANCE * scale
        bw, bh = 36 + wmax + 16, len(entries) * line_h + 10
        x0 = r - bw - 8 if "right" in corner else l + 8
        y0 = t + 8 if "upper" in corner else b - bh - 8
        c.rect(x0, y0, x0 + bw, y0 + bh, WHITE)
        for xa, ya, xb, yb in ((x0, y0, x0 + bw, y0), (x0, y0 + bh, x0 + bw, y0 + bh), (x0, y0, x0, y0 + bh),
                               (x0 + bw, y0, x0 + bw, y0 + bh)):
            c.rect(xa, ya, xb, yb, GREY)
        for i, (s, color, dash) in enumerate(entries):
            y = y0 + 6 + i * line_h + line_h / 2 - scale
            c.polyline([x0 + 6, x0 + 32], [y, y], color, 3, dash)
            c.text(x0 + 40, y, s, scale=scale, va="center")
