import pytest

from jorvel import decks
from jorvel.decks import GuideError


def write(tmp_path, text):
    path = tmp_path / "guide.txt"
    path.write_text(text)
    return path


def test_guide_is_read_by_corner(tmp_path):
    path = write(tmp_path, "* a guide\ntt vref 1.1652\ntt vref_ldo 1.1650\nff_cold vref 1.1811\n")
    guide = decks.read_guide(path)
    assert guide == {"tt": {"vref": 1.1652, "vref_ldo": 1.1650}, "ff_cold": {"vref": 1.1811}}


def test_nodeset_names_the_nodes_inside_the_pll(tmp_path):
    path = write(tmp_path, "* a guide\ntt vref 1.1652\ntt vref_ldo 1.1650\n")
    assert (decks.operating_point_guide("tt", path=path)
            == ".nodeset v(xpll.vref)=1.1652 v(xpll.vref_ldo)=1.1650\n")
    assert decks.operating_point_guide("tt", prefix="", path=path) == ".nodeset v(vref)=1.1652 v(vref_ldo)=1.1650\n"


def test_project_guide_holds_every_corner():
    for corner in ("tt", "ss_hot", "ff_cold"):
        line = decks.operating_point_guide(corner)
        assert line.startswith(".nodeset v(xpll.vref)=1.1") and "v(xpll.vref_ldo)=1.1" in line


def test_whole_pll_decks_carry_the_guide(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_cold")
    assert ".nodeset v(xpll.vref)=1.1811 v(xpll.vref_ldo)=1.1811\n" in decks.pll_instance()
    assert ".nodeset v(xpll.vref)=1.1811" in decks.tuning_at(4, 0.9, "reltol=1e-3")
    oscillator = decks.oscillator(4, 0.9, "reltol=1e-3")
    assert ".nodeset v(vref)=1.1811 v(vref_ldo)=1.1811\n" in oscillator and "xpll." not in oscillator
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert ".nodeset v(xpll.vref)=1.1652" in decks.pll_instance()


def test_deck_outside_signoff_has_no_guide(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert ".nodeset" not in decks.pll_instance()


def test_corner_missing_from_the_guide_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "sf_cold")
    with pytest.raises(GuideError):
        decks.pll_instance()
    with pytest.raises(GuideError):
        decks.operating_point_guide("sf_cold", path=write(tmp_path, "tt vref 1.1652\n"))


@pytest.mark.parametrize("text", ["", "* only a title\n", "tt vref\n", "tt vref 1.1652 V\n", "tt vref high\n",
                                  "tt vref 18.1\n", "tt vref nan\n"])
def test_garbled_guide_fails(tmp_path, text):
    with pytest.raises(GuideError):
        decks.read_guide(write(tmp_path, text))


def test_absent_guide_fails(tmp_path):
    with pytest.raises(GuideError):
        decks.read_guide(tmp_path / "absent.txt")
