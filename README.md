# spoke-tripler: 6.78 MHz 1X/2X/3X regulating rectifier

A hard macro for the power receiver of an implant, on IHP SG13G2 (`sg13_hv` MOS,
0 to 70 C). It takes a weakly coupled, series-tuned receiver coil at 1.4 to 3.0 V
of peak EMF and holds its 3.0 V rail (VREC) within 150 mV without an LDO or a
back channel. Every cycle the coil is tied across one of three external
capacitor levels, so the rail receives charge at one, two or three times the
voltage of a half-cycle; a bang-bang loop picks one of two adjacent modes each
cycle and a slower loop picks the pair. The technique follows "A 3-Mode Wide
Operational Range Reconfigurable Regulating Rectifier for Wireless Power
Transfer" (master's thesis, Delft University of Technology, 2022), Sections 2
and 4, reworked for a series-tuned coil.

```
        coil                                   VREC ── COUT 220 nF
   ACP ──┬──────────────────────────────┐        │
   ACN ──┼─┐   power stage (8 switches,  ├── N1 ── CF1 100 nF
         │ │   Schottky clamps, drivers) ├── N2 ── CF2 100 nF (to N1)
         │ │            ▲                │
         │ └─ CMP2..CMP5 (active diodes) ┤ gate logic on VDDA: register,
         └─── clock comparator ─────────►┤ break-before-make, boost, lockout
                                          ▲
   VREC ─ CMP1 / window / duty detector ─┤◄── level shifters ◄── state controller
   bias (beta multiplier), start-up detector St           (SystemVerilog, 1.2 V core,
                                                            d_cosim in ngspice)
```

## Results

Figures come from `signoff run signoff/rectifier.toml` (kind models) on the
schematic netlists with the kit's models; nothing is drawn yet. Each line names
its bench and corner. The specification's rows that are not met, and the parts
not built yet, are listed in `signoff/pending`.

| Figure (specification's limit) | Result | Bench |
|---|---|---|
| Mean VREC, 2.2 V, 3 mA (2.85 to 3.15 V) | 2.995 V at tt (met), 3.054 V at ff_hot; ss_cold run stopped | `regulate` |
| VREC range over 1.5 us, 1.4 to 3.0 V, 3 and 10 mA (2.85 to 3.15 V) | 2.877 to 3.356 V at tt and ff_hot; over the window at 3.0 V | `regulate` |
| Undershoot, 3 to 10 mA in 100 ns (120 mV) | 50 mV at tt, 22 mV at ff_hot | `loadstep` |
| Quiescent VDDA current (500 uA) | 654 uA at tt, missed | `regulate` |
| Largest device voltage (3.6 V) | 4.25 to 5.14 V, missed (clk_cmp timer node) | all |
| PCE, forced 1X, 3.0 V, 6 mA (72%) | 6.6% at tt, missed | `forced` |
| VCR, forced 3X, 1.2 V, 3 mA (2.4) | 2.375 at tt, missed; most samples fail to run | `forced` |
| Start-up time, 1.8 V, 1 mA (60 us) | not finished: the run needs about 1.5 CPU-hours | `startup` |
| Bias loop gain (0.8) | 0.556 to 0.558 over corners | `bias` |

All figures are from the schematic netlists (nothing is drawn yet) in the
first CI run of the project, 2026-12-20 (`doc/notes/first_runs.rst`); runs
are 2.5 us long, which limits what they show (`doc/notes/sim_speed.rst`).
The CI log of each landing holds the figures of that landing.

## Use

Two commands do all of the work, from the checkout, with `PDK_ROOT` pointing at
the kits (`/opt/pdk` on this machine):

| Command | What it does |
|---|---|
| `make regulate` | The main job: the whole receiver at 2.2 V amplitude and 3 mA at the typical corner, printing VREC |
| `make check` | What CI runs (`.ci/run` installs and calls it): builds the controller image and the device-voltage monitors, runs the project's tests, then `signoff run` on every configuration in `signoff/` |
| `make speed` | CPU seconds a simulated microsecond of the regulate deck at tt, one thread, with its time points, iterations and MOS count |
| `make sweep-vcr` | Forced-mode conversion ratio against amplitude, load, mode and boost interval at tt, several CPU-hours; its tables go to `doc/sweep/` |

Tools: ngspice 45 with the IHP OSDI models, Icarus Verilog 13 (its `ivlng`
library for `d_cosim`), tclsh 8.6, and `signoff`, the project's sign-off
command, which this project needs and does not contain. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list.

A single bench at one corner while designing:
`signoff sim signoff/rectifier.toml forced --corner tt --at amp=1.2 --at iload=3m --at tmode=3`,
or by hand `make build` once and then `tclsh scripts/ngrun.tcl bench/regulate.sp`
(typical models, one thread, its own run folder under `build/run`;
`-param twindow=1u` shortens the window, `-rusage` adds ngspice's usage report).

## Files

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a block; `rectifier.spice` is the top level, `controller.spice` the co-simulated controller |
| `rtl/` | The state controller in SystemVerilog and its `d_cosim` wrapper |
| `bench/` | Whole-receiver benches (`regulate`, `startup`, `forced`, `loadstep`, `ramp`) on the fixture `receiver.spice`, the switch and bias benches, and one block bench a block (`tb_*.sp`) |
| `layout/` | One Magic Tcl script a drawn block (the power stage so far) and its extraction script; the Schottky terminals for LVS are found with KLayout, scripted in Python because KLayout has no Tcl binding |
| `scripts/` | Tcl: the device-voltage monitor generator, the hand-run helper, the speed report and the bench-time report; `layout_png.py` draws a block's picture with KLayout |
| `tests/` | Tests of the Tcl measurement code; inputs in `tests/cases/` |
| `signoff/` | The sign-off configuration, the locked limits (a copy) and the pending list |
| `doc/` | Design review, datasheet, design notes |
