"""Minimal RGB canvas, 3x5 bitmap text and a deterministic PNG writer."""

import struct
import zlib

import numpy as np


WHITE = (255, 255, 255)
BLACK = (0, 0, 0)

SIGNATURE = b"\x89PNG\r\n\x1a\n"
COMPRESSION_LEVEL = 9

# Glyphs are 5 rows high; q has a sixth row that hangs below the line as its descender.
GLYPHS = {
    "0": ("###", "#.#", "#.#", "#.#", "###"),
    "1": (".#.", "##.", ".#.", ".#.", "###"),
    "2": ("###", "..#", "###", "#..", "###"),
    "3": ("###", "..#", ".##", "..#", "###"),
    "4": ("#.#", "#.#", "###", "..#", "..#"),
    "5": ("###", "#..", "###", "..#", "###"),
    "6": ("###", "#..", "###", "#.#", "###"),
    "7": ("###", "..#", "..#", ".#.", ".#."),
    "8": ("###", "#.#", "###", "#.#", "###"),
    "9": ("###", "#.#", "###", "..#", "###"),
    ".": (".", ".", ".", ".", "#"),
    "-": ("...", "...", "###", "...", "..."),
    " ": ("..", "..", "..", "..", ".."),
    "a": ("...", ".##", "#.#", "#.#", ".##"),
    "k": ("#..", "#.#", "##.", "#.#", "#.#"),
    "q": ("...", ".##", "#.#", "#.#", ".##", "..#"),
}


def blank(width, height, color=WHITE):
    """Return a height x width x 3 canvas filled with one colour."""
    if not (isinstance(width, int) and isinstance(height, int)) or width < 1 or height < 1:
        raise ValueError(f"canvas size must be positive whole pixels, not {width!r} x {height!r}")
    canvas = np.empty((height, width, 3), dtype=np.uint8)
    canvas[:, :] = _color(color)
    return canvas


def fill(canvas, left, top, right, bottom, color):
    """Fill the rectangle of columns left..right-1 and rows top..bottom-1, clipped to the canvas."""
    _check_canvas(canvas)
    height, width = canvas.shape[:2]
    left, right = max(0, int(left)), min(width, int(right))
    top, bottom = max(0, int(top)), min(height, int(bottom))
    if left < right and top < bottom:
        canvas[top:bottom, left:right] = _color(color)


def line(canvas, start, end, color, thickness=1):
    """Draw a straight line between two (column, row) points with square pixels of the given thickness."""
    _check_canvas(canvas)
    if not isinstance(thickness, int) or thickness < 1:
        raise ValueError(f"line thickness must be a positive whole number of pixels, not {thickness!r}")
    (column_start, row_start), (column_end, row_end) = start, end
    count = int(max(abs(column_end - column_start), abs(row_end - row_start))) + 1
    columns = np.rint(np.linspace(column_start, column_end, count)).astype(int)
    rows = np.rint(np.linspace(row_start, row_end, count)).astype(int)
    offset = (thickness - 1) // 2
    for column, row in zip(columns, rows):
        fill(canvas, column - offset, row - offset, column - offset + thickness, row - offset + thickness, color)


def text_width(string, scale=2):
    """Width in pixels of a string drawn by text()."""
    return scale * (sum(len(_glyph(character)[0]) for character in string) + max(len(string) - 1, 0))


def text(canvas, left, top, string, color=BLACK, scale=2):
    """Draw a string with its top left corner at (left, top); each font pixel becomes a scale x scale square."""
    _check_canvas(canvas)
    if not isinstance(scale, int) or scale < 1:
        raise ValueError(f"text scale must be a positive whole number, not {scale!r}")
    column = int(left)
    for character in string:
        glyph = _glyph(character)
        for row_index, row in enumerate(glyph):
            for column_index, pixel in enumerate(row):
                if pixel == "#":
                    x = column + scale * column_index
                    y = int(top) + scale * row_index
                    fill(canvas, x, y, x + scale, y + scale, color)
        column += scale * (len(glyph[0]) + 1)


def encode(canvas, software):
    """Return the canvas as 8-bit RGB PNG bytes with a tEXt chunk naming the generating software."""
    _check_canvas(canvas)
    if not isinstance(software, str) or not software or "\0" in software:
        raise ValueError("software must be a non-empty string without NUL characters")
    try:
        software_bytes = software.encode("latin-1")
    except UnicodeEncodeError as error:
        raise ValueError(f"software text must be Latin-1 for a PNG tEXt chunk: {software!r}") from error

    height, width = canvas.shape[:2]
    header = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)

    # Filter type 0 on every row
    rows = np.zeros((height, 1 + 3 * width), dtype=np.uint8)
    rows[:, 1:] = canvas.reshape(height, 3 * width)
    data = zlib.compress(rows.tobytes(), COMPRESSION_LEVEL)

    return (SIGNATURE + _chunk(b"IHDR", header) + _chunk(b"tEXt", b"Software\0" + software_bytes)
            + _chunk(b"IDAT", data) + _chunk(b"IEND", b""))


def write(path, canvas, software):
    """Write the canvas to path as PNG; return the bytes written."""
    content = encode(canvas, software)
    with open(path, "wb") as handle:
        handle.write(content)
    return content


def _chunk(kind, payload):
    return struct.pack(">I", len(payload)) + kind + payload + struct.pack(">I", zlib.crc32(kind + payload))


def _glyph(character):
    if character not in GLYPHS:
        raise ValueError(f"the bitmap font has no glyph for {character!r}")
    return GLYPHS[character]


def _color(color):
    if len(color) != 3 or any(not isinstance(value, int) or not 0 <= value <= 255 for value in color):
        raise ValueError(f"colour must be three whole numbers from 0 to 255, not {color!r}")
    return np.array(color, dtype=np.uint8)


def _check_canvas(canvas):
    if not isinstance(canvas, np.ndarray) or canvas.dtype != np.uint8 or canvas.ndim != 3 or canvas.shape[2] != 3:
        raise ValueError("canvas must be a height x width x 3 array of uint8")
    if canvas.shape[0] < 1 or canvas.shape[1] < 1:
        raise ValueError("canvas must hold at least one pixel")
