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

The start clamp's drain junction (0.145 µm²) and its gate overlap load outp alone, which made p0 to p7 rise about 0.5 ps late against p8 to p15 at tt. The main pair's outn drain column is therefore drawn 0.22 µm wider than its outp column, which adds 0.31 µm² of junction to outn (XN1's ``ad`` and ``pd`` carry it in the schematic) and balances both without a device, so the core keeps its 144 devices. The width was set from phases runs without mismatch: 0.35 µm over-corrected to 0.30 ps at tt.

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

Phase buffers and averaging rings
---------------------------------

Each ring node drives one phase buffer (``blocks/phase_buffer.spice``), two inverters on VREG, and the sixteen buffers share one averaging network (``blocks/phase_average.spice``). Each phase drives a switch driver, a tap dummy and 5 fF of wire.

The rising edge of the ring node sets the sampling phase, so the input nfet carries the matching. It is an lvt device of 2/0.25, whose low threshold switches it where the rising node is steeper, with an lvt pfet of 1.4/0.35 that restores the inner node. The two take about 1 µm² of gate, which is what the ring node can carry while the top band still reaches 600 MHz at ss_hot. The output stage is an lvt pfet of 5/0.35 and an lvt nfet of 3/0.15.

The averaging network holds two rings of sixteen equal res_high_po units of 0.69 by 9.72 µm, about 5 kΩ each. The inner ring ties each buffer's inner node to the next in time order, and the output ring ties each phase to the next, with ph15 back to ph0 through the same unit. A resistor ring averages a phase with its neighbours while their edges overlap (the analysis of resistor-based phase error averaging for multiphase generation in IEICE Transactions on Electronics, vol. E93-C, no. 12). The inner nodes move slowly, so there a weak ring averages well, and the output stage then sharpens the edge again. At the output the edges are fast, so a ring strong enough to average there also spreads the rising edge past its budget. The units are narrow because 2.85 µm units carry about 24 fF each at 5 kΩ, which holds the inner nodes off their rails at ss_hot and slows every edge. The narrow units' own spread (1.38 % of R from the kit's Pelgrom terms) costs about 0.9 ps rms of spacing, over its 0.3 ps share, as measured below.

Without the averaging rings the output stage of 5/0.35 and 3/0.15 raised a phase in 85 ps at ff_cold, and the phases run took 5415 time points against 4447 at tt at the bench's fixed 10 ps step. With them the ff_cold runs still cut the step at some edges. The nineteen phases runs at ff_cold in the clean-clone run of commit 869b5d5 took 4,618 to 5,103 points, with 109 to 504 rejected, where the tt runs rejected none.

Choosing the rings and the output stage
---------------------------------------

``make phase-sweep`` (``tools/phase_sweep.py``) writes each setting of the rings and the buffer into its own copy of the project and runs the phases bench there through ``signoff sim`` with ten mismatch samples. The table below is from those runs (schematic, kit mismatch of every device and unit in place). "Worst" is the worst adjacent spacing error over the ten samples, "rms" the mean over the samples of each one's rms spacing error, and "ring" the same for the ring nodes. Low, high, rise and current are from the run without mismatch. Low is the highest low level and high the lowest high level of any phase, as a share of VREG, rise the slowest 20 to 80 % rise time, and current the deck's mean current from VDD. The ring gain and the rest fit spacing_rms² = gain² · ring_rms² + rest² over the samples, so the rest estimates what the buffers and units leave with a perfect ring. Both are estimates from ten samples.

Setting names give the output ring's unit (``r``), the inner ring's unit (``i``) and the output nfet and pfet widths (``n3_p5`` is an lvt nfet of 3/0.15 with an lvt pfet of 5/0.35). Units are 2.85 µm wide for the output ring and 1.41 µm for the inner ring, except in settings that start with ``n_`` (0.69 µm for both) and in ``wide`` (2.85 µm for both, 5 kΩ each). ``xp2`` has an input pfet of 2/0.35. ``s3`` and ``t3`` are chains of three inverters with the inner ring after the second and the first, ``t4`` four with it after the first. ``none`` is the buffer before the averaging ring. The ss_hot and ff_cold rows run in bands 31 and 6 or 7, the tt rows in band 15. A failed sample is one whose search did not bring the ring to 600 MHz within 1 % in four runs; the first settings ran before the search learned to interpolate between runs.

===================  =======  ======  ========  ======  ===========  ==============  =====  ======  =======  ==========  =========  =======
Setting              Corner   Failed  Worst ps  Rms ps  Ring rms ps  No mismatch ps  Low %  High %  Rise ps  Current mA  Ring gain  Rest ps
===================  =======  ======  ========  ======  ===========  ==============  =====  ======  =======  ==========  =========  =======
none_n3_p5           ss_hot   0       17.68     5.84    4.80         0.68            -0.8   102.6   134      4.73        1.38       0.00   
none_n3_p5           ff_cold  0       17.24     5.28    4.33         1.13            -0.8   103.8   85       2.77        0.94       3.39   
r1k5_n3_p5           ss_hot   0       11.87     3.49    4.32         0.48            2.6    99.1    211      5.56        0.82       0.00   
r1k5_n3_p5           ff_cold  0       14.47     4.34    4.16         0.96            0.3    98.3    168      3.71        0.81       2.74   
r1k_n3_p5            ss_hot   0       9.83      3.04    4.38         0.43            4.2    98.4    232      5.70        0.59       1.60   
r1k_n3_p5            ff_cold  0       14.20     4.35    4.16         0.97            0.4    96.9    187      4.01        0.86       2.52   
r700_n3_p5           ss_hot   0       7.90      2.59    4.44         0.27            6.2    97.1    253      5.85        0.38       1.95   
r700_n3_p5           ff_cold  0       13.54     4.31    4.16         0.94            0.6    94.7    209      4.33        0.88       2.32   
r1k_n4_p7            ss_hot   1       12.39     3.78    3.89         0.50            4.8    99.4    197      5.97        0.90       1.45   
r1k_n4_p7            ff_cold  0       14.25     4.34    4.15         0.98            0.3    98.6    162      4.24        0.84       2.62   
r3k_i3k_n3_p5        ss_hot   0       7.49      2.82    4.62         0.33            19.6   100.9   220      4.87        0.42       2.04   
r3k_i3k_n3_p5        ff_cold  0       7.47      2.06    4.19         0.44            0.3    99.2    171      3.54        0.36       1.45   
r5k_i3k_n3_p5        ss_hot   0       7.93      3.02    4.64         0.33            20.5   101.3   218      4.90        0.42       2.31   
r5k_i3k_n3_p5        ff_cold  0       7.67      2.15    4.20         0.47            0.2    99.7    157      3.46        0.34       1.63   
r5k_i5k_n3_p5        ss_hot   0       7.09      2.64    4.71         0.30            7.9    101.3   216      4.94        0.43       1.72   
r5k_i5k_n3_p5        ff_cold  0       8.57      2.53    4.24         0.58            0.2    99.5    147      3.37        0.40       1.89   
r3k_i5k_n3_p5        ss_hot   0       6.90      2.50    4.68         0.30            8.8    100.9   216      4.92        0.42       1.55   
r3k_i5k_n3_p5        ff_cold  0       8.53      2.50    4.23         0.56            0.2    99.2    162      3.46        0.42       1.77   
n_r5k_i3k_n3_p5      ss_hot   0       7.99      2.63    4.59         0.29            8.0    101.3   192      4.85        0.40       1.89   
n_r5k_i3k_n3_p5      ff_cold  0       8.00      2.25    4.18         0.45            0.2    99.5    144      3.36        0.30       1.90   
n_r5k_i5k_n3_p5      ss_hot   0       9.26      2.74    4.60         0.32            2.7    101.3   184      4.84        0.48       1.61   
n_r5k_i5k_n3_p5      ff_cold  0       8.72      2.70    4.21         0.60            0.2    99.4    134      3.27        0.43       2.02   
n_r3k_i3k_n3_p5      ss_hot   0       8.52      2.82    4.60         0.27            10.9   100.8   207      4.86        0.41       2.10   
n_r3k_i3k_n3_p5      ff_cold  0       8.83      2.38    4.19         0.43            0.3    99.2    164      3.49        0.36       1.85   
n_r5k_i3k_n4_p7      ss_hot   0       7.57      2.90    4.57         0.34            23.2   101.6   162      4.88        0.46       2.00   
n_r5k_i3k_n4_p7      ff_cold  0       7.93      2.27    4.20         0.47            0.2    100.3   121      3.47        0.31       1.88   
n_r5k_i3k_n3_p5_xp2  ss_hot   0       8.86      2.68    5.12         0.28            1.3    101.2   194      4.88        0.38       1.82   
n_r5k_i3k_n3_p5_xp2  ff_cold  0       8.60      2.52    4.27         0.54            0.2    99.4    142      3.41        0.28       2.23   
n_r8k_i2k_n3_p5_xp2  ss_hot   0       8.14      2.67    5.10         0.26            2.4    101.6   192      4.91        0.32       2.11   
n_r8k_i2k_n3_p5_xp2  ff_cold  0       7.87      2.34    4.26         0.45            0.2    99.8    137      3.46        0.11       2.34   
n_r5k_i5k_n4_p7_xp2  ss_hot   2       10.45     3.11    5.38         0.36            0.8    101.7   158      4.94        0.52       1.33   
n_r5k_i5k_n4_p7_xp2  ff_cold  0       9.69      2.90    4.14         0.67            0.1    99.6    111      3.41        0.55       1.83   
wide                 ss_hot   0       10.75     3.90    4.24         0.59            47.8   101.2   202      4.71        0.61       2.94   
wide                 ff_cold  0       8.46      2.41    4.25         0.56            0.2    100.0   150      3.43        0.37       1.86   
s3_r3k_i3k           ss_hot   2       7.36      3.18    4.34         –               –      –       –        –           0.42       2.63   
s3_r3k_i3k           ff_cold  0       8.11      3.33    4.09         0.78            0.2    99.1    162      3.77        0.69       1.77   
s3_r5k_i3k           ss_hot   1       8.01      3.26    4.15         –               –      –       –        –           0.46       2.64   
s3_r5k_i3k           ff_cold  0       8.31      3.31    4.10         0.79            0.2    99.4    151      3.68        0.70       1.73   
t3_r5k_i3k           ss_hot   0       21.67     6.70    4.24         0.34            0.3    100.6   165      5.05        0.00       7.47   
t3_r5k_i3k           ff_cold  0       15.88     5.00    4.06         0.51            0.2    99.4    106      3.66        0.14       5.05   
t3_r5k_i5k           ss_hot   0       18.95     5.96    4.18         0.34            0.3    100.7   161      5.02        0.00       6.43   
t3_r5k_i5k           ff_cold  0       13.80     4.41    4.12         0.58            0.2    99.5    104      3.53        0.48       3.99   
t4_r5k_i3k           ss_hot   0       16.11     5.69    4.88         0.26            0.7    100.5   144      5.13        0.37       5.45   
t4_r5k_i3k           ff_cold  0       12.31     4.08    4.18         0.69            0.2    99.5    92       3.84        0.00       4.51   
none                 tt       0       14.16     4.45    3.12         0.93            -0.2   103.2   188      3.52        0.53       4.18   
n_r5k_i5k_n3_p5      tt       0       8.56      2.14    3.04         0.51            0.3    100.3   156      3.96        0.54       1.39   
===================  =======  ======  ========  ======  ===========  ==============  =====  ======  =======  ==========  =========  =======

The settings were tried in four groups, each after reading the one before:

- **Output ring alone** (2.85 µm units). At ss_hot it halves the spacing error at 700 Ω, but at ff_cold it gives nothing beyond removing the buffers' own part, and every ring that averages slows the rising edge to 168 to 253 ps. With the output nfet of the earlier buffer (1/0.15, standard threshold) the plan's review runs saw the low level lifted to 0.35 V, which the lvt nfet of 3/0.15 cures.
- **Inner and output rings.** The inner ring brings ff_cold to 2.1 to 2.5 ps rms, but at ss_hot it keeps the inner node from VREG (0.96 V in the nominal run of the 3 kΩ setting), so the output pfet stays partly on and the phase's low level rises to 8 to 20 % of VREG.
- **Narrow units, stronger stages.** 0.69 µm units take about 50 ps off the rise time. A larger output stage (7/0.35 and 4/0.15) loads the inner node and lifts the low level to 23 % at ss_hot, and a larger input pfet (2/0.35) restores it but slows the ring so that two of ten samples at ss_hot no longer reach 600 MHz in band 31.
- **Chains of three and four inverters** with the inner ring after the first or second. They meet the rise time (144 ps with four) but the stages after the slow averaged node add 4.5 to 7.5 ps rms of their own, since a small offset on a slow edge is a large delay.

We chose 5 kΩ for both rings with 0.69 µm units and the 5/0.35 and 3/0.15 output stage (``n_r5k_i5k_n3_p5``). It has the best spacing of the settings whose phases reach both rails with margin at every corner, and adds 0.44 mA at tt (3.96 against 3.52 mA of the phases deck with the earlier buffer). Its rise time at ss_hot, 184 ps, misses the 150 ps budget, and row ``phase_rise_time`` is listed with its three attempts in the failure log.

The units' own spread was read from runs without any other mismatch, each of the 32 units moved by its own fixed-seed draw of the kit's sigma (``unit_spread`` runs of ``make phase-sweep``, ss_hot, band 31, five draws each, schematic). The kit's Pelgrom terms give 1.38 % for a 0.69 by 9.72 µm unit of 5 kΩ and 0.33 % for 2.85 by 43.6 µm.

==========================  ==============  ===========================  =========================
Units                       Draws, rms ps   Units' share, estimate ps    Without spread, rms ps
==========================  ==============  ===========================  =========================
0.69 µm, both rings         0.57 to 1.12    0.88                         0.19
0.69 µm, inner ring only    0.43 to 0.73    0.51                         0.19
2.85 µm, both rings         0.29 to 0.48    0.24                         0.29
==========================  ==============  ===========================  =========================

The share is the root of the mean square of the draws less the square of the figure without spread. The chosen 0.69 µm units spend about 0.9 ps rms of spacing against the 0.3 ps that their budget allows. Units of 2.85 µm meet it, but at 5 kΩ they carry about 24 fF each, and on the inner nodes that lifts the phases' low level to 47.8 % of VREG at ss_hot and the spacing error to 3.90 ps rms (``wide`` in the sweep table). Units wide enough for their budget need a smaller ring capacitance, so the budget is listed as open item ``average_unit_spread``. The ten mismatch samples of the phases bench include the units' own mismatch, so row phase_spacing counts it.

Binding corner and the ring's share
-----------------------------------

With the chosen rings the mean rms spacing error over ten samples is 2.14 ps at tt (band 15), 2.74 ps at ss_hot (band 31) and 2.70 ps at ff_cold (band 6), so ss_hot binds, with ff_cold within 2 %. The worst spacings are 8.56, 9.26 and 8.72 ps against 6 ps, and the worst is 3.2 to 4.1 times the mean rms.

Over the ss_hot samples, spacing_rms² = gain² · ring_rms² + rest² fits a gain of 0.48 and a rest of 1.61 ps (ff_cold 0.43 and 2.02 ps, tt 0.54 and 1.39 ps). These are estimates from ten samples. The rest is what the phases would keep with a perfect ring: the buffers' input stages, the units' spread (about 0.9 ps of it) and the output stages. The aim of 1.4 ps rms at the binding corner is therefore out of reach by the ring alone, whatever the ring nodes keep, until the rest falls below it. If the units met their 0.3 ps and the buffers kept the 1.35 ps that remains of the rest, the rest would be 1.38 ps and the ring nodes could keep only about 0.5 ps rms at ss_hot (0.23 ps over the gain of 0.48). With the rest brought to 1.0 ps they could keep 2.0 ps rms, against 4.60 ps today.

The ring's own contributions in the bands that carry 600 MHz at ss_hot and ff_cold come from the same method as the tt tables above (``make ring-mismatch CORNER=ss_hot`` and ``CORNER=ff_cold``, schematic, the deck with both averaging rings in place).

Band 31, vctl 0.799 V, 597.9 MHz at ss_hot (every load on):

===============  =========  ===========  =========  =======  =============
Group            σ(VTH) mV  Expected ps  ps per mV  Draw ps  Draw worst ps
===============  =========  ===========  =========  =======  =============
Main pair        8.76       5.63         0.643      2.69     +3.95
Latch tail       2.49       0.80         0.321      0.85     +1.15
Band bit 4       4.56       0.74         0.161      0.40     +0.82
Secondary pair   15.03      0.65         0.043      0.25     +0.42
Band bit 3       6.44       0.52         0.081      0.35     +0.71
Band bit 2       9.11       0.36         0.040      0.14     −0.28
Latch            5.33       0.28         0.053      0.25     −0.44
Band bit 1       12.89      0.25         0.019      0.25     −0.42
Band bit 0       18.23      0.18         0.010      0.16     +0.30
Start clamp      44.16      0.07         0.001      0.01     −0.01
Root-sum-square             5.82                    2.91
===============  =========  ===========  =========  =======  =============

Band 6, vctl 0.771 V, 600.0 MHz at ff_cold (loads of bits 1 and 2 on):

===============  =========  ===========  =========  =======  =============
Group            σ(VTH) mV  Expected ps  ps per mV  Draw ps  Draw worst ps
===============  =========  ===========  =========  =======  =============
Secondary pair   15.03      2.57         0.171      1.14     +1.83
Main pair        8.76       2.32         0.265      1.19     +1.85
Band bit 2       9.11       1.02         0.112      0.36     −0.87
Latch tail       2.49       1.00         0.403      1.02     +1.35
Band bit 1       12.89      0.69         0.054      0.68     −1.39
Latch            5.33       0.43         0.080      0.35     +0.57
Start clamp      44.16      0.06         0.001      0.03     −0.05
Band bit 0       18.23      0.03         0.002      0.01     −0.02
Band bit 3       6.44       0.02         0.004      0.01     −0.03
Band bit 4       4.56       0.02         0.004      0.01     −0.02
Root-sum-square             3.84                    2.12
===============  =========  ===========  =========  =======  =============

At ss_hot the main pair carries 5.63 of the ring's expected 5.82 ps, and the other groups 1.48 ps together. Its sensitivity is 0.64 ps/mV there against 0.43 ps/mV at tt in the same band, because the slow corner's node moves more slowly. For the ring nodes to keep 2.0 ps rms, the main pair would have to fall to 1.35 ps, which is 17 times its area at the present W/L. That adds about 57 fF of gate a node, against X3's budget of about 48 fF a node for devices and wiring together, on a node that already carries about 47 fF of devices and 17 fF of drawn wiring. At ff_cold in band 6 the secondary pair (2.57 ps) and the main pair (2.32 ps) share the ring's 3.84 ps, with the latch tail and band bit 2 near 1 ps each. Area alone therefore cannot bring the ring to its share at either corner, and the ring's resize must find the spacing elsewhere (a faster node, a smaller sensitivity per mV, or a budget moved between ring and buffers).

We read mismatch sample 1 at ss_hot with the chosen rings phase by phase (``make phase-sweep`` setting ``n_r5k_i5k_n3_p5``, band 31, vctl 0.822 V, 600.4 MHz, schematic, the search's second run from 26 to 44 ns):

- The ring nodes swing from 0.21 to 1.37 V. Their spacing errors alternate from pair to pair, up to +8.6 and −9.0 ps, which is the pattern of single nodes that are late or early (r3, r5, r9 and r13 late), and their rms is 5.79 ps.
- The phases swing from 0.027 to 0.031 V up to 1.372 to 1.374 V, about 17 mV above the window's mean VREG of 1.356 V. Every low level is within 2.3 % of VREG.
- The phases' spacing errors follow the ring's with a correlation of 0.84 and an rms of 3.70 ps. The rings reduce most alternating errors by a half to four fifths (r4 to r5 from +7.8 to +3.2 ps, r9 to r10 from −7.0 to −1.9 ps, r14 to r15 from +5.4 to −0.2 ps), but the worst pair, ph2 to ph3, keeps all of its ring pair's +8.6 ps and reads +9.3 ps.
- The time from each ring node's rising mid-swing to its phase's runs from 135.1 to 144.6 ps. With the rings this is no longer a buffer's own delay, since each phase is pulled by its neighbours.

With the buffer before the averaging rings we read mismatch sample 1 at tt phase by phase in the clean-clone run of commit 3a2045a (phases bench, band 15, vctl 0.885 V, 605.5 MHz, schematic, the run's waveform from 2 to 44 ns):

- The ring nodes swing from 0.07 to 1.38 V with their mid-swing at 0.724 to 0.726 V, and rise through it at 6.6 to 6.9 mV/ps. Their adjacent spacings are within 5.1 ps of T/16.
- The phases swing from rail to rail of VREG. Each bumps to about 1.41 V, some 50 mV above VREG, as its inner node rises through the output devices' gate-drain capacitance, just before it falls.
- The rising delays run from 178.2 to 187.7 ps, and the worst adjacent spacing (ph3 to ph4, 9.6 ps short) is 8.5 ps of buffer delay on top of the ring. The falling delays run from 268 to 293 ps, so every phase is high for 0.56 to 0.59 of the cycle.
- Complementary phases do not pull apart as pairs: ph0 and ph8 rise 180.6 and 180.1 ps after their nodes, while ph4 and ph12 differ by 7.4 ps, no more than unrelated phases do. A cross-coupling between them would have nothing systematic to correct.

While start holds the ring, ph0 is static and the tap's level restorer parks clk at its trip point (about 0.86 V at ff_cold), so the divider runs from a mid-rail clock. With the earlier output stage VREG came up later in the enable bench at ff_cold and the divider chattered from 1.22 µs to the end of the run. With the output stage in the tree it settles quiet, as it does with the buffer before the redesign, but the mid-rail clock remains.

Running it
----------

``make ring-mismatch`` first runs the phases bench at tt with two mismatch samples (``build/sim/phases_tt_mismatch``), then the ``ring_mismatch`` bench of ``sweeps/ring_mismatch.toml`` (``benches/ring_mismatch.py``), which writes its table to ``build/sim/ring_mismatch/spec/ring_mismatch/tt/ring_mismatch.json`` and prints it in ``command.log`` beside it. The bench makes 63 transient runs of 14 to 24 CPU seconds each, two at a time, and took 1125 to 1219 CPU seconds in two runs on a shared 8-core machine. The whole target took 10.5 to 11.2 minutes. It is a design sweep, not a CI bench, and holds no row. Its checks are that every offset reads back from the simulator, that the ring nodes keep their order, and that the sample's deck, run again, repeats the phases bench's spacings.
