Ring oscillator
===============

The oscillator is a differential multi-pass ring of eight tail-less cells on VREG (``blocks/ring.spice``). Cell K drives ring nodes pK (outp) and pK+8 (outn). It takes its main inputs from cell K−1 and its secondary inputs from cell K−2, and the wrap-around crosses both paths, so p0 to p15 rise one stage delay apart and a cycle holds sixteen stage delays. Each node drives one phase buffer.

Cell
----

Each cell (``blocks/ring_cell.spice``) holds eighteen devices.

==============  ===========================  ===========  ===================================================
Device          Type                         W/L (µm)     Role
==============  ===========================  ===========  ===================================================
XN1, XN2        nfet_01v8                    2.8/0.15     main pair, gates on the previous cell's outputs
XP3, XP4        pfet_01v8_lvt                1.5/0.35     secondary pair, gates on the outputs two cells back
XN4, XN5        nfet_01v8                    2.5/0.3      cross-coupled latch
XN3             nfet_01v8                    9/0.3        latch tail, mirrored from the V-to-I on vlat
XLPk, XLNk      pfet_01v8_lvt                0.42/0.85    band loads, bit k has 2^k unit fingers (k = 0 to 4)
XN6             nfet_01v8                    0.5/0.15     start clamp on outp, off once start is released
==============  ===========================  ===========  ===================================================

A band load is on when its band bit is set, since the band decode then pulls its gate to 0 V. The latch current sets the fine tuning, and a rising vctl raises it and lowers the frequency.

Mismatch contributions
----------------------

The ring's share of the phase-spacing budget is a sigma of 0.8 ps a phase, which is 1.1 ps a spacing. To see which devices spend it, each group of ring devices is moved by its own sigma of VTH, with no other mismatch, and the change of each of the sixteen adjacent spacings of p0 to p15 is read against a run without offsets. The deck is the phases bench's ring-path deck (regulator, V-to-I, band decode, ring, sixteen phase buffers with their switch-driver loads and the divider's tap stage), with its window and step. The offsets are added to each device's ``delvto`` by ``alter`` in the run's control block, so the product netlist is simulated unchanged.

Sigma(VTH) comes from the kit's own mismatch term: the part of each device's ``delvto`` expression in ``models_fet.spice`` that multiplies the mismatch Gaussian, evaluated for its W and L with ``mismatch_factor`` 1. For nfet_01v8 this is 3.356 mV·µm over the root of the area times the kit's length, width and area factors, and for pfet_01v8_lvt it is 10.89 mV·µm over the root of the area. An operating-point deck run by hand at tt with the mismatch switch on (seed 1, 300 instances of each ring device size) gave spreads of ``delvto`` within 9 % of these values.

Two figures are given for each group:

- **Draw.** Every device of the group in all eight cells gets its own fixed-seed random offset (seed 1 and the group's index), in one run a group. This is one draw, and it can be far from the group's sigma: the main pair's sixteen draws have an rms of 0.61 sigma.
- **Expected.** Each device of cell 0 is moved by +1 sigma alone. Moving a device of cell K acts as moving the same device of cell 0 with every node index shifted by K, so the group's expected spacing sigma follows from these runs without a draw. The same vectors predict the draws of the pairs, the latch and the tail within 3 %, and the small band-bit and clamp figures within 0.15 ps (the clamp on outp alone breaks the symmetry a little). They predict 3.08 ps rms for the ring draws of mismatch sample 1, which measure 3.20 ps.

The expected figures are the ones to size from. The sensitivity is the expected rms over the group's sigma(VTH).

Band 10, vctl 0.744 V, 600.6 MHz (the band and vctl that the phases bench finds at tt, loads of bits 1 and 3 on, schematic, ``make ring-mismatch``):

================  =========  ===========  =========  =======  =============
Group             σ(VTH) mV  Expected ps  ps per mV  Draw ps  Draw worst ps
================  =========  ===========  =========  =======  =============
Main pair         8.76       2.22         0.254      1.21     +1.86
Secondary pair    15.03      1.85         0.123      0.85     +1.37
Band bit 3 (on)   6.44       1.00         0.155      0.94     +1.90
Latch tail        2.49       0.70         0.282      0.73     +1.06
Band bit 1 (on)   12.89      0.50         0.039      0.53     −1.04
Latch             5.33       0.41         0.077      0.38     +0.69
Start clamp       44.16      0.09         0.002      0.02     +0.04
Band bit 0 (off)  18.23      0.00         0.000      0.00     0.00
Band bit 2 (off)  9.11       0.00         0.000      0.00     0.00
Band bit 4 (off)  4.56       0.00         0.000      0.00     0.00
Root-sum-square              3.20                    2.01
================  =========  ===========  =========  =======  =============

Band 31, vctl 0.825 V (the mid tap), 864.6 MHz (every load on, schematic, ``make ring-mismatch``):

===============  =========  ===========  =========  =======  =============
Group            σ(VTH) mV  Expected ps  ps per mV  Draw ps  Draw worst ps
===============  =========  ===========  =========  =======  =============
Main pair        8.76       3.79         0.433      1.82     +2.67
Latch tail       2.49       0.54         0.215      0.58     +0.78
Band bit 4       4.56       0.52         0.115      0.30     +0.61
Secondary pair   15.03      0.41         0.027      0.18     +0.31
Band bit 3       6.44       0.38         0.059      0.27     +0.53
Band bit 2       9.11       0.27         0.030      0.09     −0.18
Latch            5.33       0.20         0.037      0.17     +0.31
Band bit 1       12.89      0.19         0.015      0.18     −0.32
Band bit 0       18.23      0.14         0.008      0.12     +0.20
Start clamp      44.16      0.05         0.001      0.02     +0.03
Root-sum-square             3.93                    1.98
===============  =========  ===========  =========  =======  =============

The spacings of a band load depend on how much of the node's conductance it carries. In band 10 only ten unit loads are on, so bit 3 alone spends 1.0 ps, and the secondary pair, which then carries a larger part of the conductance, spends 1.85 ps. In band 31 the main pair dominates.

Mismatch sample 1 at tt (the phases bench's sample of the same run, band 10, vctl 0.642 V) has a ring-node spacing error of 3.34 ps rms and 5.86 ps worst. Its own draws of the 144 ring devices, run alone at the phases setting, give 3.20 ps rms (5.87 ps worst), and the sample with every ring device taken back to its nominal threshold gives 0.68 ps rms. The ring's own devices therefore set the ring nodes' spacing, and the expected 3.20 ps agrees with the sample. The root-sum-square of the single draws (2.0 ps) is low because the main and secondary pairs drew small offsets.

Sizes for the share
-------------------

We scale each group at its present W/L, so its conductance and its share of the node current stay, and take sigma(VTH) from the kit's own W and L scaling (Pelgrom with the kit's factors, which favour the nfet a little more than area alone). The sensitivity per mV is held, which is a first-order assumption: the ring runs at the same frequency, so each offset moves a crossing by about the same time. The split below brings both bands to the share.

================  ===========  ===========  =========  ============  ============  ==========================
Group             Now          For share    Area       Band 10 ps    Band 31 ps    Added load (estimate)
================  ===========  ===========  =========  ============  ============  ==========================
Main pair         2.8/0.15     8.4/0.45     9×         2.22 → 0.50   3.79 → 0.86   28 fF a node (gate)
Secondary pair    1.5/0.35     6.2/1.45     17×        1.85 → 0.45   0.41 → 0.10   69 fF a node (gate)
Band load unit    0.42/0.85    0.69/1.40    2.7×       1.12 → 0.68   0.74 → 0.45   2.5 fF a unit that is on
Latch tail        9/0.3        16.5/0.55    3.4×       0.70 → 0.34   0.54 → 0.26   420 fF on vlat, none on a node
Latch             2.5/0.3      3.3/0.4      1.8×       0.41 → 0.28   0.20 → 0.13   5 fF a node (gate)
Ring                                                   3.20 → 1.06   3.93 → 1.02
================  ===========  ===========  =========  ============  ============  ==========================

The added load is the added gate area at the kit's oxide capacitance (8.3 fF/µm² for the nfet, 8.2 fF/µm² for the lvt pfet), and half of it for the channel of a triode load that is on. Wider drains add to it. Each node carries one main-pair gate, one secondary-pair gate, one latch gate and its own cell's loads.

The split costs about 127 fF a node in band 10 and about 180 fF in band 31, against about 50 fF on a node today (47 fF of devices and 3 fF of estimated wire). The ring would run at well under half its present speed, and the extracted core already misses 600 MHz at ss_hot, so the share cannot be reached by area alone:

- The main and secondary pairs at four times their area (5.6/0.3 and 3.0/0.7) add about 23 fF a node and, with the latch tail at 16.5/0.55, bring the ring to about 1.75 ps in band 10 and 1.64 ps in band 31. The main pair is the cheapest step per fF.
- The band loads set a floor of 1.12 ps in band 10 at their present unit, because only ten units are on. A lower phases band at ff_cold leaves fewer units on and a higher floor. The large bits must not be made shorter at a fixed conductance, as the planned band resize would do: bit 3 at L = 0.35 µm would spend about 2.4 ps in band 10.
- The latch and the start clamp need nothing.

The ring's budget of 0.8 ps a phase, or the frequency plan that puts 600 MHz into band 10 at tt, must therefore be revisited with these figures before the resize.

Phase buffers
-------------

Each ring node drives one phase buffer (``blocks/phase_buffer.spice``), two inverters on VREG into a switch driver, a tap dummy and 5 fF of wire. The rising edge of the ring node sets the sampling phase, so the input nfet carries the matching. It is an lvt device of 2/0.25, whose low threshold switches it where the rising node is steeper, with an lvt pfet of 1.4/0.35 that restores the inner node. The two take about 1 µm² of gate, which is what the ring node can carry while the top band still reaches 600 MHz at ss_hot. The output stage is an lvt pfet of 2.5/0.35 and an nfet of 1/0.15.

The output stage is sized for the ff_cold runs rather than for speed. An earlier version had an lvt pfet of 4/0.35 and an nfet of 2.5/0.15 at the output. It raised each phase in about 103 ps (20 to 80 %) at ff_cold, and each rising edge drove its switch driver through its switching point fast enough that trap needed 7 to 8 ps steps against the benches' 10 ps limit. The ff_cold runs of the ring then rejected about a fifth of their time steps, and the clean-clone sign-off ran past an hour (failure log). The rejections follow the output pfet's width, not the phase wire, the tap dummy or the switch driver's output load.

Without mismatch the buffer's rising delay is 184.6 ps at tt, 212.1 ps at ss_hot and 155.0 ps at ff_cold (phases bench, schematic, clean-clone run of commit 3a2045a). Over ten samples at tt its delays within a sample have a standard deviation of 1.04 to 2.87 ps, and phase spacing is 6.17 to 14.16 ps with the ring nodes alone at 3.45 to 10.42 ps, in band 15. The buffer before the redesign gave 36.4 to 95.1 ps in band 10. The budget of 80 ps and 0.7 ps needs more input gate than the ring can drive until it is resized, and a faster output stage would bring the ff_cold stiffness back.

The falling edge is slower, because the small input pfet that raises the inner node is sized to keep the ring node light. At ff_cold in band 4 it takes 207 ps from the ring node's falling mid-swing, against about 160 ps for the rising edge, and every phase is high for 0.52 of the cycle. At tt the earlier output stage gave 294 to 312 ps and a duty of 0.59 to 0.61. Only the rising edge samples, but the falling edges shorten the ADC's hold time.

We read mismatch sample 1 at tt phase by phase in the clean-clone run of commit 3a2045a (phases bench, band 15, vctl 0.885 V, 605.5 MHz, schematic, the run's waveform from 2 to 44 ns):

- The ring nodes swing from 0.07 to 1.38 V with their mid-swing at 0.724 to 0.726 V, and rise through it at 6.6 to 6.9 mV/ps. Their adjacent spacings are within 5.1 ps of T/16.
- The phases swing from rail to rail of VREG. Each bumps to about 1.41 V, some 50 mV above VREG, as its inner node rises through the output devices' gate-drain capacitance, just before it falls.
- The rising delays run from 178.2 to 187.7 ps, and the worst adjacent spacing (ph3 to ph4, 9.6 ps short) is 8.5 ps of buffer delay on top of the ring. The falling delays run from 268 to 293 ps, so every phase is high for 0.56 to 0.59 of the cycle.
- Complementary phases do not pull apart as pairs: ph0 and ph8 rise 180.6 and 180.1 ps after their nodes, while ph4 and ph12 differ by 7.4 ps, no more than unrelated phases do. A cross-coupling between them would have nothing systematic to correct.

While start holds the ring, ph0 is static and the tap's level restorer parks clk at its trip point (about 0.86 V at ff_cold), so the divider runs from a mid-rail clock. With the earlier output stage VREG came up later in the enable bench at ff_cold and the divider chattered from 1.22 µs to the end of the run. With the output stage in the tree it settles quiet, as it does with the buffer before the redesign, but the mid-rail clock remains.

Running it
----------

``make ring-mismatch`` first runs the phases bench at tt with two mismatch samples (``build/sim/phases_tt_mismatch``), then the ``ring_mismatch`` bench of ``sweeps/ring_mismatch.toml`` (``benches/ring_mismatch.py``), which writes its table to ``build/sim/ring_mismatch/spec/ring_mismatch/tt/ring_mismatch.json`` and prints it in ``command.log`` beside it. The bench makes 63 transient runs of 14 to 24 CPU seconds each, two at a time, and took 1125 to 1219 CPU seconds in two runs on a shared 8-core machine. The whole target took 10.5 to 11.2 minutes. It is a design sweep, not a CI bench, and holds no row. Its checks are that every offset reads back from the simulator, that the ring nodes keep their order, and that the sample's deck, run again, repeats the phases bench's spacings.
