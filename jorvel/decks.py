"""Testbench decks around the whole PLL and around the blocks that set the ring's frequency, shared by the benches."""

import math
import os
from pathlib import Path

from jorvel import spice

ROOT = Path(__file__).resolve().parent.parent
SWITCH_DRIVER = ROOT / "benches" / "switch_driver.spice"
GUIDE = ROOT / "tests" / "cases" / "op_guide.txt"

REFERENCE_HZ = 50e6
CONTROL_RESISTANCE = 1e3  # ohms between a bench control source and its pin
REFERENCE_RESISTANCE = 200.0  # ohms, the reference's source impedance
REFERENCE_EDGE = 200e-12  # reference rise and fall
START_RELEASE = 1e-9  # the ring's start pull-down is released here

# TIME STEP OF THE WHOLE-LOOP RUNS
# At ff, -40 C and 1.89 V, 33 ps steps overran the divider's edges: a tenth of the points were rejected and Newton
# took 16 iterations a point against 5 at tt. At 25 ps the same 150 ns took 97 s instead of about 200 s (oscillator
# deck at ff_cold, schematic), so the fast process gets the shorter step.
LOCK_STEP = 33e-12  # about 50 points a ring cycle at 600 MHz
FAST_LOCK_STEP = 25e-12

# With the averaging rings the tuning runs at ff_cold, which reach 1.06 GHz, failed Newton at every cell's transition
# at 25 ps: 636 of 5,249 points were rejected in the first 80 ns of a run, at 16 iterations a point. At 20 ps none
# was, and the 80 ns took 25 s instead of 88 s. It reads the ring 0.15 % faster than 25 ps does at 600 MHz, where
# the lock run rejects almost no point (tuning and probe decks at ff_cold, schematic).
FAST_TUNING_STEP = 20e-12


def lock_step(process):
    """Largest time step of the lock run and of every run whose ring frequency it relies on."""
    return FAST_LOCK_STEP if process == "ff" else LOCK_STEP


def tuning_step(process):
    """Largest time step of the runs that sweep the ring across its bands."""
    return FAST_TUNING_STEP if process == "ff" else LOCK_STEP


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def control(name, level):
    """A static control pin driven through a source resistance."""
    return f"v_{name} {name}_drive 0 {level}\nr_{name} {name}_drive {name} {CONTROL_RESISTANCE:g}\n"


# OPERATING POINT GUIDE
# With the matched bias and the phase buffer sized for spacing, the whole PLL's operating point at ff_cold failed
# gmin and source stepping in the loop bench's probe run, and the transient operating point that followed was still
# running after 36 CPU minutes. Each of the two changes alone converged. A nodeset of VREG and of the bias's and
# the regulator's own nodes lets source stepping finish there. It only guides the first iterations, so the settled
# answer is the same.
class GuideError(ValueError):
    """A guide file that is missing, garbled or lacks the corner."""


def read_guide(path=GUIDE):
    """Node voltages by corner from a guide file: comment lines starting with '*', then 'corner node volts' rows."""
    path = Path(path)
    if not path.exists():
        raise GuideError(f"{path} is not there")
    guide = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        try:
            corner, node, volts = fields
            volts = float(volts)
        except ValueError:
            raise GuideError(f"{path}:{number}: '{line}' is not 'corner node volts'") from None
        if not (math.isfinite(volts) and -0.1 <= volts <= 2.0):
            raise GuideError(f"{path}:{number}: {volts} V lies outside the supply")
        guide.setdefault(corner, {})[node] = volts
    if not guide:
        raise GuideError(f"{path} holds no node voltages")
    return guide


def operating_point_guide(corner=None, path=GUIDE):
    """.nodeset lines for VREG and the PLL's bias and regulator nodes at a corner, the one that signoff set if none
    is given. The guide names each node as a whole-PLL deck does (vreg, xpll.vref, xpll.xbias.vbn).

    A deck written outside signoff, with no corner at all, gets none. Every bench reads its corner through
    spice.corner(), which fails there, so such a deck is never simulated by a bench."""
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        return ""
    guide = read_guide(path)
    if corner not in guide:
        raise GuideError(f"{path} has no operating point at {corner}")
    return spice.nodesets(guide[corner], form=".4f")


def pll_instance():
    phases = " ".join(f"ph{index}" for index in range(16))
    return ("xpll vdd 0 ref en bypass start n0 n1 n2 n3 band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 trim4\n"
            f"+ force_lo force_mid force_hi pump_en close {phases}\n+ phase_ok cnt_clk vctl vreg pll\n"
            + operating_point_guide())


PHASE_WIRE = "5f"  # estimated wire load, about 50 um from a phase buffer to its switch driver


def loads(counter=True):
    """Each phase drives one ADC sampling-switch driver input through its wire, and cnt_clk the logic's counter."""
    lines = [f'.include "{SWITCH_DRIVER}"']
    lines += [f"xload{index} ph{index} vreg 0 switch_driver" for index in range(16)]
    lines += [f"cw_ph{index} ph{index} 0 {PHASE_WIRE}" for index in range(16)]
    if counter:
        lines += ["xcount cnt_clk 0 0 0 vdd vdd count_q sky130_fd_sc_hd__dfxtp_1"]
    return "\n".join(lines) + "\n"


def bias_and_regulator(supply):
    """Sources and devices of a deck of bias and regulator alone, enabled with the reference filter in place."""
    return (f"* SOURCES\n{supply}\n" + control("en", "{vdd}") + control("bypass", 0)
            + "* DEVICES UNDER TEST\nxbias vdd 0 en bypass vref vref_ldo ib_ldo ib_pump ib_vtoi bias\n"
            + "xldo vdd 0 en vref_ldo ib_ldo vreg ldo\n")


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


def reference(first_edge, period=1 / REFERENCE_HZ):
    """The reference clock: real edges through a source impedance."""
    high = period / 2 - REFERENCE_EDGE
    return (f"v_ref ref_drive 0 pulse(0 {{vdd}} {first_edge:.6e} {REFERENCE_EDGE:.3e} {REFERENCE_EDGE:.3e} "
            f"{high:.6e} {period:.6e})\nr_ref ref_drive ref {REFERENCE_RESISTANCE:g}\n")


# DIVIDER INPUT
# Benches of the ring alone leave the divider out and load the tap stage with its input: the first 2/3 cell's two
# flip-flops and the prescaler's buffer, 8.3 um of gate at L = 0.15 um, about 12 fF beside the wire.
DIVIDER_INPUT = "12f"


def ring_path(reference_offset=((0.0, 0.0),)):
    """What sets the ring's frequency, as netlist lines: bias, regulator, V-to-I, band decode, ring, the phase
    buffers with their averaging ring and the divider's tap stage with its dummies. The divider, detector, pump and filter are left out.

    A source in series between the bias's vref_ldo and the regulator's reference input moves VREG through the real
    regulator: reference_offset is a list of (time, volts) corners of its waveform."""
    points = " ".join(f"{when:.6e} {volts:.6e}" for when, volts in reference_offset)
    phases = " ".join(f"r{index}" for index in range(16))
    lines = ["* BIAS AND REGULATOR",
             "xbias vdd 0 en bypass vref vref_ldo ib_ldo ib_pump ib_vtoi bias",
             f"v_reference_step ldo_reference vref_ldo pwl({points})",
             "xldo vdd 0 en ldo_reference ib_ldo vreg ldo",
             "* OSCILLATOR",
             "xvtoi vreg 0 vctl vlat vtoi",
             "xdecode vdd 0 band0 band1 band2 band3 band4 bn0 bn1 bn2 bn3 bn4 band_decode",
             f"xring vreg 0 bn0 bn1 bn2 bn3 bn4 vlat start {phases} ring",
             "* PHASE BUFFERS, AVERAGING RING AND DIVIDER TAP"]
    lines += [f"xbuffer{index} r{index} mid{index} ph{index} vreg 0 phase_buffer" for index in range(16)]
    lines += [f"xaverage {' '.join(f'mid{index}' for index in range(16))} {' '.join(f'ph{index}' for index in range(16))} "
              "0 phase_average"]
    lines += ["xtap ph0 clk vdd 0 level_restore"]
    lines += [f"xdummy{index} ph{index} idle{index} vdd 0 level_restore" for index in range(1, 16)]
    lines += ["* LOADS OF THE LEFT-OUT BLOCKS",
              "r_pump_bias ib_pump 0 100k $ the pump's bias input",
              f"c_divider clk 0 {DIVIDER_INPUT}",
              "* WIRE LOADS",
              "cw_vctl vctl 0 15f", "cw_vlat vlat 0 30f", "cw_clk clk 0 8f", "cw_vref vref 0 20f"]
    lines += [f"cw_r{index} r{index} 0 3f" for index in range(16)]
    return "\n".join(lines) + "\n"


def ring_loads():
    """Loads of the phases and the filter's tap ladder on vref, for decks of ring_path. Mismatch is drawn in netlist
    order, so the ladder comes last: placed before the loads, it moved one sample's worst spacing by 1 ps (phases
    bench, tt, schematic)."""
    return (loads(counter=False)
            + "x_ladder vref 0 0 sky130_fd_pr__res_high_po w=0.69 l=1008 $ the filter's tap ladder, 24 units in series\n")


def ring_controls(band):
    """Enable, reference filter bypass and band pins of the blocks in ring_path; band None leaves the band out."""
    text = control("en", "{vdd}") + control("bypass", 0)
    if band is not None:
        text += "".join(control(f"band{index}", f"{{vdd*{bit}}}") for index, bit in enumerate(bits(band, 5)))
    return text


def oscillator(band, vctl, options, reference_offset=((0.0, 0.0),)):
    """The blocks that set the ring's frequency with vctl held from a bench source, at one band."""
    return ("* SOURCES\n" + supplies() + start_pulse() + ring_controls(band)
            + control("vctl", vctl)
            + "* DEVICES UNDER TEST\n" + ring_path(reference_offset)
            + "* LOADS\n" + ring_loads()
            + f".option {options}\n")


def closed_loop(n, band, trim, vctl, first_edge, options, close):
    """The whole PLL from preset band and control voltage. The pump is enabled from the start and the loop
    is closed at close (never if None); the reference starts at first_edge (idle if None)."""
    # vctl has no DC path while the detector holds the pump off, and an .ic on it left gmin and source stepping to
    # fail at ff_cold for some presets within 1 mV of each other (loop bench probe run, schematic). A bench source
    # through 1 Gohm gives it one. Its leak is 0.1 nA at 100 mV from the preset, 1e-5 of the pump's current.
    preset = f"v_preset preset 0 {vctl:.5f}\nr_preset preset vctl 1g\n"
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
            + "* PRESET\n" + preset
            + f".option {options}\n")


def behavioural_settling(trim, vctl, first_edge, options, filter_node, close, vdd, tuning, feedback_phase,
                         feedback_edge, n=12):
    """The loop with its oscillator and divider as one behavioural phase integrator, fitted at the corner, and
    bias, regulator, V-to-I, detector, pump and filter on transistors.

    tuning holds the ring's frequency as polynomial coefficients in vctl - tuning_centre, lowest order first:
    (centre, [c0, c1, ...]). fb rises where the reference-rate phase plus the ring's excess cycles over n plus
    feedback_phase is a whole number, with a 10-90 % edge of feedback_edge."""
    centre, coefficients = tuning
    offset = f"(v(vctl)-({centre:.6f}))"
    excess = f"({coefficients[0] - n * REFERENCE_HZ:.6e})" + "".join(
        f"+({value:.6e})*{offset}**{order}" if order > 1 else f"+({value:.6e})*{offset}"
        for order, value in enumerate(coefficients) if order)
    # tanh(k sin x) spends 2.2/k radians between 10 % and 90 %.
    sharpness = 2.2 / (2 * math.pi * REFERENCE_HZ * feedback_edge)
    ic = f".ic v(vctl)={vctl:.5f} v(xfilter.{filter_node})={vctl:.5f} v(excess)=0\n"
    lines = ["* BIAS AND REGULATOR",
             "xbias vdd 0 en bypass vref vref_ldo ib_ldo ib_pump ib_vtoi bias",
             "xldo vdd 0 en vref_ldo ib_ldo vreg ldo",
             "r_ring vreg 0 680 $ ring and buffers, about 2 mA",
             "* V-TO-I AS THE LOAD ON VCTL",
             "xvtoi vreg 0 vctl vlat vtoi",
             "* OSCILLATOR AND DIVIDER, BEHAVIOURAL",
             "* The integrator holds the ring's cycles beyond n times the reference, and starts at zero after the",
             "* operating point. Its 1 Tohm leak only gives the operating point a DC path.",
             f"b_excess 0 excess i = 1e-12*({excess})*(time > 0 ? 1 : 0)",
             "c_excess excess 0 1p",
             "r_excess excess 0 1e12",
             f"b_feedback fb_drive 0 v = {vdd / 2:.4f}*(1+tanh({sharpness:.4f}*sin(2*3.14159265358979*"
             f"({REFERENCE_HZ:.6e}*time+v(excess)/{n}+({feedback_phase:.9f})))))",
             f"r_feedback fb_drive fb {REFERENCE_RESISTANCE:g}",
             "* DETECTOR, PUMP AND FILTER",
             "xpfd vdd 0 close ref fb up dn phase_ok pfd",
             "xpump vdd 0 pump_en dn up trim0 trim1 trim2 trim3 trim4 vref ib_pump vctl pump",
             "xfilter vdd 0 vref vctl force_lo force_mid force_hi filter",
             "* WIRE LOADS",
             "cw_vctl vctl 0 15f", "cw_vlat vlat 0 30f", "cw_fb fb 0 10f", "cw_up up 0 5f", "cw_dn dn 0 5f",
             "cw_vref vref 0 20f"]
    pump = control("pump_en", "{vdd}") + (f"v_close close_drive 0 pwl(0 0 {close:.4e} 0 {close + 100e-12:.4e} {{vdd}})\n"
                                          f"r_close close_drive close {CONTROL_RESISTANCE:g}\n")
    return ("* SOURCES\n" + supplies() + static_controls(n, None, trim, None) + pump + reference(first_edge)
            + "\n".join(lines) + "\n"
            + "* PRESET\n" + ic
            + f".option {options}\n")
