from pathlib import Path

import pytest

from padweave.layout import picture

BUILT = Path("build/gds/guard_ring_n.gds")


def test_picture_of_a_built_cell(tmp_path):
    png = tmp_path / "ring.png"
    width, height = picture.picture(BUILT, png, width=200)
    assert width == 200 and 150 < height < 250
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("content", [None, b"not a layout at all"])
def test_a_missing_or_garbled_layout_is_refused(tmp_path, content):
    gds = tmp_path / "broken.gds"
    if content is not None:
        gds.write_bytes(content)
    with pytest.raises(ValueError):
        picture.picture(gds, tmp_path / "broken.png")
    assert not (tmp_path / "broken.png").exists()
