import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plot_schematics.py"
SPEC = importlib.util.spec_from_file_location("plot_schematics", SCRIPT)
plot_schematics = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_schematics)

SVG = """<svg xmlns="http://www.w3.org/2000/svg" width="1000" height="700" version="1.1">
<style type="text/css">
.l0{
  fill: #ffffff;
  stroke: #ffffff;
}
.l4{
  fill: #88dd00;
  stroke-width: 0.66;
}
</style>
<rect class="l0" x="0" y="0" width="1000" height="700"/>
<path class="l4" d="M1 2L3 4"/>
</svg>
"""


def test_styles_written_inline():
    text = plot_schematics.inline_styles(SVG)
    assert "<style" not in text and "class=" not in text
    assert '<path style="fill: #88dd00; stroke-width: 0.66;" d="M1 2L3 4"/>' in text
    assert '<rect style="fill: #ffffff; stroke: #ffffff;"' in text


def test_page_and_background_grow_together():
    text = plot_schematics.extend_page(SVG, margin=200)
    assert text.count('width="1200" height="900"') == 2


@pytest.mark.parametrize("garbled", [
    SVG.replace(".l4{", ".layer4{").replace(".l0{", ".layer0{"),
    SVG.replace('height="700"/>', 'height="699"/>'),
    "",
])
def test_garbled_drawing_fails(garbled):
    with pytest.raises((ValueError, KeyError)):
        plot_schematics.extend_page(plot_schematics.inline_styles(garbled))
