from pathlib import Path

import pytest

from jorvel import netlist
from jorvel.netlist import NetlistError

CASES = Path(__file__).parent / "cases"


def test_devices_are_counted_through_the_hierarchy():
    text = (CASES / "ring_netlist.spice").read_text()
    assert netlist.devices(text, "cell") == 2
    assert netlist.devices(text, "core") == 7


def test_an_unknown_subcircuit_fails():
    text = (CASES / "ring_netlist.spice").read_text()
    with pytest.raises(NetlistError):
        netlist.devices(text, "ring")


def test_an_unclosed_subcircuit_fails():
    with pytest.raises(NetlistError):
        netlist.subcircuits(".subckt cell a b\nxm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
