import pytest

from jorvel import decks
from jorvel.decks import GuideError
from tools import op_guide


def write(tmp_path, text):
    path = tmp_path / "guide.txt"
    path.write_text(text)
    return path


def test_guide_is_read_by_corner(tmp_path):
    path = write(tmp_path, "* a guide\ntt vreg 1.3503\ntt xpll.vref 1.1650\nff_cold xpll.vref 1.1811\n")
    assert decks.read_guide(path) == {"tt": {"vreg": 1.3503, "xpll.vref": 1.1650}, "ff_cold": {"xpll.vref": 1.1811}}


def test_nodeset_names_the_nodes_as_written(tmp_path):
    path = write(tmp_path, "* a guide\ntt vreg 1.3503\ntt xpll.vref 1.1650\nss_hot vreg 1.3576\n")
    assert decks.operating_point_guide("tt", path=path) == ".nodeset v(vreg)=1.3503 v(xpll.vref)=1.1650\n"


def test_long_guide_is_split_into_lines(tmp_path):
    path = write(tmp_path, "".join(f"tt xpll.xbias.n{index} 0.{index}\n" for index in range(1, 10)))
    lines = decks.operating_point_guide("tt", path=path).splitlines()
    assert len(lines) == 2 and all(line.startswith(".nodeset v(xpll.xbias.n") for line in lines)
    assert "v(xpll.xbias.n9)=0.9000" in lines[1]


def test_project_guide_holds_every_corner():
    for corner in ("tt", "ss_hot", "ff_cold"):
        text = decks.operating_point_guide(corner)
        assert text.startswith(".nodeset v(vreg)=1.3") and "v(xpll.vref)=1.1" in text and "v(xpll.xbias.vbn)=" in text


def test_whole_pll_decks_carry_the_guide(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_cold")
    ff_cold = decks.closed_loop(12, 6, 10, 0.8, None, "reltol=1e-3", None)
    assert ".nodeset v(vreg)=1.3630" in ff_cold
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert ".nodeset v(vreg)=1.3503" in decks.pll_instance()


def test_deck_outside_signoff_has_no_guide(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert ".nodeset" not in decks.pll_instance()


def test_corner_missing_from_the_guide_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    with pytest.raises(GuideError):
        decks.pll_instance()
    with pytest.raises(GuideError):
        decks.operating_point_guide("ss_hot", path=write(tmp_path, "tt vreg 1.3503\n"))


@pytest.mark.parametrize("text", ["", "* only a title\n", "tt vreg\n", "tt vreg 1.3503 V\n", "tt vreg high\n",
                                  "tt vreg 18.1\n", "tt vreg nan\n"])
def test_garbled_guide_fails(tmp_path, text):
    with pytest.raises(GuideError):
        decks.read_guide(write(tmp_path, text))


def test_absent_guide_fails(tmp_path):
    with pytest.raises(GuideError):
        decks.read_guide(tmp_path / "absent.txt")


PRINTED = "\n".join(["vreg = 1.363145e+00", "xpll.vref = 1.178561e+00", "xpll.vref_ldo = 1.178561e+00",
                     "xpll.ib_ldo = 7.685e-01", "xpll.ib_pump = 8.819e-01", "xpll.ib_vtoi = 1.89e+00",
                     "m.xpll.xbias.xm1.msky130_fd_pr__nfet_01v8#body = 7.8e-12", "xpll.xring.p0 = 1.2e+00"]
                    + [f"xpll.xbias.n{index} = 0.{index}" for index in range(1, 10)]
                    + ["xpll.xldo.xcore.gate = 6.0e-01"])


def test_print_all_is_read_for_the_own_nodes():
    nodes = dict(op_guide.guide_nodes(PRINTED))
    assert nodes["vreg"] == pytest.approx(1.363145) and nodes["xpll.xldo.xcore.gate"] == pytest.approx(0.6)
    assert nodes["xpll.xbias.n3"] == pytest.approx(0.3)
    assert "xpll.xring.p0" not in nodes and not any("#" in node for node in nodes)


def test_print_all_without_vreg_or_bias_fails():
    with pytest.raises(Exception):
        op_guide.guide_nodes(PRINTED.replace("vreg = 1.363145e+00", ""))
    with pytest.raises(Exception):
        op_guide.guide_nodes("vreg = 1.3\nxpll.vref = 1.17\n")
