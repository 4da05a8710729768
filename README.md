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

## Results

Figures from the schematic runs of `signoff run signoff/jorvel.toml` (kind models). The run, corner and view are named in each row; "pending" rows have no figure yet and stand in `signoff/pending`.

RESULTS_TABLE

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
