Phase-domain model
==================

The model in ``jorvel/model.py`` takes its parameters from block simulations at one corner, runs the logic's band search and gain calibration on them, and evaluates the loop of ``jorvel/loop.py`` at the lock point that the calibration leaves for each N. The blocks bench (``benches/blocks.py``) makes those simulations at its own corner, writes them to ``fit.json`` in its run folder, and prints the model's rows. The logic's behavioural loop reads the same file through ``jorvel.svfit``.

Fit
---

Every value is measured on the schematic at the bench's corner. Nothing in the fit is taken from the plan.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Field
     - Run
   * - ``vctl_v``, ``frequency_hz``
     - Tuning curves of all 32 bands on the whole PLL with its pump off, vctl held through 100 Ω. The five control voltages are the three force taps and one point 30 mV beyond each end of the taps or of the 0.6 to 1.1 V window, whichever reaches further. Each control voltage has its own run, in which the bands are stepped from 31 down to 0 after a 300 ns lead for VREG, 4 ns before each window, which lasts 5 ns in the top bands and up to 9 ns in the lowest. The frequency is read over whole cycles of ph0 − ph8. The regulator lags the falling load of a sweep, so each slot's frequency is moved from its own mean VREG to the settled VREG, read over the last 50 ns of each run's lead, as f × exp(S (VREG_settled − VREG_slot)). S is the supply sensitivity of the supply bench at the N = 12 lock point of a first fit made with S = 1.45 /V. The fit keeps the measured table (``frequency_measured_hz``), each slot's VREG (``ring_vreg_v``), the settled VREG and the S used.
   * - ``pump_up_a``, ``pump_dn_a``
     - One deck of bias, regulator and pump into vctl held at the mid tap, with the trim and steering sources altered through all 32 codes.
   * - ``filter_r_ohm``, ``filter_c1_f``, ``filter_c2_f``
     - AC admittance of the filter block at vctl from 10 kHz to 50 MHz, forces off and vref from the bias, fitted by R, C1 and C2.
   * - ``vref_v``
     - Operating point of the same deck.
   * - ``detector_delay_s``
     - Detector with the pump as its load and fb on the reference, both through 200 Ω with 200 ps edges. The delay runs from the rise of up (dn) to the late clock of its phase_ok sampler, averaged over both, so that it holds for a loop model whose detector outputs rise at the input edges.
   * - ``reset_delay_s``
     - The same run: from the later of the up and dn rises to the fall of up.
   * - ``vreg_recovery_s``
     - ``vreg_recovery_ns`` of the regulator bench.
   * - ``supply_sensitivity_per_v``
     - ``supply_sensitivity`` of the supply bench at the band and control voltage of the N = 12 lock point. It is null where the run is not available, never zero.

Other fields may be added (noise sources for the jitter estimate). The reader ignores them and fails on a missing required field, a list of the wrong length, a value that is not a finite number, a band whose frequency does not fall with vctl, or a force tap outside ``vctl_v``.

Each band is a cubic spline through its five points. Counts are read from the spline at the force taps, which are points of the sweep, so the model and the behavioural loop's piecewise-linear table see the same counts. Kvco is the spline's slope where the chosen band runs at N × 50 MHz, not the secant of the taps.

Calibration
-----------

The model runs the logic's rules as the RTL makes them:

- binary search over band[4:0] at the mid tap on 32-cycle windows, keeping the highest band whose count is at most 8N;
- bands b and b + 1 on 64-cycle windows, b + 1 kept only where the two counts add up to less than 32N, so a tie keeps b;
- at band 0 (31), a count above (below) 16N is repeated with the filter at the hi (lo) tap, and a band miss is declared where it stays outside;
- counts at the lo and hi taps on 192-cycle windows, and trim = floor((TRIM_GAIN_X16 × N + 8 diff) / (16 diff)) − 8, clamped to 0 to 31, with the calibration error where it was clamped or diff ≤ 0.

A count is floor(f / 4 × W / 50 MHz). The RTL can read one count more or less, because its window is synchronised to the reference.

TRIM_GAIN comes from the nominal design. With (8 + trim) × iunit = N ωc / (\|Kvco\| \|Z(jωc)\|), iunit = vref / R_unit and \|Kvco\| = diff × 4 fref / (192 × 10/24 vref), vref cancels and

.. math::

   \mathrm{TRIM\_GAIN} = \frac{\omega_c \cdot 192 \cdot (10/24) \cdot R_{unit}}{4 f_{ref}\, |Z(j\omega_c)|} = 126.13

for ωc = 2π × 1.2 MHz, R_unit = 2 MΩ (200 kΩ of res_high_po mirrored 1:10) and the 50 kΩ, 11.6 pF and 0.58 pF filter, so TRIM_GAIN_X16 = 2018. ``tests/test_model.py`` checks that the RTL carries the same value.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Definition
   * - ``bandwidth_min_mhz``, ``bandwidth_max_mhz``
     - Least and greatest −3 dB closed-loop bandwidth over N = 8 to 12, each N at its calibrated band and trim: pump current the mean of up and dn at that trim, \|Kvco\| the local slope at the lock point, the corner's filter, and the half-period sampling delay.
   * - ``phase_margin_min_deg``
     - Least phase margin of the same loops.
   * - ``trim_margin_min_codes``
     - Least distance of the unclamped trim from code 0 or 31 over N = 8 to 12. The bench fails where it is below 2 at any N.
   * - ``lock_time_us``
     - Worst time from reset release to lock over N = 8, 10 and 12, from the RTL sequencer in Icarus around the behavioural loop of this fit (``jorvel.logic_sim.run_lock``). A band miss, a calibration error, a time-out or no lock fails the bench. So does a ``vreg_recovery_s`` longer than the sequencer's wait before each count (``VREG_CYCLES`` reference cycles), because the behavioural loop would then count on a settled VREG that the circuit does not have.
   * - ``model_error_pct``
     - Printed by the loop bench. The largest difference over every reference edge of the transistor lock run between its phase error and the model's, started from the same phase step and preset control voltage, as a share of the step. The step is measured from the run's settled offset (its mean over the last ten edges), which is added back to the model.

Phase step
----------

``model_error_pct`` uses the sampled form of the loop, not the continuous one with a half-period delay. At each reference edge the detector puts a pulse of Icp for \|e\| on the filter, starting at the earlier of the two edges, and each later feedback edge moves by \|Kvco\| / (N fref) times the integral of the control voltage that the pulse leaves. An offset of the preset control voltage from the locked one adds a steady drift until the loop removes it. This is how the circuit behaves, because the pump delivers one charge packet a cycle, and early in the step each packet lasts a tenth of a period.

For a 2.48 ns step on the nominal loop the two forms differ by up to 268 ps (10.8 % of the step, model), because the continuous form applies each correction half a period late. That would be half of the 20 % allowed before any circuit effect, so the continuous form is not used for the comparison.

Limits
------

- The filter values are those of the filter block. In the whole PLL the pump's replica amplifier and the V-to-I also load vctl. An AC run of the whole PLL held at tt puts \|Z\| 1 to 4 % lower and its phase 1 to 5° later between 1 and 10 MHz, which costs about 1.2° of margin at crossover.
- The model has no static phase error, dead zone or noise. Jitter is added later from the noise sources.
- The tuning curves are measured at the lock run's step (33 ps, and 25 ps at the ff process), so the model and the loop bench see one ring. A coarser step reads the ring slower, about 0.8 % from 20 to 33 ps (Design failures, Loop benches).
- The bands are always swept downward because the regulator lags a changing load. Swept upward, VREG read up to 50 mV lower at the same slot and the frequency up to 9 % lower (tt, schematic). Swept downward, VREG reads up to 45 mV above its settled value (tt, schematic), and the correction moves a slot by up to 6 %. The ring's sensitivity was found between 1.25 and 1.58 /V over every band and control voltage at tt, so a single S leaves under 1 % in any slot. Each control voltage has its own run starting at band 31, so that every slot of a band lies at the same point of a sweep and the correction moves them alike. When the runs were instead cut mid-sweep, band 0 at ff_cold had two neighbouring slots 22 mV apart in VREG (blocks bench at ff_cold, schematic), and their correction by 5.9 and 2.1 % turned a monotone curve into a rising one.
