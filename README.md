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

All figures below are from the schematic (no layout is drawn yet), made by `signoff run signoff/jorvel.toml` in `.ci/run` on a clean clone of the commit that holds these netlists and benches (about 32 minutes on the 8-core machine), whose verdict is SIGNOFF OPEN with every miss listed in `signoff/pending`. Each loop figure comes from the loop bench's closed-loop transient ("lock" run) at N = 12, except where the row names another run.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| lock_typical: peak phase error, last ten cycles | ≤ 150 ps | 20.5 ps | tt | loop bench, lock run |
| lock: the same at every corner | ≤ 150 ps | 20.5 ps tt, 89.0 ps ss_hot; ff_cold pending | tt, ss_hot, ff_cold | loop bench, lock run; at ff_cold the run is over its point budget and the two-run form is not built |
| static phase error at the calibrated trim code | (row needs all 32 codes) | 2.3 ps | tt | loop bench, lock run |
| power, regulator and buffers included | ≤ 9 mW | 5.57 mW | tt | loop bench, lock run, last ten cycles |
| osc_low: lowest frequency of any band | ≤ 400 MHz | 261.5 MHz (worst) | ff_cold | blocks bench, tuning runs |
| osc_high: highest frequency of any band | ≥ 600 MHz | 665.8 MHz (worst) | ss_hot | blocks bench, tuning runs |
| band_overlap: least overlap of adjacent bands | ≥ 5 % | 46.8 % (worst) | ss_hot | blocks bench, tuning runs |
| ring_devices: ring core | ≤ 150 | 144 | all | blocks bench, netlist count |
| ldo_dropout at 3 mA (datasheet) | none | 370.8 mV | tt | loop bench, DC sweep of bias and regulator |
| enable_settling: VREG within 1 % after en, bypass on | ≤ 2 µs | 0.90 to 1.23 µs, worst at ss_hot | all | enable bench |
| ring_release: swing after release from common mode | ≥ 1.0 V | 1.14 to 1.19 V, worst at ss_hot | all | release bench |
| window_leading, window_lagging: phase_ok with fb 3 ns off | ≤ 0.3 V | under 0.2 mV at every corner | all | window bench |
| window_locked: phase_ok with fb on ref | ≥ 1.5 V | 1.71 to 1.89 V, worst at ss_hot | all | window bench |
| window_fast: mean phase_ok with the ring 4 % fast | ≤ 0.3 V | under 12 nV at every corner (never high) | all | window bench |
| static_phase_error at every trim code | ≤ 150 ps | pending | | charge-balance runs not built |
| phase_spacing | ≤ 6 ps | pending | | phases bench not built |
| jitter (estimate), bandwidth, phase_margin, lock_time, model_agreement | | pending | | model not built |
| supply_ripple | ≤ 0.05 % | pending | | ripple bench not built |
| logic_bench, logic_reset, flow rows | | pending | | logic not built |
| reference_spur, jitter_stretch, area (stretch) | | pending | | not built |

At tt the loop locks from a preset band and control voltage with a phase error of 2.09 ns and settles within 150 ps in 1.47 µs. The lock transient is in `doc/plots/lock_transient.png` and the tuning curves in `doc/plots/tuning_curves.png`. Both are drawn by `jorvel/plots.py` from the runs of `make lock` and `make tune`.

The loop bench first measures its step rate over 200 ns of the whole netlist and projects the lock run's time points. The budget is 75,000 points, which is 30 minutes on one thread at 24 ms a point. At tt and ss_hot the projection is about 62,600 points and the whole transistor loop runs in one transient (16 minutes of CPU at tt). At ff_cold the edges are faster and the projection is about 89,000 points, so the bench stops there and says that the two-run form is needed. That form is not built yet, so row lock stays pending.

Open items, each with its reason, are in `signoff/pending`. The main ones in the analog design are the regulator's dropout, PSR and noise, the ring's temperature drift and its headroom for extraction, the Kvco curvature and size, and the pump's net charge in lock. The logic, the model, the phases and ripple benches, the layout and the four faults are not built yet.

## Running it

The project needs ngspice 45, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, control, matplotlib and pytest, and the `signoff` command, which judges every figure against the locked limits. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine:

```
make lock     # the transistor loop locking at N = 12 at tt; prints its figures, draws doc/plots/lock_transient.png
make test     # unit tests of the measurements and the loop equations (what .ci/run calls)
```

Other targets: `make tune` (tuning curves of all bands at tt, `doc/plots/tuning_curves.png`), `make signoff` (every bench at every corner) and one target for each block testbench at tt: `make ldo`, `make startup`, `make osc`, `make ring_release`, `make divider`, `make pfd`, `make pump`, `make filter`, `make loop_behavioural`. `CORNER=ss_hot make lock` runs another corner.

`.ci/run` installs what it uses, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block: bias, ldo, vtoi, ring_cell, ring, phase_buffer, divider (with level_restore), pfd, pump, filter, and the top level pll |
| `benches/` | block testbenches (ngspice decks), the switch-driver load, and the signoff command benches `blocks.py` and `loop.py` |
| `jorvel/` | loop equations, measurements, deck writers and plots |
| `signoff/` | the configuration, the locked limits copy and the pending list |
| `tests/` | unit tests, with their inputs in `tests/cases/` |
| `doc/` | loop note, design review table, failure log and plots |
