# RAPTIL

RAPTIL (Reusable Analog Primitives for Tiled Layout) is the analog core of one
8-bit SAR sub-ADC slice for a future time-interleaved converter. The slice holds
a differential capacitor DAC with splitting-combined monotonic switching, a
StrongARM comparator and a two-stage Miller reference buffer. It is drawn from
the project's own parameterised primitives on SKY130 and later on SG13G2.

Release 1 is the primitive library: the MIM capacitor tile, the guard ring, the
common-centroid matched pair, the cascode current mirror and the bottom-plate
switch, signed off on SKY130. Release 2 builds the slice. Its first part is the
capacitor DAC `sar_cdac` with its bootstrapped samplers, the SAR state machine
`rtl/sar_logic.v` and the behavioural loop that gives DNL, INL and SNDR from the
DAC's extracted weights. Its second part is the StrongARM comparator
`sar_comparator` with its offset, decision-time and transient-noise benches. Its
third part is the reference buffer `ref_buffer`, a two-stage Miller op-amp with
indirect compensation and about 124 pF of VREFP decoupling (the `decap`
primitive, MOS capacitors under MIM plates), with its loop-gain and supply
benches; `sar_loop`'s VREFP node follows the buffer's extracted load-step
response. The fourth part begins with the driver strip `sar_drivers`, one
inverter from each group select to each switch gate and two to each sampler
control, with its timing bench on the extracted array and the samplers' tracking
bench behind it, and `sar_slice` drawn whole from the four blocks, with its
guard-ring and keep-out check `make check-layout`; `sar_loop` takes its weights
from the extracted slice.
`signoff/pending` lists
every part of the plan that is not built yet. The datasheets are `doc/datasheet_sky130.rst` (primitives) and
`doc/datasheet_sky130_slice.rst` (slice).

## 1. Commands

Both commands install what they need on a fresh machine (Python packages from
PyPI, missing Debian tools) and then build every layout and netlist from source.

| command | what it does |
|---|---|
| `make signoff` | builds, then runs `signoff run` on every configuration and prints each one's wall time |
| `make test` | runs the project's pytest suite |

`make build` only builds, into `build/`. CI runs `.ci/run`, which does both
commands, compares the measured MIM and matched-pair mismatch with their hand
values (`make figures`) and prints `signoff/pending`. After a full sign-off run,
`make datasheet` rewrites the datasheet's generated tables and plots (the
buffer's loop gain, supply rejection and load step among them),
`make mirror-sweep` runs the mirror bench over its output voltage for the
datasheet's compliance plot, and `make comparator-figures` runs the comparator's
three benches with `signoff sim` and rewrites its table and plots.
`make check-layout` checks the rings and the keep-out in the built slice's
GDS, and `make floorplan` renders that GDS for the datasheet.

## 2. Sign-off

The project needs the `signoff` command that this machine provides, with
ngspice, Magic, Netgen, KLayout, xschem and Icarus Verilog, and the SKY130 kit under
`$PDK_ROOT`. `signoff run signoff/NAME.toml` judges one configuration, and only
a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending` with its reason.

The specification is the locked `signoff/NAME.limits.toml` of each
configuration, copied from the project's shared lock.

| configuration | cells | state |
|---|---|---|
| `sky130_primitives` | MIM tiles, guard rings, matched pairs, cascode mirrors, bottom-plate switches | signed off |
| `sky130_slice` | `sar_cdac`, `sar_comparator`, `ref_buffer`, `sar_drivers`, `sar_slice` | open (see `signoff/pending`) |
| `sg13g2_primitives`, `sg13g2_slice` | SG13G2 | not started |

## 3. Layout

| folder | contents |
|---|---|
| `raptil/` | kit tables, primitive generators, block assembly, bench decks and measurements |
| `rtl/` | the SAR state machine, for Icarus and ngspice's `d_cosim` |
| `sizes/` | one TOML size table per primitive and kit |
| `xschem/` | schematic cells by kit |
| `signoff/` | configurations, locked limits, `pending` |
| `tests/` | pytest files, `cases/` for inputs written here, `faults/` for planted bugs |
| `doc/` | datasheet and design review table |
