Design review
=============

The architecture was reviewed before design work by reviewers who had only
the specification and the plan. Each finding below is a case that failed on
paper, the fix that went into the plan, and the run that shows it. A run
marked "pending" is on the pending list in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 10 40 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Run
   * - P1
     - serious
     - A tripler made of a doubler and a clamp capacitor on ACP draws the
       output charge once in one half-cycle and twice in the other. The
       series-tuned coil carries no DC, so in steady state it delivers
       nothing.
     - Every configuration is a bridge between two of GND, N1, N2 and VREC,
       balanced within one cycle; 3X rotates bottom, middle and top.
     - ``forced`` at 1.2 V, 3 mA, tmode 3 (``vcr_3x``) prints the mean coil
       current as ``i_coil_mean``
   * - O1
     - serious
     - A 3X transfer waited for a comparator on a terminal that nothing lifted
       to N2, so it never started.
     - The low side of each half-cycle is a held switch chosen at the clock
       edge; only high sides are active diodes.
     - ``forced`` at 1.2 V, 3 mA, tmode 3
   * - O2, B1, B2
     - serious
     - At resonance each half-cycle is clamped near (pi/4) Vp, so forced 3X
       at 1.2 V tops out at a VCR of 2.36 with ideal switches.
     - Boost interval of about 25 ns at the start of each 3X half-cycle; 3X
       path switches sized for 0.9 Ohm at ss_cold.
     - ``vcr_3x`` rows; ``make sweep-vcr`` is written and not yet run
   * - O3, L3
     - serious
     - A configuration change at the clock edge through a 10 to 20 ns chain
       opened S5 under current and put 3.7 V on Mp2.
     - Decision on the falling clock edge; a VDDA register in the gate logic
       loads it at the rising edge, with break-before-make.
     - ``bench/tb_gate_logic.sp`` at tt and ss_cold (``doc/notes/gate_logic.rst``):
       no overlap, 3.66 ns edge to gate at ss_cold; ``stress_regulate``
   * - O4
     - serious
     - Coil ringing after a switch opens made extra clock edges.
     - 50 ns blanking in the clock comparator, lockout of each high side until
       its half-cycle ends.
     - ``bench/tb_clk_cmp.sp`` counts edges a cycle through the coil
   * - L2, B3
     - serious
     - A switch node overshoots its rail by a body diode, 3.65 to 3.8 V across
       a device at 0 C.
     - Schottky clamps (``schottky_nbl1``) from ACP and ACN to GND and VREC.
     - ``stress_regulate`` at 3.0 V, ss_cold
   * - L1
     - serious
     - During start-up the first detector window asked for State 1 while VREC
       was still climbing, and VREC then overshot.
     - State is held at 0 until VREC first enters the window.
     - ``startup`` prints ``state_end`` and ``vrec_peak``
   * - L4
     - serious
     - On the amplitude ramp a step down waited up to 32 cycles.
     - State steps down at once when VREC is above the window and no boost
       cycle ran since the detector's reset.
     - ``ramp`` prints ``vrec_peak``
   * - L5
     - serious
     - St released the controller before the bias was up, and had no
       hysteresis.
     - Reset is released by St and bias-good together; St has 0.2 V of
       hysteresis.
     - ``bias`` prints ``bgood_v``; ``bench/tb_startup_det.sp``
   * - B4
     - serious
     - The CI load did not close at the assumed simulation speed.
     - Pre-charged benches, shared runs, short windows, and the speed
       measured on the first deck.
     - ``doc/notes/sim_speed.rst``; the CI log prints each bench's time
   * - O5
     - minor
     - N1 and N2 switches get only 1.4 to 1.9 V of drive.
     - Those switches are sized at the node voltages they see.
     - no on-resistance bench yet
   * - O6, B5
     - minor
     - Forced 1X at 3.0 V, 6 mA runs near 2.45 V, not 2.85 V.
     - Control blocks work from 2.3 V; the loss budget is taken at 2.45 V.
     - ``pce_1x``
   * - B6
     - minor
     - Passive start-up on body diodes gives only about 1.8 V.
     - The Schottky clamps also serve the passive doubler.
     - ``startup``
   * - L6
     - minor
     - Forced 3X has no loop, so VREC is bounded only by the VCR.
     - No new row; the tank law keeps forced 3X at 1.2 V below 2.9 V.
     - ``stress_forced_3x``

Second review
-------------

A second reading of the plan and the specification found one more case.

.. list-table::
   :header-rows: 1
   :widths: 8 10 40 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Run
   * - R2-1
     - serious
     - St rises at 1.4 V and the controller then switches off the passive
       doubler, while the comparators, clock comparator, gate logic and level
       shifters were budgeted for 2.3 to 3.15 V. Raising St does not help,
       because the doubler reaches only about 1.7 V at 1.4 V amplitude.
     - Every block needed for 2X must work from the lowest hand-over supply.
       Block benches were run at 1.4 V, ss, 0 C: six blocks work, cmp_ad,
       cmp_n1 and clk_cmp do not. Still open.
     - ``doc/notes/low_supply.rst``; pending ``low-supply-handover``

Third review, after the first landing
-------------------------------------

The first landing was read again by a reviewer who had no part in it, and a
second reviewer measured where the simulation time went. A further reviewer
then worked cases through the changed plan by hand. Their findings are
R3-1 to R3-9 and C1 to C8. The last column names what this landing built and
the run that shows it. The hand runs named there are listed in
``doc/notes/convergence.rst``, ``doc/notes/sim_speed.rst`` and the block notes.

.. list-table::
   :header-rows: 1
   :widths: 8 10 34 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Run and status
   * - R3-1
     - serious
     - At 1.8 V the 1X/2X pair tops out near 2.83 V, below the window, and
       State could step up only after VREC had entered it.
     - State steps up on Pup before the first entry, and steps down at once
       on win_hi until then.
     - ``rtl/controller.sv``; ``startup`` at every corner
       (``startup_time``, ``stress_startup``) and from 0 V at 3.0 V
       (``stress_startup_3v0``) in CI
   * - R3-2, C1
     - serious
     - At 3.0 V one 2X pair overshoots VREC by about 140 mV (3.356 V in the
       first cut).
     - State 0 pairs 1X with boosted 1X; reset state is State 1.
     - Controller, gate logic ``boost_1x``; ``regulate`` at 3.0 V
       (``vrec_max``) in CI, and at 2.7 V (``vrec_min_handover``,
       ``vrec_max_handover``) in ``make signoff-long``
   * - R3-3
     - serious
     - The 3X paths measured 2.0 to 3.3 Ohm at ss_cold.
     - Switches sized at their node voltages: Mp1/Mp2 7500u, N1 gates
       3500u/5000u, S6/S7 13000u.
     - ``switches`` bench, ss_cold hand run: worst 3X path 1.79 Ohm, 1X
       switching capacitance 64 pF (over the 50 pF budget); row
       ``switch_path_3x``. The bench now also switches one 3X rotation:
       46.6 pF a cycle in 3X and 67.7 pF in 1X at tt (hand run), against
       80 and 50 pF
   * - R3-4, C3
     - serious
     - 1600-unit clamps leak 111 uA at tt; 51 to 82 units drop up to 0.99 V.
     - 400 units.
     - ``switches`` bench: 0.41 V at 20 mA on the power stage's own clamps
       (tt); now the ``clamps`` bench, row ``clamp_drop``; planted fault
       ``clamp_units``
   * - R3-5, C6
     - serious
     - ``iq`` was 654 uA at tt, and missed the sense legs.
     - Sense legs on VDDA; no net named like a port (``run`` against
       ``RUN`` was 380 uA of the 654 uA); gate logic 18.5 uA.
     - Regulate hand runs at tt: 144 to 171 uA over 1.5 us; 193 uA over
       the whole 32-cycle window of the regulate deck (2.2 V, 3 mA, hand
       run with 0.5 ns steps, after the comparator repair of W5, which adds
       about 20 uA); row ``iq`` in CI
   * - R3-6
     - serious
     - clk_cmp's timer node swung to -1.66 V.
     - clk_cmp redrawn, timers one threshold from their own rail.
     - ``tb_clk_cmp``: no node past its rails by more than 42 mV
   * - R3-7
     - serious
     - Runs started off their steady state; PCE 6.6% measured COUT charging.
     - Tank, COUT, CF1, CF2 from the tank law; controller out of reset from
       the first cycle; drift bound; PCE net of stored energy; 32-cycle
       windows; figures only while the clock gives two edges a cycle.
     - ``regulate``, ``forced``, ``loadstep`` decks
   * - R3-8
     - serious
     - cmp_ad and cmp_n1 starved, clk_cmp blanked 11 ns, at VDDA 1.4 V, ss.
     - Enable in the comparators' common source; clk_cmp timers independent
       of VDDA.
     - Block benches at 1.4 V, ss, slow passives, 0 C: all work (block
       notes). Rows in the project's configuration not built yet (pending)
   * - R3-9, C5
     - serious
     - 225 s of CPU a simulated microsecond.
     - Budget 60 s/us, goal 30; KLU, ``xtrtol=7``, fewer MOS.
     - ``make speed``: 78.9 s/us with 1 ns steps; with the 0.5 ns steps
       that the closed loop needs, 117 s/us (hand run of the regulate deck)
       and 123.3 s/us (``make speed`` afterwards), still over the budget
       (pending)
   * - C2
     - serious
     - A boost in the braking mode makes the burst larger.
     - The boost goes only into the upper mode of a pair.
     - ``rtl/controller.sv``
   * - C4
     - serious
     - Without the PMOS leg of S5 there is no passive doubler, and the N1
       switches barely conduct at VDDA 1.4 V.
     - S5 keeps its PMOS leg.
     - ``switches`` bench: the 2X path at 1.4 V is 29.7 Ohm at tt; open
       (row ``switch_path_2x_handover``, pending)
   * - C7
     - minor
     - Two ripple budgets.
     - One, 120 mV.
     - Row ``ripple`` in CI, and ``ripple_handover`` at 2.7 V in ``make
       signoff-long``
   * - C8
     - serious
     - Boosted 1X at 37 ns pushes as hard as 2X.
     - About 20 ns, held over the corners.
     - ``tb_gate_logic``: 19.1 to 20.9 ns over the corners, 6.3 ns at VDDA
       1.4 V; ``make sweep-vcr`` not run (pending)

Found by the runs of this landing
---------------------------------

These came from whole-receiver hand runs, not from a review.

.. list-table::
   :header-rows: 1
   :widths: 8 10 34 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Run and status
   * - W1
     - serious
     - The gate logic's internal net ``run`` was its port ``RUN``, so the
       first cut never left the passive doubler.
     - Gate logic redrawn.
     - ``doc/notes/convergence.rst``
   * - W2
     - serious
     - Every closed-loop run stopped within 0.1 to 0.8 us at a Schottky
       clamp, whose substrate PNP has an internal node without capacitance.
     - 5 fF from every node to ground in the fixture.
     - ``doc/notes/convergence.rst``; some runs still stop (pending
       ``convergence``)
   * - W3
     - serious
     - At each half-cycle end the coil current grows into a clamp at omega
       times the tank current until the clock edge has moved the held side,
       about 11 to 13 ns: 50 to 100 mA at 2.2 V, 3.8 V across a device.
     - A faster clock path: ground detectors on each terminal in clk_cmp
       (crossing to CLK 4.6 ns median at tt, from 32.6 ns). The gate logic
       and drivers still add about 4.7 ns.
     - Regulate hand runs at tt: largest clamp current 62 mA (from 96 mA),
       ``vdev_max`` 3.55 V; at ss_cold 79 mA and 3.70 V. Open (pending
       ``clock-path``)
   * - W4
     - serious
     - A half-cycle shorter than the blanking time (at the start, with little
       tank current) leaves the clock locked with one terminal held.
     - Blanking shortened to 43 ns at tt; it still spreads from 30 to
       56 ns with the bias current over the corners.
     - ``tb_clk_cmp`` case of three half-cycle ends in a row; the receiver
       at tt gave 2.0 edges a cycle (``doc/notes/clk_cmp.rst``). Open at
       ss_cold (pending ``clock-path``)
   * - W5
     - serious
     - In 2X the N1 comparator let its switch go about 12 ns after zero
       current, so up to 50 mA of reverse current built up and the terminal
       hit its clamp with 60 to 70 mA (regulate at tt, 2.2 V, 3 mA).
     - cmp_n1 and cmp_n2 with three times the tail current and a turn-off
       offset of about 34 mV; wider timer devices in the clock latch.
     - Hand run over 0.84 us: every clamp under 7 mA. The regulate deck
       then ran to its end at tt, 2.2 V, 3 mA with steps of at most 0.5 ns:
       mean VREC 2.977 V, ripple 36 mV, ``iq`` 193 uA, ``vdev_max`` 3.38 V
       (``doc/notes/convergence.rst``)
   * - W6
     - serious
     - The operating point of the pre-charged decks fails at ss_cold (and
       at tt for some netlists and mismatch samples) after gmin stepping,
       source stepping and the transient operating point.
     - 1 GOhm on every node cured the forced deck at 3.0 V until the power
       stage netlist was reordered; no option or nodeset tried cures every
       case. The fixture keeps the ``gmin`` and ``rshunt`` under which the
       typical regulate and forced runs converge.
     - ``doc/notes/convergence.rst``. Later runs showed the failures to
       be a matter of rounding: over the 47 closed-loop cases of a CI run,
       20 failed with KLU, 18 with Sparse 1.3 (only 11 the same), and 14 to
       22 with other node shunts. The closed-loop decks now start with
       ``uic`` and power the macro up over two periods with the EMF off, so
       they ask for no operating point (``signoff sim`` of regulate at tt
       gave the same figures as before, and two ss_cold cases passed their
       start). Stops with "timestep too small" at a clamp remain (pending
       ``convergence``).
   * - W7
     - serious
     - The passive doubler rises only about 0.045 V a microsecond near
       1 V at 1.8 V, 1 mA, tt, because S5 has about 1 V of gate drive and
       drops 0.64 V at 30 mA. From 1.45 V, State 2 raised VREC at about
       0.07 V a microsecond, with every N1 and N2 path weakly driven.
     - Not repaired. The hand-over point and the drive of the N1 switches
       (C4) set the start-up time.
     - Hand runs ``s1`` (0 to 16 us) and ``s2`` (from 1.45 V, to 12.2 us);
       open (pending ``startup_time``)
   * - W8
     - serious
     - At tt, 2.2 V, 10 mA VREC rose by 161 mV over the 32-cycle window and
       a device saw 4.15 V.
     - Not repaired yet.
     - Hand run of the regulate deck with 0.25 ns steps; open (pending
       ``vrec_max``, ``stress_regulate``)
   * - W9
     - serious
     - At 2.2 V, 3 mA the switched turn-off offsets (16 and 32 mA) opened
       the high sides early, so VREC sagged in State 1.
     - Switched offsets removed; static offsets of a few mA.
     - ``settle`` in ``long/rectifier_settle.toml``
       (``doc/notes/turn_off.rst``)
   * - W10
     - minor
     - Without those offsets a switch opens after zero current, and its
       current, grown further by a boost, meets a Schottky clamp: 3.78 V at
       3.0 V, tt, on the drawn core.
     - Clamps of 800 units instead of 400.
     - ``longstep`` in ``long/rectifier_drawn.toml``
       (``doc/notes/device_voltage.rst``)
   * - W11
     - serious
     - On the drawn core, with 10 to 20 mA half-cycles, cmp_ad let Mp1 go
       while the current rose, and the lockout left the rest to the clamp.
     - Sinks simulated as two fingers, as drawn; sense sink 4.36 um.
     - ``hold_10ma``, ``hold_20ma``
       (``doc/notes/low_current_opening.rst``)
