# RAPTIL

RAPTIL (Reusable Analog Primitives for Tiled Layout) is the analog core of one
8-bit SAR sub-ADC slice for a future time-interleaved converter. The slice holds
a differential capacitor DAC with splitting-combined monotonic switching, a
StrongARM comparator and a two-stage Miller reference buffer. It is drawn from
the project's own parameterised primitives on SKY130 and later on SG13G2.

Release 1 is the primitive library. The MIM capacitor tile and the guard ring
are drawn now. The matched pair, cascode mirror and bottom-plate switch follow,
and `signoff/pending` lists every part of the plan that is not built yet.

## 1. Commands

Both commands install what they need on a fresh machine (Python packages from
PyPI, missing Debian tools) and then build every layout and netlist from source.

| command | what it does |
|---|---|
| `make signoff` | builds, then runs `signoff run` on every configuration and prints each one's wall time |
| `make test` | runs the project's pytest suite |

`make build` only builds, into `build/`. CI runs `.ci/run`, which does both
commands, compares the measured MIM mismatch with its hand value
(`make figures`) and prints `signoff/pending`.

## 2. Sign-off

The project needs the `signoff` command that this machine provides, with
ngspice, Magic, Netgen, KLayout and xschem, and the SKY130 kit under
`$PDK_ROOT`. `signoff run signoff/NAME.toml` judges one configuration, and only
a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending` with its reason.

The specification is the locked `signoff/NAME.limits.toml` of each
configuration, copied from the project's shared lock.

| configuration | cells | state |
|---|---|---|
| `sky130_primitives` | MIM tiles, guard rings | open: pair, mirror and switch not built |
| `sky130_slice` | slice blocks | not started |
| `sg13g2_primitives`, `sg13g2_slice` | SG13G2 | not started |

## 3. Layout

| folder | contents |
|---|---|
| `raptil/` | kit tables, primitive generators, bench decks and measurements |
| `sizes/` | one TOML size table per primitive and kit |
| `xschem/` | schematic cells by kit |
| `signoff/` | configurations, locked limits, `pending` |
| `tests/` | pytest files, `cases/` for inputs written here, `faults/` for planted bugs |
| `doc/` | datasheet and design review table |
