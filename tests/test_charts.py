import pytest
from PIL import Image

from weyr import WeyrError
from weyr.charts import draw
from weyr.kits import Grid, kit
from weyr.spec import corners
from weyr.tables import build_one

from conftest import require_tool

# a pfet_01v8_lvt chart drawn on the common lengths would ask for L = 0.5 um and fail, and one drawn
# without a width would fail on the two widths of pfet_01v8
GRID = Grid(widths=(5.0,), lengths=(0.5, 1.0), vgs_step=0.1, vds_step=0.3, vsb=(0.0,), noise_stride=3,
            device_lengths={"pfet_01v8_lvt": (0.75, 1.5)}, device_widths={"pfet_01v8": (2.0, 8.0)})
PNG = b"\x89PNG\r\n\x1a\n"


@pytest.fixture(scope="module")
def sky130_build(tmp_path_factory):
    require_tool("ngspice")
    build = tmp_path_factory.mktemp("build")
    folder = build / "sky130" / "gmid"
    folder.mkdir(parents=True)
    typical = next(corner for corner in corners("sky130") if corner["name"] == "tt")
    build_one(kit("sky130"), typical, folder, GRID)
    return build


def test_one_chart_per_device(sky130_build):
    paths = draw("sky130", build=sky130_build)
    folder = sky130_build / "sky130" / "gmid"
    assert paths == [folder / f"tt_{device}.png" for device in kit("sky130").table_devices]
    assert [path.name for path in paths[2:]] == ["tt_nfet_01v8_lvt.png", "tt_pfet_01v8_lvt.png"]
    for path in paths:
        assert path.read_bytes()[:8] == PNG
        assert path.stat().st_size > 10_000


def test_chart_names_the_widest_finger(sky130_build):
    paths = draw("sky130", build=sky130_build)
    titles = {path.name: Image.open(path).text["Title"] for path in paths}
    assert titles["tt_pfet_01v8.png"].startswith("sky130 pfet_01v8, W = 8 µm per finger, corner tt")
    assert titles["tt_nfet_01v8.png"].startswith("sky130 nfet_01v8, W = 5 µm per finger")


def test_missing_table_is_reported(tmp_path):
    with pytest.raises(WeyrError, match="no gm/ID table for sg13g2 at tt; run weyr tables sg13g2"):
        draw("sg13g2", build=tmp_path)
