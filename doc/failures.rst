Design failures
===============

Each failure met while building the first transistor loop, with its cause and the fix. Figures are from schematic simulations at the corner named.

Oscillator
----------

- **Standard PMOS on VREG.** The loads, the secondary pair and the V-to-I mirror barely conducted, and the fine range was about 4 MHz. The standard PMOS has a threshold near 1.1 V against a 1.35 V supply. Every PMOS on VREG is now an lvt device.
- **First range far too high.** The first cut ran from 450 to 1400 MHz and the phase buffers stopped toggling at the top codes. The main pair was too strong for its loads. The cell was resized.
- **Band curve inverted with long loads.** With 2 um loads the frequency fell as the code rose, because each load added more capacitance than conductance. The unit load is now the narrowest lvt device at 0.85 um, and larger loads are fingers of it.
- **V-to-I saturating above 0.95 V.** Kvco fell to about −20 MHz/V because the mirror diode's VSG pushed the input device into triode. The mirror is now a wide, short lvt pair.
- **Strongly curved tuning.** A 7.6 kΩ degeneration left the local Kvco between −42 % and +46 % of the secant, because the frequency saturates with latch current. Lighter degeneration lets the square law offset it. The curvature is still outside ±5 % at every corner (see the open items in the README).
- **Band codes 15 and 16 out of order.** The band inverters took about 10 ns to drive 0.8 pF of load gates, so the bench measured before the code had settled. The inverters were widened to 4 and 8 um.
- **Ring latched in common mode.** From the alternating state (cells both high and both low in turn) the ring with every load on never oscillated at tt, ss or ff. The start pull-down on outp of each cell, released after the regulator settles, starts it at every corner.
- **Switch driver input too small.** The first bench load had 10.5 fF of input. It was resized to 20.96 fF.

Loop benches
------------

- **Divider edge before the first reference edge.** In the behavioural loop the divider's first edge came at 0.44 ns, so the detector started with dn set and vctl moved before the phase step. The reference is now placed relative to the divider's first measured edge. The transistor loop bench does the same from a probe run with the pump off.
- **Second transient in batch mode.** ngspice ran the transient again after the control block, doubling the run time. Every control block now ends with quit.
- **False lock from skipped edges.** When the behavioural loop diverged, the lock error read 0 ps because failed edge measures were skipped. A missed edge now fails the run.
- **Low bands measured from too few edges.** Below about 330 MHz an 8 ns window held two rising edges, so the tuning bench failed at band 0. Each code is now held 16 ns and measured over 12 ns.
- **Ring frequency depends on the time step.** The same ring read 802, 796 and 793 MHz at maximum steps of 20, 33 and 50 ps. The loop bench therefore measures its preset at the same step as its lock run, so a step error moves only the preset, never the lock.
- **Pump current read with the wrong sign.** The first loop bench took up as the negative of the holding source's current. ngspice reports the current into the source's positive pin, so up reads positive.
- **Subcircuit not found.** The level restorer lives in the divider's file, and signoff looks a subcircuit up by cell name, so the first runs stopped. The restorer is now a cell of its own that points to the divider's file.
