"""Testbench decks around the whole PLL, shared by the blocks and loop benches."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SWITCH_DRIVER = ROOT / "benches" / "switch_driver.spice"

REFERENCE_HZ = 50e6
CONTROL_RESISTANCE = 1e3  # ohms between a bench control source and its pin
REFERENCE_RESISTANCE = 200.0  # ohms, the reference's source impedance
REFERENCE_EDGE = 200e-12  # reference rise and fall
START_RELEASE = 1e-9  # the ring's start pull-down is released here


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def control(name, level):
    """A static control pin driven through a source resistance."""
    return f"v_{name} {name}_drive 0 {level}\nr_{name} {name}_drive {name} {CONTROL_RESISTANCE:g}\n"


def stepped(name, levels, dwell, lead=0.0, edge=100e-12):
    """A control pin that holds levels[k] from lead + k*dwell, through a source resistance."""
    points = [f"0 {levels[0]}"]
    for index in range(1, len(levels)):
        when = lead + index * dwell
        points += [f"{when:.6e} {levels[index - 1]}", f"{when + edge:.6e} {levels[index]}"]
    return f"v_{name} {name}_drive 0 pwl({' '.join(points)})\nr_{name} {name}_drive {name} {CONTROL_RESISTANCE:g}\n"


def pll_instance():
    phases = " ".join(f"ph{index}" for index in range(16))
    return ("xpll vdd 0 ref en bypass start n0 n1 n2 n3 band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 trim4\n"
            f"+ force_lo force_mid force_hi pump_en close {phases}\n+ phase_ok cnt_clk vctl vreg pll\n")


def loads():
    """Each phase drives one ADC sampling-switch driver input."""
    lines = [f'.include "{SWITCH_DRIVER}"']
    lines += [f"xload{index} ph{index} vreg 0 switch_driver" for index in range(16)]
    lines += ["xcount cnt_clk 0 0 0 vdd vdd count_q sky130_fd_sc_hd__dfxtp_1"]
    return "\n".join(lines) + "\n"


def supplies():
    return "v_vdd vdd 0 {vdd}\n"


def start_pulse():
    return (f"v_start start_drive 0 pwl(0 {{vdd}} {START_RELEASE:.3e} {{vdd}} {START_RELEASE + 100e-12:.3e} 0)\n"
            f"r_start start_drive start {CONTROL_RESISTANCE:g}\n")


def static_controls(n, band, trim, pump_enabled, force=None):
    text = control("en", "{vdd}") + control("bypass", 0)
    text += "".join(control(f"n{index}", f"{{vdd*{bit}}}") for index, bit in enumerate(bits(n, 4)))
    if band is not None:
        text += "".join(control(f"band{index}", f"{{vdd*{bit}}}") for index, bit in enumerate(bits(band, 5)))
    text += "".join(control(f"trim{index}", f"{{vdd*{bit}}}") for index, bit in enumerate(bits(trim, 5)))
    for name in ("force_lo", "force_mid", "force_hi"):
        text += control(name, "{vdd}" if force == name else 0)
    if pump_enabled is not None:
        text += control("pump_en", "{vdd}" if pump_enabled else 0)
        text += control("close", "{vdd}" if pump_enabled else 0)
    return text


def band_sweep(dwell, lead):
    """All 32 band codes in turn, each held for dwell, code 0 from the start."""
    text = ""
    for index in range(5):
        levels = [f"{{vdd*{(code >> index) & 1}}}" for code in range(32)]
        text += stepped(f"band{index}", levels, dwell, lead)
    return text


def reference(first_edge, period=1 / REFERENCE_HZ):
    """The reference clock: real edges through a source impedance."""
    high = period / 2 - REFERENCE_EDGE
    return (f"v_ref ref_drive 0 pulse(0 {{vdd}} {first_edge:.6e} {REFERENCE_EDGE:.3e} {REFERENCE_EDGE:.3e} "
            f"{high:.6e} {period:.6e})\nr_ref ref_drive ref {REFERENCE_RESISTANCE:g}\n")


def tuning(vctl, dwell, options, lead):
    """The PLL with its pump off and vctl held from a bench source, stepping through every band."""
    return ("* SOURCES\n" + supplies() + start_pulse() + static_controls(12, None, 0, False) + band_sweep(dwell, lead)
            + control("vctl", vctl) + "v_ref ref 0 0\n"
            + "* DEVICE UNDER TEST\n" + pll_instance()
            + "* LOADS\n" + loads()
            + f".option {options}\n")


def tuning_at(band, vctl, options):
    """The PLL with its pump off and vctl held from a bench source, at one band."""
    return ("* SOURCES\n" + supplies() + start_pulse() + static_controls(12, band, 0, False)
            + control("vctl", vctl) + "v_ref ref 0 0\n"
            + "* DEVICE UNDER TEST\n" + pll_instance()
            + "* LOADS\n" + loads()
            + f".option {options}\n")


def closed_loop(n, band, trim, vctl, first_edge, options, filter_node, close):
    """The whole PLL from preset band and control voltage. The pump is enabled from the start and the loop
    is closed at close (never if None); the reference starts at first_edge (idle if None)."""
    ic = f".ic v(xpll.vctl)={vctl:.5f} v(xpll.xfilter.{filter_node})={vctl:.5f}\n"
    reference_text = reference(first_edge) if first_edge is not None else "v_ref ref 0 0\n"
    pump = control("pump_en", "{vdd}")
    if close is None:
        pump += control("close", 0)
    else:
        pump += (f"v_close close_drive 0 pwl(0 0 {close:.4e} 0 {close + 100e-12:.4e} {{vdd}})\n"
                 f"r_close close_drive close {CONTROL_RESISTANCE:g}\n")
    return ("* SOURCES\n" + supplies() + start_pulse() + static_controls(n, band, trim, None) + pump + reference_text
            + "* DEVICE UNDER TEST\n" + pll_instance()
            + "* LOADS\n" + loads()
            + "* PRESET\n" + ic
            + f".option {options}\n")
