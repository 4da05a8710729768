Loop dynamics
=============

Jorvel is a type II, third-order charge-pump loop. The pump drives a filter of R in series with C1, with C2 across both, and the ring's control voltage is taken across C2. The phase-domain model in ``jorvel/loop.py`` uses

.. math::

   G(s) = \frac{I_{cp}}{2\pi}\, Z(s)\, \frac{2\pi |K_{vco}|}{s}\, \frac{1}{N}\, e^{-s T_{ref}/2},
   \qquad
   Z(s) = \frac{1 + sRC_1}{s (C_1 + C_2)\,(1 + sR\,C_1C_2/(C_1 + C_2))}

with Kvco in Hz/V. Kvco is negative in Jorvel (a rising vctl lowers the frequency), and up and dn are swapped at the pump to undo the sign, so the model works with its magnitude. The delay of half a reference period stands for the sampling of the PFD. It is kept exact in the frequency domain and replaced by a fourth-order Padé form for the step response.

Nominal loop
------------

We design at 600 MHz (N = 12) with the filter values of the revised plan.

=========================  ============
Parameter                  Value
=========================  ============
Reference                  50 MHz
N                          12
R                          80 kΩ
C1                         7.2 pF
C2                         0.36 pF
Kvco                       −90 MHz/V
Icp                        13.13 µA
=========================  ============

The figures below come from ``python3 -m jorvel.loop`` (model, typical).

==============================  ===========  ==================================
Figure                          Value        Run
==============================  ===========  ==================================
Filter zero                     276.3 kHz    model
Filter pole                     5.80 MHz     model
Crossover                       1.200 MHz    model, continuous, delay Tref/2
Phase margin                    61.0°        model, continuous, delay Tref/2
Closed-loop bandwidth (−3 dB)   1.94 MHz     model, continuous, delay Tref/2
Peaking                         1.51 dB      model, continuous, delay Tref/2
Bandwidth at −20 % loop gain    1.53 MHz     model, continuous, delay Tref/2
Phase margin at −20 %           61.1°        model, continuous, delay Tref/2
Bandwidth at +25 % loop gain    2.48 MHz     model, continuous, delay Tref/2
Phase margin at +25 %           59.8°        model, continuous, delay Tref/2
==============================  ===========  ==================================

These agree with the plan (1.94 MHz, 61°, 1.5 dB) to the digits it gives. Note that the +25 % case lands 15 kHz inside the 2.5 MHz limit, so the gain calibration has no spare margin on the high side. A loop near 60° has a bandwidth of 1.6 to 1.7 times its crossover.

Pump current
------------

The pump current for a crossover fc follows exactly from :math:`|G(j 2\pi f_c)| = 1`:

.. math::

   I_{cp} = \frac{2\pi f_c\, N}{|K_{vco}|\, |Z(j 2\pi f_c)|}

The usual estimate :math:`\omega_c \approx I_{cp} R |K_{vco}| / N` reads 4.5 % high at the nominal point (1.254 MHz for 1.200 MHz), because the magnitude of Z at crossover is 76.6 kΩ, a little below R. The currents for a 1.2 MHz crossover are listed below. Every one falls inside the trimmed range of 4.8 to 23 µA.

================  ========  =========  =========
Kvco              N = 8     N = 10     N = 12
================  ========  =========  =========
−60 MHz/V         13.13 µA  16.41 µA   19.70 µA
−90 MHz/V         8.75 µA   10.94 µA   13.13 µA
−120 MHz/V        6.57 µA   8.21 µA    9.85 µA
================  ========  =========  =========

Behavioural deck
----------------

``benches/loop_behavioural.sp`` closes the loop on behavioural blocks around the real filter values. It contains:

- an oscillator that integrates its excess phase from vctl, 600 MHz at 0.85 V and −90 MHz/V, so 0.6 to 1.1 V spans 622.5 to 577.5 MHz;
- an XSPICE divide-by-12;
- a tri-state PFD of two flip-flops whose reset AND has 400 ps of delay;
- a pump of two 13.13 µA sources, with up and dn swapped at the PFD;
- R, C1 and C2 as ideal parts of 80 kΩ, 7.2 pF and 0.36 pF.

The 50 MHz reference has 80 ps edges and drives 10 fF through 2 kΩ. Both filter nodes are preset to 0.85 V, and the first reference edge is placed 2.5 ns ahead of the first divider edge. The deck prints one ``phase_error`` line for every reference edge, as the time of the divider edge less that of the reference edge, both taken where the flip-flops see them. It ends with ``measure_failures`` and ``lock_error_ps``, the peak error over the last ten cycles. A failed edge measure prints ``lock_error_ps = failed``, never a small number.

To run it and compare it with the model:

.. code-block:: sh

   mkdir -p build/dev/behav/nominal && cd build/dev/behav/nominal
   cp ../../../../benches/spiceinit .spiceinit
   ngspice -b ../../../../benches/loop_behavioural.sp > log
   cd ../../../..
   python3 -m jorvel.loop --deck-log build/dev/behav/nominal/log --plot build/dev/behav/nominal/phase_error.png

The run takes 38 s on one thread for 5 µs (2.5 million time points at a 2 ps maximum step).

Results
-------

======================================  ===========  ============================================
Figure                                  Value        Run
======================================  ===========  ============================================
Initial phase error                     2.477 ns     behavioural deck, nominal
Peak error, last ten cycles             1 ps         behavioural deck, nominal
vctl after settling                     0.8500 V     behavioural deck, nominal
Oscillator after settling               600.0 MHz    behavioural deck, nominal
Time to stay within 1 % of the step     1.72 µs      behavioural deck, nominal, and both models
Undershoot                              15.5 %       behavioural deck, nominal
Undershoot                              16.7 %       model, continuous, delay Tref/2
rms difference, deck to model           37.3 ps      deck against continuous model, delay Tref/2
rms difference as share of the step     1.5 %        deck against continuous model, delay Tref/2
rms difference, deck to model           22.9 ps      deck against continuous model, no delay
rms difference, deck to model           2.1 ps       deck against sampled model
rms difference, step of −2.52 ns        38.1 ps      deck with the reference lagging, continuous
rms difference, step of −2.52 ns        2.6 ps       deck with the reference lagging, sampled
======================================  ===========  ============================================

The deck locks and its settling follows the plan's model to 1.5 % rms of the step. The remaining difference is systematic. The deck corrects faster in the first few cycles and undershoots less, because the pump charge lands at the start of each reference period instead of half a period later.

We checked this with a sampled form of the model (``phase_error_sampled_response`` and ``sampled_open_loop_gain``). It puts the charge Icp·e on vctl at each reference edge as an impulse and evaluates the loop at the edges only. It matches the deck to 2.1 ps rms, which is near the 2 ps edge quantisation of the deck's XSPICE bridges. With a 1 ps maximum step the difference falls to 1.9 ps, so most of what is left comes from the pump pulse having a width. The sampled model gives these figures:

==============================  ===========  ==========================
Figure                          Value        Run
==============================  ===========  ==========================
Crossover                       1.204 MHz    model, sampled
Phase margin                    64.9°        model, sampled
Closed-loop bandwidth (−3 dB)   1.79 MHz     model, sampled
Peaking                         1.41 dB      model, sampled
==============================  ===========  ==========================

The settling therefore matches a loop of about 1.8 to 1.9 MHz bandwidth, and its phase margin is near 65°, not 61°. The half-period delay of the plan is conservative by about 4° for a PFD whose pulses start at the reference edge. We keep it in the design figures and the signed-off rows because the transistor PFD and pump add delay of their own. The sampled figures serve as a cross-check.

Limits of these results
-----------------------

- The deck has ideal, matched pump currents with no leakage, so it shows no static phase error. Its PFD has no dead zone and its blocks make no noise.
- Kvco is the plan's −90 MHz/V, not a fitted oscillator gain. Both the model and the deck must be rerun with the measured gain of each band and corner once the oscillator bench exists.
- None of the deck's figures is a transistor figure, and no signed-off row is taken from this deck.
- With up and dn connected straight to the pump the loop runs away (vctl passes 7 V within 5 µs), which confirms the swap for the negative Kvco.
