from pathlib import Path

import pytest

from jorvel import area
from jorvel.area import AreaError

CASES = Path(__file__).parent / "cases"
CELLS = {"sky130_fd_sc_hd__inv_1": 3.75}


def small():
    return area.read_netlists([CASES / "area_small.spice"])


def wrapped(line):
    return f".subckt top a b vss\n{line}\n.ends top\n"


# DEVICE AREAS

def test_known_areas_of_a_small_netlist():
    found = area.tally(small(), "top", CELLS)
    assert found.transistor == pytest.approx(2 * (1 + 1) + 3)
    assert found.resistor == pytest.approx(2 * 5)
    assert found.tub == pytest.approx(30)
    assert found.cells == pytest.approx(3.75)


def test_a_subcircuit_placed_twice_counts_twice():
    text = small()
    unit = area.tally(text, "unit", CELLS)
    assert (unit.transistor, unit.resistor) == pytest.approx((2, 5))
    assert area.instances(text, "top", "unit") == 2
    left = area.tally(text, "top", CELLS, leave_out=("unit",))
    whole = area.tally(text, "top", CELLS)
    assert whole.transistor - left.transistor == pytest.approx(2 * unit.transistor)
    assert whole.resistor - left.resistor == pytest.approx(2 * unit.resistor)


def test_stacked_capacitors_take_the_largest_layer():
    # 100 of MOS capacitor under 120 of cap_mim_m3_1 under 80 of cap_mim_m3_2
    assert area.tally(small(), "stack", CELLS).capacitor == pytest.approx(120)
    assert area.tally(small(), "stack", CELLS).transistor == 0


def test_capacitors_of_one_layer_add():
    text = wrapped("XC1 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10\nXC2 b vss sky130_fd_pr__cap_mim_m3_1 w=5 l=4")
    assert area.tally(text, "top", CELLS).capacitor == pytest.approx(120)


def test_multiplicity_counts():
    assert area.device_area("XM1 a b c c sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=4".split()) == ("transistor", 4.0)
    assert area.device_area("XM1 c b c c sky130_fd_pr__nfet_01v8 W=2 L=0.5".split()) == ("mos_capacitor", 1.0)


def test_outlines_count_fingers_contacts_and_heads():
    assert area.device_outline("XM1 a b c c sky130_fd_pr__nfet_01v8 W=2 L=0.5".split()) == pytest.approx(2.4 * 1.5)
    assert area.device_outline("XM1 a b c c sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=4".split()) == pytest.approx(14.4)
    assert area.device_outline("XM2 a b c d sky130_fd_pr__pfet_01v8_lvt W=4 L=0.25 nf=2".split()) == pytest.approx(
        2.4 * 2.0)
    assert area.device_outline("XR1 a b c sky130_fd_pr__res_high_po w=0.5 l=10".split()) == pytest.approx(0.9 * 11)
    unit = area.tally(small(), "unit", CELLS)
    assert unit.outline == pytest.approx(3.6 + 4.8 + 9.9)
    with pytest.raises(AreaError):
        area.device_outline("XM1 a b c c sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1.5".split())
    with pytest.raises(AreaError):
        area.device_outline("XC1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10".split())


def test_blocks_placed_in_the_top_add_up_to_it():
    text = small()
    blocks = area.placed_blocks(text, "top", CELLS)
    assert blocks["unit"][0] == 2
    assert blocks["top"][1].transistor == pytest.approx(3)
    for name in ("transistor", "resistor", "outline", "capacitor", "tub", "cells"):
        assert sum(count * getattr(found, name) for count, found in blocks.values()) == pytest.approx(
            getattr(area.tally(text, "top", CELLS), name))


# BAD INPUT

def test_an_unknown_device_type_fails():
    for line in ("XQ1 c b e sky130_fd_pr__npn_05v5_W1p00L1p00", "M1 d g s b nmos w=1 l=1", "R1 a b 10k",
                 "Xu a b nowhere"):
        with pytest.raises(AreaError):
            area.tally(wrapped(line), "top", CELLS)


def test_a_standard_cell_the_liberty_lacks_fails():
    with pytest.raises(AreaError):
        area.tally(wrapped("Xg a b vss vss b b y sky130_fd_sc_hd__nand3_1"), "top", CELLS)


def test_an_unparsable_line_fails():
    for line in ("XM1 a b vss vss sky130_fd_pr__nfet_01v8 W={w} L=0.15", "XM1 a b vss vss sky130_fd_pr__nfet_01v8 W=1",
                 "XM1 a b vss sky130_fd_pr__nfet_01v8 W=1 L=0.15", "XR1 a b vss sky130_fd_pr__res_high_po w=-1 l=5",
                 "XD1 sky130_fd_pr__model__parasitic__diode_ps2dn area=30"):
        with pytest.raises(AreaError):
            area.tally(wrapped(line), "top", CELLS)


def test_an_unclosed_subcircuit_fails():
    with pytest.raises(AreaError):
        area.tally(".subckt top a vss\nXM1 a a vss vss sky130_fd_pr__nfet_01v8 W=1 L=1\n", "top", CELLS)


def test_a_subcircuit_defined_twice_fails(tmp_path):
    copy = tmp_path / "copy.spice"
    copy.write_text((CASES / "area_small.spice").read_text())
    with pytest.raises(AreaError):
        area.read_netlists([CASES / "area_small.spice", copy])


def test_a_missing_file_fails():
    with pytest.raises(AreaError):
        area.read_netlists([CASES / "area_small.spice", CASES / "area_missing.spice"])
    with pytest.raises(AreaError):
        area.liberty_areas(CASES / "area_missing.lib")
    with pytest.raises(AreaError):
        area.drawn_area(CASES / "area_missing.gds", "ring")


# LIBERTY AND SYNTHESIS REPORT

def test_liberty_areas_are_read_by_cell():
    found = area.liberty_areas(CASES / "area_cells.lib")
    assert found == {"sky130_fd_sc_hd__inv_1": 3.7536, "sky130_fd_sc_hd__nand2_1": 3.7536,
                     "sky130_fd_sc_hd__dfxtp_1": 20.0192}


def test_chip_area_is_read_from_the_report():
    report = ("     1105 1.04E+04 cells\n        4   35.034   sky130_fd_sc_hd__a2111oi_0\n\n"
              "   Chip area for module '\\jorvel_logic': 10369.945600\n")
    assert area.chip_area(report, "jorvel_logic") == pytest.approx(10369.9456)


def test_an_unmapped_cell_or_no_area_fails():
    with pytest.raises(AreaError):
        area.chip_area("        2   $_DFF_PN0_\n\n   Area for cell type $_DFF_PN0_ is unknown!\n", "jorvel_sync")
    with pytest.raises(AreaError):
        area.chip_area("     4   35.034   sky130_fd_sc_hd__a2111oi_0\n", "jorvel_logic")


# DRAWN AREA

def test_drawn_area_is_the_bounding_box(tmp_path):
    db = pytest.importorskip("klayout.db")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ring")
    metal = layout.layer(68, 20)
    cell.shapes(metal).insert(db.DBox(0, 0, 10, 2))
    cell.shapes(metal).insert(db.DBox(8, 0, 10, 5))
    path = tmp_path / "ring.gds"
    layout.write(str(path))
    assert area.drawn_area(path, "ring") == pytest.approx(50)
    with pytest.raises(AreaError):
        area.drawn_area(path, "core")
