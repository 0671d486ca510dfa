#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import tempfile

# Width in pixels of each drawing, wide enough for the device sizes to be read.
CELLS = {
    "sram_cell10t": 1400,
    "sram_sa": 2200,
    "sram_lc": 1400,
    "sram_colper": 1300,
}


def export_svg(schematic, svg):
    rcfile = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/xschem/xschemrc")
    subprocess.run(["xschem", "-q", "-x", "--rcfile", rcfile, "--tcl", "set dark_colorscheme 0",
                    "--svg", "--plotfile", svg, schematic], check=True, capture_output=True)
    if not os.path.exists(svg) or os.path.getsize(svg) == 0:
        raise RuntimeError(f"xschem wrote no drawing of {schematic}")


def inline_styles(text):
    """Write each class's style into its elements and drop the style sheet."""
    styles = {name: " ".join(line.strip() for line in body.strip().splitlines())
              for name, body in re.findall(r"\.(l\d+)\{([^}]*)\}", text)}
    if not styles:
        raise ValueError("no layer styles in the SVG")
    text = re.sub(r'class="(l\d+)"', lambda match: f'style="{styles[match.group(1)]}"', text)
    return re.sub(r"<style.*?</style>", "", text, flags=re.S)


def extend_page(text, margin=200):
    """Grow the page and its background to the right and downwards."""
    page = re.search(r'<svg [^>]*width="(\d+)" height="(\d+)"', text)
    if not page:
        raise ValueError("no page size in the SVG")
    old = f'width="{page.group(1)}" height="{page.group(2)}"'
    new = f'width="{int(page.group(1)) + margin}" height="{int(page.group(2)) + margin}"'
    if text.count(old) != 2:
        raise ValueError("page and background differ in size")
    return text.replace(old, new)


def plot(schematic, png, width):
    with tempfile.TemporaryDirectory() as folder:
        svg = os.path.join(folder, "drawing.svg")
        export_svg(schematic, svg)
        # ImageMagick's own SVG reader stops on xschem's class styles in the larger sheets
        # ("vector graphics nested too deeply"), so the styles are written inline first.
        # xschem fits the sheet to its page with its own font sizes, and DejaVu text can
        # run past the lower edge, so the page is grown before drawing and trimmed after.
        with open(svg) as source:
            text = extend_page(inline_styles(source.read()))
        with open(svg, "w") as target:
            target.write(text)
        subprocess.run(["magick", "-limit", "thread", "1", "-font", "DejaVu-Sans",
                        "-density", "300", svg, "-trim", "+repage", "-resize", f"{width}x",
                        "-bordercolor", "white", "-border", "20",
                        "-colors", "64", "-depth", "8", "-strip", f"PNG8:{png}"],
                       check=True, capture_output=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the leaf schematics for the datasheet")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("cells", nargs="*", help=f"any of {', '.join(CELLS)}; all by default")
    args = parser.parse_args(argv)
    unknown = set(args.cells) - set(CELLS)
    if unknown:
        parser.error(f"no drawing width for {', '.join(sorted(unknown))}")
    for cell in args.cells or CELLS:
        png = os.path.join(args.out, f"{cell}_schematic.png")
        plot(os.path.join("xschem", f"{cell}.sch"), png, CELLS[cell])
        print(f"{png}: {os.path.getsize(png)} bytes")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
