spoke-tripler datasheet
=======================

The macro is a 6.78 MHz rectifier for the power receiver of an implant. It
ties a series-tuned receiver coil to three external capacitors in one of five
bridge configurations every cycle, so that the 3.0 V rail receives charge at
one, two or three times the voltage of a coil half-cycle, and it regulates
that rail within 150 mV with no LDO. It is built on IHP SG13G2 with the
``sg13_hv`` MOS devices, for 0 to 70 C.

Operation
---------

Four levels exist: GND, N1, N2 and VREC. In each half-cycle the terminal that
is low (ACN while ACP is above it, phase A, and ACP in phase B) is held on the
configuration's low level by a switch chosen at the clock edge, and the other
terminal is an active diode into the high level: its switch closes when its
comparator sees the terminal above the level and opens when the current has
fallen to zero. Every configuration is a bridge between two levels and draws
equal charge in both half-cycles, which a series-tuned coil needs because it
carries no DC.

.. list-table:: Configurations
   :header-rows: 1

   * - Configuration
     - Low level
     - High level
     - Used in
   * - 1X
     - GND
     - VREC
     - 1X
   * - bottom
     - GND
     - N1
     - 2X, 3X
   * - upper
     - N1
     - VREC
     - 2X
   * - middle
     - N1
     - N2
     - 3X
   * - top
     - N2
     - VREC
     - 3X

2X rotates bottom and upper, 3X rotates bottom, middle and top. In 3X each
half-cycle starts with both terminals held on the low level for about 25 ns
(the boost interval), which raises the coil current and lets a half-cycle
clamp above (pi/4) of the EMF peak. Boosted 1X is the 1X bridge with a
boost interval of about 20 ns. It delivers a small step into VREC in every
half-cycle, which is what regulation near 3.0 V of amplitude needs.

The state controller decides on the falling clock edge, half a cycle ahead,
and latches in the gate logic on VDDA apply the decision at the next rising
edge with break-before-make. Each state pairs two adjacent modes, and the
comparator CMP1 (VREC against 2.5 VREF) picks the upper mode of the pair in
every cycle while VREC is below 3.0 V.

.. list-table:: States
   :header-rows: 1

   * - State
     - Lower mode
     - Upper mode
     - Amplitude range it serves
   * - 0
     - 1X
     - boosted 1X
     - above about 2.7 V
   * - 1 (reset)
     - 1X
     - 2X
     - middle
   * - 2
     - 2X
     - 3X
     - below about 1.8 V

A 16-cycle duty-ratio detector steps the state up when the upper mode ran in
nearly every cycle and VREC is below its window (2.92 to 3.08 V). The state
steps down at once when VREC is above the window, and, once VREC has been
inside the window, only if the upper mode did not run since the detector's
last reset. The boost goes only into an upper mode, never into the braking
one. Until St (VDDA above 1.4 V) and the bias-good flag are both high the
stage is a passive doubler: S5 holds ACN on N1 and the Schottky clamps
rectify ACP.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ACP, ACN
     - inout
     - Coil terminals
   * - VREC
     - inout
     - Regulated 3.0 V rail; COUT of 220 nF outside
   * - N1, N2
     - inout
     - Level nodes; CF1 of 100 nF from N1 to GND and CF2 of 100 nF from N2 to N1 outside
   * - VDDA
     - input
     - Control supply and the sense point of VREC for CMP1, the window and CMP2/CMP3; tied to VREC at COUT outside, so that its current can be measured
   * - VDD
     - input
     - 1.2 V core rail of the state controller (1.14 to 1.26 V)
   * - GND
     - input
     - Ground
   * - VREF
     - input
     - 1.2 V reference
   * - TM_EN, TM_MODE1, TM_MODE0
     - input
     - Test mode at core levels: TM_EN high forces the mode of TM_MODE (00 1X, 10 boosted 1X, 01 2X, 11 3X) and freezes the state
   * - STATE1, STATE0, PUP, PDOWN
     - output
     - Observation of the state and of the duty-ratio detector, core levels

Measured figures
----------------

All figures are from the schematic netlists at the corner named, from the
sign-off benches run one at a time (``signoff sim``, 2026-12-22, after the
comparators lost their switched turn-off offsets), or hand runs of the decks
that ``signoff sim`` wrote, named in the design notes. The closed-loop benches
start from a power-up of the macro over two periods rather than from an
operating point. The power stage and the comparators are drawn, and one
whole-receiver bench, ``longstep``, runs on their extracted netlists. The
Schottky clamps grew from 400 to 800 units on 2026-12-22; a figure marked
"800" was run with the present clamps, the others with 400. On 2026-12-23
cmp_ad's sinks became two fingers each in the schematic, as drawn, and its
sense sink went from 4.72 to 4.36 um. A figure marked "new cmp_ad" was run
with that (``signoff sim``, 2026-12-23), the others with the old cmp_ad. What is
not met is listed, with its reason, in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Condition
     - Result
     - Limit
   * - PCE, forced 1X
     - 3.0 V amplitude, 6 mA, tt, 24 cycles from 8 us after power-up
     - 82.0%, 800 (VREC 2.313 V over the window; with 400-unit clamps it
       wandered between 2.29 and 2.35 V with a period of about 10 us)
     - at least 72%
   * - Largest device voltage, forced 1X
     - 3.0 V, 6 mA, tt / ss_cold / ff_hot
     - 2.88 V (800) / 3.07 V / 2.86 V
     - 3.6 V
   * - Mean VREC
     - 2.2 V, 3 mA, 32 cycles from 0.79 us, tt / ss_cold / ff_hot
     - 3.006 V (2.992 to 3.026 V, 800, new cmp_ad) / 3.006 V / 3.011 V
     - 2.85 to 3.15 V
   * - VREC over a long run
     - 2.2 V, 3 mA, tt, 1.5 to 15 us after power-up
     - 2.992 to 3.026 V (800)
     - 2.85 to 3.15 V
   * - Quiescent VDDA current
     - 2.2 V, 3 mA, tt, 32 cycles
     - 197 uA (800, new cmp_ad)
     - 500 uA
   * - Largest device voltage while regulating
     - 2.2 V, 3 mA, 32 cycles, tt / ss_cold / ff_hot; the same at tt from
       1.5 to 18 us; 2.7 V, every corner; 3.0 V, tt
     - 3.45 (800) / 3.58 / 3.48 V; 3.48 V (800); 3.47 to 3.61 V (800,
       ``make signoff-long`` 2026-12-25), missed at ss_cold, 10 mA; up to
       3.72 V, missed
     - 3.6 V
   * - Largest device voltage on the drawn core
     - 3 mA to 7 us, then 10 mA to 11 us: 1.4 V, tt; 3.0 V, tt / ff_hot;
       2.2 V, ff_hot, to 15 us; forced 3X at 1.2 V, 3 mA, tt, mismatch
       samples 1 / 2
     - 3.54 V; 3.62 V, missed / 3.58 V; 3.48 V, State 1 throughout;
       3.55 / 3.51 V (all 800, new cmp_ad, ``make signoff-long``
       2026-12-25)
     - 3.6 V
   * - Load step after a start with the tank empty, drawn core
     - 3 to 10 mA at 2.2 V, ff_hot, step at 5.4 / 6.2 us, 10 mA to 11.3 us
     - 42.3 / 34.3 mV, lowest VREC 2.967 / 2.968 V, State 1 throughout
       (800, new cmp_ad, ``make signoff-long`` 2026-12-25)
     - 120 mV, 2.85 V
   * - Charge left to the clamp when Mp1 first opens
     - half-sine coil current of 10 / 20 mA peak, block bench with the bias
       block, tt / ss_cold / ff_hot
     - 0.0003 / 0.0008 / 0.0026 of a 10 mA half-cycle, 0 of a 20 mA one
       (new cmp_ad)
     - 0.1
   * - Worst 3X switch path
     - held low side plus active high side, ss_cold
     - 1.79 Ohm
     - 1.8 Ohm
   * - Clamp drop
     - 20 mA, every corner
     - 0.31 to 0.39 V (800)
     - 0.45 V
   * - Clamp leakage, one 800-unit clamp as drawn
     - reverse at VREC, tt (3.0 V) / ff_hot (3.15 V), ``clamps`` bench
     - 55 uA / 192 uA (800, ``signoff sim``, 2026-12-25)
     -
   * - Boost interval, boosted 1X / 3X
     - gate-logic bench, tt
     - 20.0 / 25.1 ns
     - about 20 / 25 ns
   * - Clock comparator, crossing to CLK
     - half-cycle end, block bench, tt
     - 1.4 to 2.3 ns
     -
   * - Clock edges a cycle
     - through the coil, every corner (block bench)
     - 2
     - 2
   * - VREC where State 0 takes over
     - 2.7 V, 3 and 10 mA, 32 cycles, tt / ss_cold / ff_hot
     - 2.980 to 3.095 V / 2.982 to 3.087 V / 2.977 to 3.098 V (800, new
       cmp_ad, ``make signoff-long`` 2026-12-25)
     - 2.85 to 3.15 V
   * - Ripple while regulating
     - 2.7 V, 3 / 10 mA, 32 cycles, tt / ss_cold / ff_hot
     - 54.6 / 115.4 mV; 53.0 / 104.9 mV; 67.5 / 121.5 mV, missed (800, new
       cmp_ad, ``make signoff-long`` 2026-12-25)
     - 120 mV
   * - Undershoot of a load step
     - 3 to 10 mA in 100 ns at 2.2 V, 2.4 us after power-up, tt / ss_cold /
       ff_hot; at 15 us, tt
     - 29.4 / 34.0 (new cmp_ad) / 34.7 mV; 34.3 mV (800) (at most 3.52 V
       across a device over the 32 cycles after the step at 2.4 us, and over the 3 us
       after the step at 15 us; at ff_hot a device exceeds 3.6 V once the
       loop enters State 2 after the step, which these windows do not reach)
     - 120 mV

Start-up time and the conversion ratio of forced 3X have no figure from the
present comparators yet. Ripple against amplitude and load over the whole
range is the model's work and is not built.

Blocks at the hand-over supply
------------------------------

The controller takes over from the passive doubler at about 1.4 V of VDDA,
so every block that 2X needs is also run at VDDA = VREC = 1.4 V, ss, 0 C, in
its block bench (``signoff sim``, 2026-12-23 for cmp_ad, 2026-12-22 for
cmp_n1, 2026-12-21 for the others).

.. list-table::
   :header-rows: 1

   * - Block
     - Figure at VDDA 1.4 V, ss_cold
     - Bound
   * - cmp_ad
     - turns off 8.5 ns ahead of zero current on a 1 mV/ns ramp
     - ahead of zero current
   * - cmp_n1
     - turns off 1.0 ns after zero current (missed)
     - ahead of zero current
   * - clk_cmp
     - 2 edges a cycle through the coil
     - 1.9 to 2.1
   * - gate logic
     - no overlap of two switches of one terminal
     - none
   * - lsup / lsdn
     - 1.65 / 1.18 ns
     - 10 ns each
   * - cmp1, window
     - no wrong output
     - none
   * - duty-ratio detector
     - no wrong read of ten
     - none
   * - bias
     - 0.889 of its current at 3.0 V, bias-good at 0.915 V
     - at least 0.85, at most 1.4 V
   * - start-up detector
     - St rises at 1.519 V
     - 1.4 to 1.6 V
