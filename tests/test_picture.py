import struct
import sys

import gdstk
import pytest

from birch_lattice import picture
from birch_lattice.devices import mos
from birch_lattice.layout import write_gds

SIGNATURE = b"\x89PNG\r\n\x1a\n"


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == SIGNATURE
    assert data[12:16] == b"IHDR"
    return struct.unpack(">II", data[16:24])


def leftovers(folder):
    return sorted(path.name for path in folder.iterdir() if path.name.startswith(".picture-"))


@pytest.fixture
def device_gds(tmp_path):
    path = tmp_path / "m.gds"
    write_gds(path, mos.mos("m", "nmos", 1.0, 0.13, 2).cell)
    return path


@pytest.fixture
def nested_gds(tmp_path):
    device = mos.mos("m", "nmos", 1.0, 0.13, 2).cell
    (x0, y0), (x1, y1) = device.bounding_box()
    pair = gdstk.Cell("pair")
    pair.add(gdstk.Reference(device), gdstk.Reference(device, (2 * (x1 - x0), 0)))
    path = tmp_path / "pair.gds"
    write_gds(path, pair)
    margin = 2 * picture.MARGIN * max(x1 - x0, y1 - y0)
    return path, (x1 - x0 + margin) / (y1 - y0 + margin)


@pytest.fixture
def two_tops_gds(tmp_path):
    library = gdstk.Library("two", unit=1e-6, precision=1e-9)
    for name in ("left", "right"):
        cell = library.new_cell(name)
        cell.add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    path = tmp_path / "two.gds"
    library.write_gds(path)
    return path


# pictures

def test_default_width(device_gds, tmp_path):
    png = tmp_path / "m.png"
    used = picture.render(str(device_gds), str(png))
    width, height = png_size(png)
    assert used == width == picture.WIDTH
    assert 0 < height
    assert png.stat().st_size <= picture.MAX_BYTES
    assert leftovers(tmp_path) == []


def test_asked_width_and_labels(device_gds, tmp_path):
    png = tmp_path / "m.png"
    assert picture.render(str(device_gds), str(png), width=640, labels=True) == 640
    assert png_size(png)[0] == 640


def test_reproducible(device_gds, tmp_path):
    first, second = tmp_path / "first.png", tmp_path / "second.png"
    picture.render(str(device_gds), str(first), width=500)
    picture.render(str(device_gds), str(second), width=500)
    assert first.read_bytes() == second.read_bytes()


def test_named_cell_sets_aspect(nested_gds, tmp_path):
    gds, aspect = nested_gds
    png = tmp_path / "m.png"
    picture.render(str(gds), str(png), cell_name="m", width=800)
    width, height = png_size(png)
    assert width / height == pytest.approx(aspect, rel=0.01)
    assert b"tEXtCell1\x00m" in png.read_bytes()


# size limit

def test_shrinks_to_fit(device_gds, tmp_path):
    png = tmp_path / "m.png"
    picture.render(str(device_gds), str(png), width=1000)
    full = png.stat().st_size
    used = picture.render(str(device_gds), str(png), width=1000, limit=full - 1)
    assert picture.MIN_WIDTH <= used < 1000
    assert png_size(png)[0] == used
    assert png.stat().st_size <= full - 1


def test_widths_stop_at_floor():
    assert list(picture.widths(1000)) == [1000, 800, 640, 512, 409, 400]
    assert list(picture.widths(300)) == [300]


def test_limit_too_small(device_gds, tmp_path):
    png = tmp_path / "m.png"
    with pytest.raises(picture.PictureError, match="over the 100 byte limit"):
        picture.render(str(device_gds), str(png), width=500, limit=100)
    assert not png.exists()
    assert leftovers(tmp_path) == []


# failures

def test_missing_gds(tmp_path):
    png = tmp_path / "m.png"
    with pytest.raises(picture.PictureError, match="no such file"):
        picture.render(str(tmp_path / "none.gds"), str(png))
    assert not png.exists()


@pytest.mark.parametrize("content", [b"", b"not a layout\n"])
def test_unreadable_gds(tmp_path, content):
    gds, png = tmp_path / "bad.gds", tmp_path / "m.png"
    gds.write_bytes(content)
    with pytest.raises(picture.PictureError, match="cannot read"):
        picture.render(str(gds), str(png))
    assert not png.exists()


def test_truncated_gds(device_gds, tmp_path):
    gds, png = tmp_path / "cut.gds", tmp_path / "m.png"
    gds.write_bytes(device_gds.read_bytes()[:400])
    with pytest.raises(picture.PictureError, match="cannot read"):
        picture.render(str(gds), str(png))
    assert not png.exists()


def test_unknown_cell(device_gds, tmp_path):
    png = tmp_path / "m.png"
    with pytest.raises(picture.PictureError, match="no cell named 'other'"):
        picture.render(str(device_gds), str(png), cell_name="other")
    assert not png.exists()


def test_several_tops(two_tops_gds, tmp_path):
    png = tmp_path / "m.png"
    with pytest.raises(picture.PictureError, match="several top cells \\(left, right\\)"):
        picture.render(str(two_tops_gds), str(png))
    assert not png.exists()
    picture.render(str(two_tops_gds), str(png), cell_name="right", width=400)
    assert png_size(png)[0] == 400


def test_failure_keeps_old_picture(device_gds, tmp_path):
    png = tmp_path / "m.png"
    png.write_bytes(b"old")
    with pytest.raises(picture.PictureError):
        picture.render(str(device_gds), str(png), width=500, limit=100)
    assert png.read_bytes() == b"old"


# command line

def test_command(device_gds, tmp_path, monkeypatch, capsys):
    png = tmp_path / "m.png"
    monkeypatch.setattr(sys, "argv", ["picture", str(device_gds), str(png), "--width", "480", "--labels"])
    picture.main()
    assert png_size(png)[0] == 480
    assert "480 px wide" in capsys.readouterr().out


def test_command_failure(two_tops_gds, tmp_path, monkeypatch, capsys):
    png = tmp_path / "m.png"
    monkeypatch.setattr(sys, "argv", ["picture", str(two_tops_gds), str(png)])
    with pytest.raises(SystemExit) as exit_info:
        picture.main()
    assert exit_info.value.code == 1
    assert "choose one with --cell" in capsys.readouterr().err
    assert not png.exists()
