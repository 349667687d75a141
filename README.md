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

Figures come from the schematic netlists with the kit's models. The power
stage, cmp_ad, cmp_n1 and cmp_n2 are drawn (`doc/notes/layout.rst`). Their own
sign-off benches run on their extracted netlists, and so does one
whole-receiver bench, `longstep` in `long/rectifier_drawn.toml`, with the
other blocks from their schematics. That configuration, the settling run and
the runs at 2.7 V are too long for CI beside the specification's rows, so
`make signoff-long` runs them outside CI (`doc/notes/long_runs.rst`). The closed-loop benches start from a power-up
of the macro over two periods, not from an operating point
(`doc/notes/convergence.rst`). Each
line names its row, bench, corner and run. The Schottky clamps grew from 400
to 800 units on 2026-12-22 (`doc/notes/device_voltage.rst`); a figure whose
run is not marked "800-unit clamps" was run with 400, and this landing's CI
log holds every figure with 800. On 2026-12-23 cmp_ad's sinks became two
fingers each in the schematic, as drawn, and its sense sink went from 4.72 to
4.36 um (`doc/notes/low_current_opening.rst`); figures of runs dated before
that were made with the old schematic (single-finger sinks) or the old
drawing. The rows that are not met, and the
parts not built yet, are listed in `signoff/pending`, which CI prints.

| Figure (specification's limit) | Result | Row, bench and run |
|---|---|---|
| PCE, forced 1X, 3.0 V, 6 mA (72%) | 82.0% at tt, with VREC 2.313 V (VCR 0.77) over 24 cycles from 8 us after power-up (met, schematic, 800-unit clamps). A 25 us hand run with these comparators and 400-unit clamps had VREC wander between 2.29 and 2.35 V from 8 us on, and its 24-cycle windows there gave 79 to 82% | `pce_1x`, `forced`, `signoff sim` 2026-12-22; hand run in `doc/notes/turn_off.rst` |
| Largest device voltage, forced 1X, 3.0 V, 6 mA (3.6 V) | 2.88 V at tt (800-unit clamps), 3.07 V at ss_cold, 2.86 V at ff_hot (met) | `stress_forced_1x`, `forced`, `signoff sim` 2026-12-22 |
| Mean VREC, 2.2 V, 3 mA (2.85 to 3.15 V) | 3.006 V at tt (2.992 to 3.026 V over 32 cycles, 800-unit clamps, 2026-12-23), 3.006 V at ss_cold, 3.011 V at ff_hot (met, schematic) | `function_typical`, `function_corners`, `regulate`, `signoff sim` 2026-12-22 and 2026-12-23 |
| VREC at 2.2 V, 3 mA, from 1.5 to 15 us after power-up, then a 3 to 10 mA step (2.85 to 3.15 V, 120 mV and 3.6 V, own rows) | 2.992 to 3.026 V at tt; undershoot 31.7 mV; largest device voltage 3.476 V (all met, schematic, 800-unit clamps) | `settled_vrec_min`, `settled_vrec_max`, `settled_undershoot`, `settled_stress`, `settle`, `long/rectifier_settle.toml`, `make signoff-long` 2026-12-25 (`doc/notes/long_runs.rst`) |
| Quiescent VDDA current, 2.2 V, 3 mA (500 uA) | 197 uA at tt (met, 800-unit clamps, 2026-12-23); 165 uA at ss_cold, 229 uA at ff_hot; 167 to 228 uA at 2.7 V over the corners | `iq`, `regulate`, `signoff sim` 2026-12-22 and 2026-12-23 |
| VREC at 2.7 V, where State 0 takes over (2.85 to 3.15 V, own rows) | 2.977 to 3.098 V at the six points (met); ripple 53 to 115 mV, but 121.5 mV at ff_hot, 10 mA (missed, 120 mV) | `vrec_min_handover`, `vrec_max_handover`, `ripple_handover`, `regulate`, `long/rectifier_handover.toml`, `make signoff-long` 2026-12-25 (`doc/notes/long_runs.rst`) |
| Undershoot, 3 to 10 mA at 2.2 V (120 mV) | 29.4 mV at tt and 34.0 mV at ss_cold (2026-12-23), 34.7 mV at ff_hot (2026-12-22), with the step 2.4 us after power-up, and 31.7 mV at tt with the step at 15 us, after the loop has run on its own (800-unit clamps) (all met) | `undershoot`, `loadstep`, `signoff sim` 2026-12-22 and 2026-12-23; `settle`, `make signoff-long` 2026-12-25 |
| Largest device voltage (3.6 V) | 2.2 V, 3 mA: 3.45 V (800-unit clamps, 3.45 V again on 2026-12-23), 3.58 and 3.48 V while regulating at tt, ss_cold and ff_hot, and 3.48, 3.52 (2026-12-23) and 3.50 V over the 32 cycles after a 3 to 10 mA step 2.4 us after power-up, a window that ends before the loop can change its state after the step (met in that window); at 2.2 V and 10 mA at ff_hot a device exceeds 3.6 V once the loop enters State 2 after the step (fails): its boosted 3X cycles hand a clamp more than the 145 mA that lifted a terminal 0.75 V above VREC through 400 units (reasoning from `doc/notes/device_voltage.rst`; the longstep run of that point stayed in State 1 to 15 us, 3.43 V); 3.47 to 3.61 V at 2.7 V over the corners with 3 and 10 mA, above 3.6 V at ss_cold, 10 mA, which no row judges (800-unit clamps, `make signoff-long` 2026-12-25); 3.68 to 3.72 V at 3.0 V, tt (missed); at tt, 2.2 V, 10 mA the run stopped at a clamp at 1.62 us with steps of 0.5 ns | `stress_regulate`, `stress_loadstep`, `signoff sim` 2026-12-22 |
| Largest device voltage on the drawn core: 3 mA to 7 us, then 10 mA to 11 us (3.6 V, own rows) | 3.54 V at tt, 1.4 V (State 2 at the end); 3.62 V at tt, 3.0 V (missed) and 3.58 V at ff_hot, 3.0 V; 3.48 V at ff_hot, 2.2 V with 10 mA held to 15 us (State 1 at the end, never State 2); forced 3X at 1.2 V, 3 mA: 3.55 and 3.51 V in mismatch samples 1 and 2 (800-unit clamps, present cmp_ad) | `longstep_stress_*`, `longstep`, `long/rectifier_drawn.toml`, `make signoff-long` 2026-12-25 (`doc/notes/device_voltage.rst`, `doc/notes/long_runs.rst`) |
| VREC over amplitude, forced 3X, 1.2 V, 3 mA (2.4) | before the comparators changed: 2.325 in ss_cold sample 1 (missed), and the four tt samples drifted by 42 to 63 mV and gave no figure; not run by hand since | `vcr_3x`, `forced`, CI on a clean clone (stopped after 54 minutes), 2026-12-21 |
| Load step at ff_hot, 2.2 V, after a start with the tank empty (120 mV and 2.85 V, own rows on the drawn core) | 42.3 and 34.3 mV, lowest VREC 2.967 and 2.968 V, with the step at 5.4 and 6.2 us, State 1 at the end, never State 2; 3.48 V on a device (met) | `undershoot_tank_empty`, `vrec_min_tank_empty`, `longstep`, `long/rectifier_drawn.toml`, `make signoff-long` 2026-12-25 (`doc/notes/low_current_opening.rst`, `doc/notes/long_runs.rst`) |
| Share of a 10 mA and of a 20 mA half-cycle left to the clamp when Mp1 first opens (0.1, own rows) | 0.0003, 0.0008 and 0.0026 of a 10 mA half-cycle at tt, ss_cold and ff_hot, 0 of a 20 mA one (met); the sinks as drawn before gave 0.79 to 0.86, but 0.06 at ss_cold, 20 mA | `hold_10ma`, `hold_20ma`, `active_diode`, `signoff sim` 2026-12-23 |
| Worst 3X switch path (1.8 Ohm, own row) | 1.79 Ohm at ss_cold, 1.45 at tt, schematic and extracted alike | `switch_path_3x`, `switches` 2026-12-21 and `signoff/power_stage.toml` 2026-12-24 |
| Switching capacitance a cycle (50 pF in 1X, 80 pF in 3X, plan) | 72.8 pF in 1X, 48.0 pF in 3X at tt (800-unit clamps) | `switches`, `signoff sim` 2026-12-22 |
| Clamp drop at 20 mA (0.45 V, own row) | 0.39 V at ss_cold, 0.36 V at tt, 0.31 V at ff_hot (800-unit clamps); 0.61 V at ss_cold with the planted fault `clamp_units` | `clamp_drop`, `clamps`, `signoff sim` 2026-12-25 |
| Blocks at VDDA 1.4 V, ss_cold (own rows) | cmp_ad turns off 8.5 ns ahead of zero current, clk_cmp gives 2 edges a cycle, the gate logic no overlap; cmp_n1 turns off 1.0 ns late (missed); level shifters 1.65 ns up and 1.18 ns down, cmp1 and the window no wrong output, the duty-ratio detector no wrong read of ten, the bias 0.889 of its current at 3.0 V with bias-good at 0.915 V, St rising at 1.519 V | `low_supply_*`, block benches, `signoff sim` 2026-12-23 (cmp_ad), 2026-12-22 (cmp_n1) and 2026-12-21 (the others) |
| Bias loop gain (0.8) | 0.556 to 0.558 over the corners | `bias_loop_gain`, `bias`, `signoff sim` 2026-12-21 |
| Drawn blocks | DRC clean and LVS matched: power stage (netgen; the sign-off LVS miscounts its Schottky clamps), cmp_ad, cmp_n1 and cmp_n2 (all three signed off; turn-off at 1 V/ns at most 2.30, 2.98 and 2.44 ns extracted against 3.0, 4.0 and 3.3 ns); every part of the power stage's N+ active within 20 um of a substrate tie (LU.b); planted layout faults are caught: the YB strap of cmp_ad cut short by LVS, the power stage's NMOS rows without their substrate ties by `make latchup-power-stage` | `signoff/*.toml` of each block, `doc/notes/layout.rst`, `signoff run` 2026-12-24 (power stage), 2026-12-23 (cmp_ad) and 2026-12-22 (cmp_n1, cmp_n2); `make latchup-power-stage` 2026-12-24 |
| Simulation speed (60 s a simulated us) | 64.9 s/us (64.5 on 2026-12-23) with the 0.25 ns steps that regulate, loadstep and settle use, 800-unit clamps and the present cmp_ad (68.3 with the old cmp_ad, 73.2 with 400-unit clamps), 54.5 s/us with 0.5 ns and 400-unit clamps (123.3 before the comparators changed), 589 MOS | `make speed`, 2026-12-25, 2026-12-23 and 2026-12-22; 142.1 s/us with the same points and iterations on 2026-12-24, when the machine ran at half its earlier speed (`doc/notes/sim_speed.rst`) |

The first cut's figures (`doc/notes/first_runs.rst`) came from a receiver that
never left its passive doubler; the cause and the repairs since are in
`doc/notes/convergence.rst` and `doc/design_review.rst`. The CI log of each
landing holds every figure of that landing, with the wall time of each run.

## Use

Two commands do all of the work, from the checkout, with `PDK_ROOT` pointing at
the kits (`/opt/pdk` on this machine):

| Command | What it does |
|---|---|
| `make regulate` | The main job: the whole receiver at 2.2 V amplitude and 3 mA at the typical corner, printing VREC |
| `make check` | What CI runs (`.ci/run` installs and calls it): builds the controller image, the device-voltage monitors and the drawn blocks' GDS and extraction, runs the project's tests and `make latchup-power-stage`, then `signoff run` on every configuration in `signoff/`: the receiver's at once, and each drawn block's beside it once the GDS and extractions are built; it ends by printing `signoff/pending` |
| `make signoff-long` | The receiver's own long runs, outside CI: `signoff run` on the configurations in `long/` (the receiver on its drawn core, its settling run and its runs at 2.7 V) side by side: 46 minutes on eight cores with `make speed` at 64.9 s/us (2026-12-25) (`doc/notes/long_runs.rst`) |
| `make drawn-views` | The netlists that `long/rectifier_drawn.toml` reads: the power stage's extraction with probe-safe net names, the comparators' extractions (`signoff extract`) and the device-voltage monitor built from them |
| `make speed` | CPU seconds a simulated microsecond of the regulate deck at tt, one thread, with its time points, iterations and MOS count |
| `make sweep-vcr` | Forced-mode conversion ratio against amplitude, load, mode and boost interval at tt, several CPU-hours; its tables go to `doc/sweep/` |
| `make latchup-power-stage` | Every part of the power stage's N+ active within 20 um of a substrate tie (the layout rules' LU.b, which the kit's DRC deck judges only for whole shapes), with `layout/latchup.drc` in KLayout |
| `make signoff-power-stage`, `make signoff-cmp-ad`, `make signoff-cmp-n1`, `make signoff-cmp-n2` | A drawn block's GDS (and for the power stage its extraction with the Schottky clamps), then `signoff run` on its own configuration |

Tools: ngspice 45 with the IHP OSDI models, Icarus Verilog 13 (its `ivlng`
library for `d_cosim`), tclsh 8.6, Magic and netgen with the kit's setup, a
Python named by `PYTHON_EXE` with the `klayout` module, KLayout's `klayout` command, and `signoff`, the project's sign-off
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
| `bench/` | Whole-receiver benches (`regulate`, `settle`, `startup`, `forced`, `loadstep`, `longstep`, `ramp`) on the fixture `receiver.spice`, the switch, clamp and bias benches, one block bench a block (`tb_*.sp`), and the sign-off benches of the drawn blocks (`power_stage_ron.sp`, `cmp_ad_toff.sp`, `cmp_n1_toff.sp`, `cmp_n2_toff.sp`) |
| `layout/` | One Magic Tcl script a drawn block (the power stage, cmp_ad, cmp_n1 and cmp_n2 so far) and the extraction script; the Schottky terminals for LVS and the rhigh implant layers are added with KLayout, scripted in Python because KLayout has no Tcl binding; `latchup.drc`, a KLayout rule deck for the substrate ties |
| `scripts/` | Tcl: the device-voltage monitor generator, the hand-run helper, the speed report and the bench-time report; `layout_png.py` draws a block's picture with KLayout |
| `tests/` | Tests of the Tcl measurement code; inputs in `tests/cases/` |
| `signoff/` | The sign-off configurations that CI runs (the macro's and one for each drawn block), the locked limits (a copy) and the pending list |
| `long/` | The configurations of the receiver's long runs (on its drawn core, its settling run, at 2.7 V), which `make signoff-long` runs outside CI, and the cells, simulator settings and corners that they share (`parts/receiver.toml`) |
| `doc/` | Design review, datasheet, design notes |
