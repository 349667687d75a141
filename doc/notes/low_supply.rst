Blocks at the hand-over supply and at the corner crossings
==========================================================

The controller takes over from the passive doubler when St rises, which the
start-up detector gives at 1.40 V of VDDA at tt and between 1.18 V (ff, 70 C,
slow passives) and 1.60 V (ss, 0 C, fast passives). Every block that 2X
operation needs must therefore work from about 1.4 V. Each block bench was
copied and run once outside CI at three cases, with the kit's corner sections
changed by hand:

1. VDDA 1.4 V, ss, slow passives, 0 C (VDD 1.14 V for the level shifters).
2. VDDA 2.85 V, ss, fast passives, 0 C.
3. VDDA 2.3 V, ff, slow passives, 70 C.

Results
-------

Cases 2 and 3 work in every block. In case 2 the duty-ratio bench printed one
wrong read, which a rerun printing every read traced to the bench: a read of
-3.6 pV was counted by the test ``a < 0`` that is meant to catch a failed
measure. All ten reads were correct.

In case 1 six blocks work (level shifters, cmp1, window, duty-ratio detector,
start-up detector, bias) and three do not:

.. list-table::
   :header-rows: 1

   * - Block
     - Case 1 result
     - Cause found
   * - cmp_ad
     - switches, but turns off 37 ns after zero current (-5 ns at tt, 3.0 V)
     - the bias-entry NMOS switch, gate at EN = VDDA, passes only 46 nA of the 2 uA
   * - cmp_n1
     - no output edge on the ACP input for about 1.1 us after enable; ACN path 44 ns on, 19 ns off
     - the same starvation (131 nA), so its reference gate settles only after about 3 us
   * - clk_cmp
     - two edges a cycle through the coil, but the blanking lasts 10.6 ns instead of about 59 ns, so coil ringing passes
     - the comparator takes about 9 ns and the blanking is armed about 12 ns after the edge

These three were repaired afterwards (Design review, finding R3-8), and each
became a row of ``signoff/rectifier.toml`` at VDDA = VREC = 1.4 V, ss_cold.

Rows at the hand-over supply
----------------------------

Every block of 2X now has a row at ``vrec = 1.4`` and the ss_cold corner, so
the sign-off run supplies the slow models, 0 C and VDD 1.14 V. The block
benches take VDDA (and VREC where the block senses it) from ``{vrec}``, and
the level shifters take their core rail from ``{vdd}``. The start-up detector
bench ramps VDDA itself, so its row has no ``at``. The bound of each row and
the reason for it are given beside the row in the configuration.

The figures below are from one ``signoff sim`` run per row on 2026-12-21, for
example
``signoff sim signoff/rectifier.toml window_block --corner ss_cold --samples 0 --at vrec=1.4 --out build/run/lowsup/window_block``
(and the same without ``--at`` for ``startup_det_block``, which the tool
refuses with a ``vrec`` that the deck does not read). All are schematic
figures at ss_cold.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Result at ss_cold, VDDA 1.4 V
   * - ``low_supply_lsup``
     - ``lshift_block.up_delay_ns``
     - at most 10 ns
     - 1.65 ns
   * - ``low_supply_lsdn``
     - ``lshift_block.dn_delay_ns``
     - at most 10 ns
     - 1.18 ns
   * - ``low_supply_cmp1``
     - ``cmp1_block.wrong_outputs``
     - 0
     - 0 (OUT at VDDA)
   * - ``low_supply_window``
     - ``window_block.wrong_outputs``
     - 0
     - 0 (LO at VDDA, HI at GND)
   * - ``low_supply_duty_det``
     - ``duty_det_block.wrong_reads``
     - 0
     - 0 of 10
   * - ``low_supply_bias``
     - ``bias_block.ibias_ratio``
     - at least 0.85
     - 0.889 (1.489 uA against 1.674 uA at 3.0 V)
   * - ``low_supply_bias_good``
     - ``bias_block.bgood_v``
     - at most 1.4 V
     - 0.915 V
   * - ``low_supply_startup_det``
     - ``startup_det_block.von``
     - 1.4 to 1.6 V
     - 1.519 V (St falls at 1.331 V)

The same benches were also run at tt and ff_hot, once with the rows' own
``vrec = 1.4`` and once at the corner's full supply (3.0 and 3.15 V). Every
run ended and every figure was found, and the rows would hold there too,
with two exceptions that are expected. The start-up detector rises at
1.402 V at tt and 1.275 V at ff_hot. Both lie inside the 1.18 to 1.60 V that
St may take over the corners, and the row's lower bound of 1.4 V applies to
ss_cold alone, where the blocks are slowest. cmp1 at tt and VREC 3.0 V prints no ``wrong_outputs``, because that
point is its own threshold. Two other figures move with the supply. The
duty-ratio detector's charge threshold is 82.5 ns at ss_cold and 1.4 V
(73.8 ns at tt and 3.0 V), which still lies well inside the 36.9 to 147.5 ns
that its frames tell apart. The bias current at 1.4 V is 0.89 to 0.91 of its
full-supply value at every corner.

Bench changes
-------------

- The duty-ratio bench no longer tests ``a < 0`` for a failed measure. A
  failed measure leaves -1, which its level test already counts as wrong.
- ``bench/bias.sp`` is voided at VDDA 1.4 V, because its start-up measure
  waits for VDDA to cross 1.5 V. ``bench/tb_bias.sp`` therefore ramps a copy
  of the bias to ``{vrec}`` and a second copy to 3.0 V at 0.1 V/us, and
  compares their currents once both ramps have ended.
- The low-supply cases of cmp1 and the window comparator sit at ``{vrec}``
  and count an output as wrong when it is not within a tenth of the rail
  that the run's VREC calls for. Within 50 mV of a threshold that output is
  not counted.

Status
------

Every block of 2X has a row at the hand-over supply. All of them are met
except ``low_supply_cmp_n1``, which stands in ``signoff/pending``. The block
benches of cmp_ad, cmp_n1, clk_cmp and the gate logic are fed an ideal 2 uA,
whereas the bias gives 1.49 uA at VDDA 1.4 V and ss_cold. Those blocks were
not run on that current. cmp_n1 at N1 = VDDA/3 and cmp_n2 were not run at
1.4 V.
