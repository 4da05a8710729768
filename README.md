# Jorvel

Jorvel is a sixteen-phase clock PLL for a time-interleaved SAR ADC on SKY130. It locks a differential multi-pass ring oscillator of eight tail-less cells to a 50 MHz reference with N = 8 to 12, giving 400 to 600 MHz on sixteen phases 22.5° apart. The ring and its phase buffers run from their own regulator (VREG, 1.35 V). The IP works from 1.8 V ±5 % over −40 to 125 °C.

Each ring cell has a main NMOS pair fed by the previous cell, a secondary PMOS pair fed from two cells back, a cross-coupled latch on its own tail, and five binary-weighted PMOS loads a side that set 32 coarse bands. The latch current, set by the V-to-I from the filter voltage, tunes within a band. A rising control voltage raises the latch current and lowers the frequency, so the oscillator gain is negative and up and dn are swapped at the pump.

```
            VDD 1.8 V                                         VREG 1.35 V
  ref ─► [ref buffer] ─► PFD ─dn/up─► pump ─► filter ─vctl─► V-to-I ─vlat─► ring (8 cells) ─► 16 phase buffers ─► ph[15:0]
                          ▲   │ phase_ok    ▲ trim[4:0] ▲ force          (NMOS, Kvco < 0)  ▲ band[4:0]    │ (20 fF each)
                          │   ▼             │           │ lo/mid/hi                                       │
                          └── divider (÷8..12) ◄── level restore ◄────── ph0 tap (equal dummies on all) ◄┘
                              prescaler ÷4 ─► cnt_clk
  bias (beta multiplier) ─► LDO, pump;  vref ─► RC filter (bypassed at enable) ─► LDO reference;  vref ─► pump iunit, force ladder
```

## Top-level ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5 %, ground |
| ref | in | 50 MHz reference |
| en | in | bias and regulator on |
| bypass | in | shorts the reference filter's 1 MΩ while high, for a fast enable |
| start | in | holds every ring cell's outp low until VREG has settled |
| n0 to n3 | in | divide ratio, 8 to 12 |
| band0 to band4 | in | coarse band, higher code is faster |
| trim0 to trim4 | in | pump current, iunit × (8 + trim) |
| force_lo, force_mid, force_hi | in | hold the filter at a ladder tap of vref (one at a time) |
| pump_en | in | pump biased; its current settles in about 0.7 µs |
| close | in | releases the detector from reset and closes the loop |
| ph0 to ph15 | out | sixteen phases, 22.5° apart, on VREG levels |
| phase_ok | out | high when up XOR dn was low about 1.1 ns after both the reference and the feedback edge, so the phase error is under about 1 ns |
| cnt_clk | out | ring ÷ 4, for the counters |
| vctl, vreg | out | control voltage and regulated supply, for test |

All controls are 1.8 V logic.

## Control logic and registers

The logic in `rtl/` (top `jorvel_logic`) runs on the 50 MHz reference and drives every control input above. Once enabled it holds en, bypass and start for 100 cycles (2 µs, against the enable bench's worst of 1.23 µs at ss_hot), releases start, runs a binary band search on 32-cycle counts of cnt_clk at the mid tap, compares bands b and b + 1 on 64-cycle counts and keeps the nearer, recounts an end band with the filter forced to its lo or hi tap before it reports a miss, counts at the lo and hi taps to set the pump trim from N and the count difference, holds the filter at mid for 10 cycles and closes the loop on a falling reference edge. Before every count it waits 20 cycles (400 ns), for VREG after the ring starts or changes band and for the filter after a tap change. The regulator's slowest recovery to within 1 mV is 341 ns at ss_hot (a 0.3 to 3 mA step, regulator bench), and the filter's slowest forced settling is 348 ns (hi tap from 0 V, filter testbench at tt). Lock is set after 64 clean phase_ok cycles and cleared by 2 dirty ones. A loss of lock or a write to N sends it back to band search, and 1000 cycles from close without lock end in the time-out error.

The register port is APB with 16-bit data and a 5-bit address.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x00 | CTRL | RW | [0] enable, [1] manual (band and trim from MANUAL, no search) | 0x0000 |
| 0x04 | DIVIDE | RW | [3:0] N, 8 to 12; a write while enabled starts a new band search | 0x000C |
| 0x08 | MANUAL | RW | [4:0] band, [12:8] trim | 0x1010 |
| 0x0C | STATUS | RO, bit 5 W1C | [3:0] state, [4] lock, [5] loss of lock (sticky), [6] band miss, [7] calibration error, [8] time-out | 0x0000 |
| 0x10 | COUNT | RO | [10:0] last cnt_clk count | 0x0000 |
| 0x14 | COUNT_LO | RO | [10:0] calibration count at the lo tap | 0x0000 |
| 0x18 | COUNT_HI | RO | [10:0] calibration count at the hi tap | 0x0000 |
| 0x1C | SETTING | RO | [4:0] band in use, [12:8] trim in use | 0x1010 |

The state field reads 0 off, 1 power-up, 2 search, 3 compare, 4 end recount, 5 lo count, 6 hi count, 7 trim, 8 centre, 9 acquire, 10 locked and 11 miss.

## Results

Figures come from a `.ci/run` on a clean clone of commit 36c0380 with an empty HOME (this machine, started 21:44), except where a row names another run. Every figure is from the schematic except ring_top_band, which is from the extracted ring core, and the model rows. The ring core is drawn, but the benches of `signoff/jorvel.toml` still simulate the schematic ring, because the extracted core does not reach 600 MHz at ss_hot (see below). The logic rows come from `make logic` (its parameter files `benches/logic/fit_*.svh` written by `jorvel/svfit.py` from the blocks fits kept in `tests/cases/fit_blocks_*.json`). Loop figures are at N = 12. Model figures come from the phase-domain model fitted to the blocks bench's own runs at that corner.

| Row | Limit | Figure | Corner | View | Run |
|---|---|---|---|---|---|
| lock_typical, lock: peak phase error, last ten cycles | ≤ 150 ps | 65.0 ps tt, 96.6 ps ss_hot, 71.4 ps ff_cold | all | schematic; ff_cold with behavioural ring and divider | loop bench: one closed-loop transient of about 43,300 points at tt and ss_hot; at ff_cold the two-run form (a settling run of 37,400 points, then ten cycles on transistors with 12 ring cycles a period and a correction of the right sign) |
| static_phase_error, worst of 32 trim codes | ≤ 150 ps | 11.3 ps tt, 36.4 ps ss_hot, 12.2 ps ff_cold | all | schematic | loop bench, charge-balance runs at the locked vctl |
| static phase error at codes 0 and 31, whole loop | | 0.3 and −3.6 ps (charge balance 11.3 and −2.1 ps) | tt | schematic | loop bench, ten-cycle runs started at the locked vctl |
| model_agreement: model against transistor loop | ≤ 20 % | 11.5 % tt, 16.3 % ss_hot, 4.4 % ff_cold (against the settling run) | all | model and schematic | loop bench, lock run |
| preset offset, preset against locked vctl (project) | ≤ 10 mV | 2.5 mV tt, 1.9 mV ss_hot, 2.7 mV ff_cold | all | schematic | loop bench, oscillator runs and lock run (probe run at ff_cold) |
| power, regulator and buffers included | ≤ 9 mW | 5.38 mW | tt | schematic | loop bench, lock run, last ten cycles |
| bandwidth_low, bandwidth_high over N = 8 to 12 | 1.5 to 2.5 MHz | 2.11 to 2.19 MHz tt, 1.95 to 2.14 MHz ss_hot, 1.84 to 2.21 MHz ff_cold | all | model | blocks bench, after the logic's calibration |
| phase_margin, least over N = 8 to 12 | ≥ 55° | 60.4° tt, 59.6° ss_hot, 59.6° ff_cold | all | model | blocks bench |
| lock_time from reset, both calibrations | ≤ 25 µs | 22.95 µs tt, 23.61 µs ss_hot, 25.07 µs ff_cold (N = 8, a miss) | all | model | blocks bench, RTL sequencer in Icarus around the behavioural loop |
| osc_low, osc_high: band range | ≤ 400, ≥ 600 MHz | 287 to 886 MHz tt, 237 to 688 MHz ss_hot, 386 to 1177 MHz ff_cold | all | schematic | blocks bench, tuning runs |
| band_overlap, least | ≥ 5 % | 54.3 % tt, 51.5 % ss_hot, 50.8 % ff_cold | all | schematic | blocks bench, tuning runs |
| fine span, least (project) | ≥ 2.2 band steps | 2.50 tt, 2.34 ss_hot, 2.37 ff_cold | all | schematic | blocks bench, tuning runs |
| ring_devices: ring core | ≤ 150 | 144 | all | schematic | blocks bench, netlist count |
| ring supply sensitivity at the N = 12 lock point | | 0.153 %/mV tt, 0.126 %/mV ss_hot, 0.161 %/mV ff_cold | all | schematic | loop bench, supply run |
| regulator PSR at 10 MHz, 3 mA | | −34.7 dB tt, −34.1 dB ss_hot, −33.4 dB ff_cold | all | schematic | blocks bench, regulator run |
| VREG recovery to 1 mV after a 0.3 to 3 mA step | | 244 ns tt, 341 ns ss_hot, 281 ns ff_cold | all | schematic | blocks bench, regulator run |
| ldo_dropout at 3 mA (datasheet) | none | 375 mV tt, 349 mV ss_hot, 370 mV ff_cold | all | schematic | loop bench, DC sweep of bias and regulator |
| enable_settling: VREG within 1 % after en, bypass on | ≤ 2 µs | 1.25 µs tt, 1.30 µs ss_hot, 1.09 µs ff_cold | all | schematic | enable bench |
| ring_release: ring swing after start is released | ≥ 1.0 V | 1.20 V tt, 1.18 V ss_hot, 1.22 V ff_cold | all | schematic | release bench |
| window_leading, window_lagging: phase_ok with feedback 3 ns off | ≤ 0.3 V | under 0.2 mV | all | schematic | window bench |
| window_locked: phase_ok with feedback on the reference | ≥ 1.5 V | 1.80 V tt, 1.71 V ss_hot, 1.89 V ff_cold | all | schematic | window bench |
| window_fast: phase_ok with the ring 4 % fast | ≤ 0.3 V | under 20 nV | all | schematic | window bench |
| logic_bench: failed checks | 0 | 0, with no listed miss | tt | RTL | logic bench, 25 cases in Icarus around the behavioural loop with the parameter sets fitted at tt, ss_hot and ff_cold |
| logic_reset: outputs unknown after reset | 0 | 0 | tt | RTL | logic bench, reset test in Icarus |
| supply_ripple: peak frequency shift, 20 mV peak-to-peak at 10 MHz on VDD | ≤ 0.05 % | 0.0204 % tt, 0.0242 % ss_hot, 0.0218 % ff_cold | all | schematic | ripple bench, ring at 600 MHz with the loop open |
| VREG ripple in the same runs | | 0.26 mV tt, 0.38 mV ss_hot, 0.26 mV ff_cold peak-to-peak | all | schematic | ripple bench |
| phase_spacing: worst adjacent spacing error, ten mismatch samples | ≤ 6 ps | 38.9 to 94.9 ps over seven samples; three samples found no operating point | tt | schematic | phases bench, samples 1 to 10 |
| phase_spacing_systematic, no mismatch (project) | ≤ 0.5 ps | 1.54 ps tt, 1.30 ps ss_hot; ff_cold gave no figure | all | schematic | phases bench |
| temperature_hold: least control margin of a band chosen at one end of −40 to 125 °C, checked at the other (project) | ≥ 0 mV | −70.4 mV ss_hot (band 17 chosen at −40 °C needs 0.518 V at 125 °C, under the 0.588 V lo tap) | ss_hot | schematic | temperature bench in the clean-clone run, where it was still part of `signoff/jorvel.toml`; the tt and ff_cold runs did not finish within the bench's 40 minutes |
| ring_top_band: drawn ring core, band 31, vctl 0.6 V, buffer load (ring configuration) | ≥ 600 MHz | 528.1 MHz ss_hot | ss_hot | extracted | `signoff sim signoff/ring.toml core --corner ss_hot` on commit 36c0380 |
| ring core area and wiring (ring configuration) | | 4482 µm², 700 fF of wiring, 17.0 to 17.8 fF a phase | | extracted | `signoff run signoff/ring.toml` |

Rows lock_time, phase_spacing, phase_spacing_systematic, temperature_hold and ring_top_band miss and are listed in `signoff/pending`. Each planted fault was also run once on a patched copy outside signoff: the reversed pump trim bits give a bandwidth of 0.76 to 3.72 MHz and 50.8° of margin at ss_hot (`signoff sim` of the blocks bench), and the lock detector that counts one cycle short gives 17 failed checks in the logic bench. The regulator's Miller capacitor returned to the pass gate gives 5.9 mV of VREG ripple and a 0.455 % shift (ripple bench at tt, patched copy), and the layout script that leaves out the drain contacts to the outp strap fails LVS.

We define `model_error_pct` as the largest difference between the model's and the transistor loop's phase-error trajectories over the lock run, sampled at each reference edge, as a percentage of the initial phase step. The step and the settled offset are taken from the transistor run (the offset is its mean error over the last ten cycles), and the model, which has no static phase error, starts from the same step and the same control-voltage offset at close and has the offset added back.

The lock transient at tt is in `doc/plots/lock_transient.png` (loop bench, lock run) and the tuning curves in `doc/plots/tuning_curves.png` (blocks bench at tt). Both are drawn by `jorvel/plots.py`.

The loop bench first measures its step rate over 200 ns of the whole netlist and projects the lock run's time points against a budget of 45,000 points, which is 30 minutes on one thread at 40 ms a point, the cost measured at ff_cold. At tt and ss_hot the projection is about 42,500 points and the whole transistor loop runs in one transient. At ff_cold the projection is about 56,000 points, so the two-run form serves there: settling with the behavioural oscillator and divider fitted at that corner, then ten reference cycles on transistors started in lock. Whole-loop runs take a 33 ps maximum step, and 25 ps at the ff process, where 33 ps steps overran the divider's edges and cost about twice as much (see the failure log).

The ring core is drawn by `layout/ring.py` (`make gds`, which writes `build/gds/ring.gds`). Its eight cells stand in two columns of four around a routing channel, and a phase joins only the cells K, K + 1 and K + 2, so phases whose rows do not overlap share a lane. Light phases are padded with a metal-1 strip under their own lane, so that every phase carries the same wiring within 5 %. A picture is in `doc/plots/ring_layout.png` (`make layout-plot`). `signoff run signoff/ring.toml` checks DRC in the kit's KLayout deck and in Magic, LVS against `blocks/ring.spice` and the capacitance extraction, and runs the core bench on the extracted netlist. The extracted core runs at about 0.74 of the schematic, so the ring must be resized and redrawn before its layout key goes into `signoff/jorvel.toml`.

The ripple bench drives VDD through 0.5 Ω and 1 nH (a bond wire and the package trace), adds 20 mV peak-to-peak at 10 MHz after the start has settled, and fits the 10 MHz fundamental and its first two harmonics to the ring's cycle-by-cycle frequency over five ripple periods, so that the simulator's own cycle scatter is not read as ripple. The phases bench finds the band and control voltage for 600 MHz within 1 % at its corner, then measures the sixteen phases' rising mid-swing crossings over several cycles, orders them as the ring does, and takes the worst of |mean gap − T/16| over adjacent pairs. The temperature bench (`make temperature`, about 40 minutes a corner, so it is not part of every sign-off) applies the logic's band rule to a band sweep at −40 °C, runs the chosen band at 125 °C at the lo, mid and hi taps, does the reverse, and prints the least margin of the needed control voltage inside the window.

Open items, each with its reason, are in `signoff/pending`. The main ones in the analog design are the ring's speed after extraction, its temperature drift, the phase spacing under mismatch, the regulator's recovery time, dropout and noise, and the Kvco curvature. The phase-noise model and the OpenROAD flow are not built yet.

## Running it

The project needs ngspice 45, Icarus Verilog (iverilog and vvp), the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, control, matplotlib and pytest, and the `signoff` command, which judges every figure against the locked limits. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine the two main targets first run `make setup` (`tools/setup.sh`), which installs Icarus through apt and numpy, scipy, control, matplotlib, pytest and KLayout's Python module through pip where they are missing, and stops if ngspice, signoff or the PDK is not there:

```
make lock     # the transistor loop locking at N = 12 at tt; prints its figures, draws doc/plots/lock_transient.png
make test     # unit tests of the measurements, the model and the logic wrappers (what .ci/run calls)
```

Other targets: `make tune` (tuning curves of all bands at tt, `doc/plots/tuning_curves.png`), `make fits` (the blocks bench at all three corners, whose fits become the logic bench's parameter files `benches/logic/fit_*.svh`), `make logic` (the logic bench), `make core` (the ring core's top band), `make gds` and `make layout-plot` (the ring core's layout and its picture), `make temperature` (the temperature bench at every corner), `make signoff` (every bench at every corner, both configurations) and one target for each block testbench at tt: `make ldo`, `make startup`, `make osc`, `make ring_release`, `make divider`, `make pfd`, `make pump`, `make filter`, `make loop_behavioural`. `CORNER=ss_hot make lock` runs another corner.

`.ci/run` runs the same set-up step, then `make test`, builds the ring core's GDS with `make gds`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. The run of `signoff/jorvel.toml` also plants the faults in `tests/faults/` in a copy of the project and checks that a row catches each: a lock detector that counts one cycle short (logic bench), the pump's trim bits declared in reverse order (bandwidth rows of the blocks bench) and the regulator's Miller capacitor returned to the pass gate (enable_settling, enable bench). The run of `signoff/ring.toml` plants a layout script that leaves out the drain contacts to the outp strap, which LVS catches.

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block: bias, ldo, vtoi, band_decode, ring_cell, ring, phase_buffer, divider (with level_restore), pfd, pump, filter, and the top level pll |
| `layout/` | the ring core's drawing script and its picture script |
| `sweeps/` | the temperature bench's configuration, run by `make temperature` |
| `rtl/` | the control logic in SystemVerilog: sequencer, counter, trim, lock detect, synchroniser and the register block |
| `benches/` | block testbenches (ngspice decks), the switch-driver load, the signoff command benches `blocks.py`, `loop.py`, `logic.py`, `ripple.py`, `phases.py` and `temperature.py` with their run modules (`regulator.py`, `supply.py`, `static_phase.py`), and the logic bench's SystemVerilog in `benches/logic/` |
| `jorvel/` | loop equations, the fitted model, measurements, deck writers, the Icarus wrapper, the fit-to-SystemVerilog writer and plots |
| `signoff/` | the configurations (`jorvel.toml`, `ring.toml`), the locked limits copies and the pending list |
| `tests/` | unit tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `tools/` | the set-up script behind `make setup` and `.ci/run` |
| `doc/` | loop note, model note, design review table, failure log and plots |
