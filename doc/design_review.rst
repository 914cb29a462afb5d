Design review of the plan
=========================

The plan of the library and the potentiostat was reviewed before any design work. The
findings below are the plan's own review, restated, and the cases of a second reading of
the plan and the specification. Each row names the test or run that covers it. Where that
test does not exist yet the row says so, and the miss stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run that covers it
   * - 1
     - Phase margin of the positive (NMOS) path at VIN = 0.5 V (1.15 uA) and -40 C. The
       bound on the OTA gain had been taken from the PMOS path. With the NMOS pair sized
       for matching (g_d about 21 uS, about 6 pF of gate load), g_ota = 100 uS and
       A0 = 600 gave 44 deg to 53 deg by hand and 46 deg in a behavioural loop, and the
       first OTA current budget could not reach 100 uS.
     - binding row
     - Gain bound taken from the NMOS path at -40 C: A0 of 50 dB to 52 dB, g_ota of at
       least 200 uS in the active input pair, tail current steered to one pair, supply
       budget of 55 uA.
     - ``loop`` bench at every corner in both polarities from 50 nA to 1.15 uA, run on the
       block's schematic ``potentiostat``, each path forced through MODE, by ``signoff run
       signoff/potentiostat.toml`` (row ``phase_margin``): least margin 72.4 deg, at
       VIN = 0.5 V and ss_cold, with the real gate load of 10.3 pF and an OTA gain of
       47 dB to 53 dB (``doc/potentiostat_design.md``). The row is pending until the block
       has a layout.
   * - 2
     - Copy error over 30 mismatch samples at 100 nA. The first plan used g_m/I_D of 14
       and 17 per volt. The planned sizes give 17.5 to 18.6 per volt at 27 C and 21 to 23
       at -40 C, and kit Monte Carlo gave 1.0 % to 1.3 % sigma per path, so 2.5 sigma plus
       systematic reached 3.1 % to 3.5 %. Substrate current of a short copy cascode near
       2.9 V of V_ds (2.7 % at L = 2.5 um) was missing.
     - binding row
     - Sizes from kit Monte Carlo at 100 nA and -40 C, aiming at 3 sigma plus systematic
       of 2.5 %: more area in the negative path, low W/L in the return mirror, every
       cascode at L of at least 4 um.
     - The mirror instances ``mirror_n`` and ``mirror_p`` were sized from 300-sample kit
       Monte Carlo runs on the schematic at tt, ss_cold and fs_cold, and are signed off by
       ``signoff run signoff/primitives.toml``. Its rows ``mirror_n_error_mc`` and
       ``mirror_p_error_mc`` (30 samples at tt) and the project's ``mirror_n_error_mc_cold``
       and ``mirror_p_error_mc_cold`` (30 samples at ss_cold and fs_cold) hold, and the
       sigma rows record the copy sigma at 100 nA. The plan's 1,300 um2 NMOS and 1,500 um2
       PMOS devices were not enough at -40 C, so the areas grew to 2,160 um2 and 2,880 um2
       (``doc/primitives.md``). The generator refuses a cascode shorter than 4 um, and each
       mirror bench prints ``sub_rise_pct``, which carries the copy cascode's substrate
       current. On the block's schematic the ``dc`` bench gives 1.86 % over 30 samples at
       tt (row ``copy_error_mc``) and the ``copy`` bench 2.26 % over 30 samples at each
       cold corner (row ``copy_error_mc_cold``). The rows stay pending until the block has
       a layout.
   * - 3
     - Core area. With rings, full-length dummies at L = 20 um and one logic track per net
       the estimate came to 38,000 um2 to 39,500 um2, and about 40,300 um2 once finding 2
       was fixed, against 36,000 um2.
     - binding row
     - Area budgeted from a drawn floorplan before block layout, rings shared per well,
       logic tracks shared by left-edge assignment, long rows folded.
     - Row ``core_area``. Not met yet: no floorplan or block layout exists, and
       ``potentiostat:spec:core_area`` is pending. The drawn mirror instances already
       show the cost of dummies at L = 20 um (``mirror_n.area_um2`` and
       ``mirror_p.area_um2`` in the primitives run).
   * - 4
     - Half-width copy cascode fault. In the negative path a half-width cascode raises
       V_sg by 35 mV to 80 mV, inside the 100 mV margin, so the copy moved by only 0.3 %
       to 0.75 % and the fault would not fail the 3 % row.
     - CI, an uncaught fault
     - Fault planted on MN6's cascode in the positive path, whose cascodes run in strong
       inversion. Run on the schematic first, listed as a miss if the sizing does not
       catch it, never caught by thinning a margin.
     - The fault ``cascode_half_width`` is a patch in ``tests/faults/`` run by
       ``signoff run signoff/potentiostat.toml`` on the block's schematic. The fix no
       longer holds. The locked output-resistance row of ``mirror_n`` asks for 1 GOhm down
       to 0.65 V, which the strong-inversion 2/8 um cascode misses (298 MOhm at tt), so the
       cascodes were widened to 32/16 um. A half-width MN6 cascode then moves the copy
       error to only 0.59 % to 0.73 % over the corners, against the 3 % row, so the fault
       is not caught. It stays in as a listed miss (``potentiostat:faults:cascode_half_width``
       in ``signoff/pending``), and no margin was thinned to catch it. A second entry,
       ``cascode_half_width_typical``, runs the same patch against the project row
       ``copy_error_typical`` (copy error without mismatch, at most 0.5 %, the systematic
       part of the copy budget), which the design meets at 0.083 % and the fault fails at
       0.59 % to 0.73 %.
   * - 5
     - Verilog-A model state. OpenVAF here accepts ``@(cross())`` but never runs its body,
       and an unassigned variable reads 0 at the next step. A forced-mode agreement bench
       would pass a model with neither hysteresis nor filter.
     - hand-over view
     - State kept on internal electrical nodes, and the agreement bench runs auto mode
       through a polarity change.
     - Not written yet (``handover:verilog_a`` is pending).
   * - 6
     - Ring check blind spot. With generators drawing into the caller's cell, no instance
       carried a primitive prefix, so a deleted ring passed unnoticed.
     - an own check that passes without checking
     - Each generator creates its own prefixed child cell, and diffusion or
       high-resistance poly outside any recognised primitive fails.
     - The generators create their own ``lp_row_``, ``lp_mirror_``, ``lp_pair_``,
       ``lp_res_`` and ``lp_ring_`` cells. ``checks/ring_check.py`` runs in ``make check``
       on every GDS the build writes, and ``tests/test_ring_check.py`` covers a device in
       a cell without a primitive prefix, a ring with a one-grid gap, a device one grid
       outside, rings of the wrong kind and unreadable files. The fault
       ``mirror_without_ring`` of ``signoff/primitives.toml`` removes the ring from the
       cascode mirror, and the check fails on it.
   * - 7
     - Copy cross-check. V(RM) is positive in both polarities while (VCM - VIN)/R_W is
       negative in the negative path, so every negative point failed. It also ran before
       the sign-off run that writes its input.
     - CI
     - Signed V(RM) against the magnitude from a second ngspice run with an ideal RE
       source, POL against the sign of V_cell, one point per polarity at 0.6 V, run after
       ``signoff run`` from its report.
     - Not written yet: it needs the ``dc`` bench of the block.
   * - 8
     - CI time on 2 cores. About 370 simulations would take about 200 minutes on 2 cores.
     - CI
     - A budget of about 100 core-minutes after the build, short ``select`` and
       ``startup`` benches, fault builds that remake only what they touch, CI timed with
       ``.ci/run`` pinned to two cores.
     - The CI time of each landing is measured with ``taskset -c 0,1 bash .ci/run`` on a
       clean clone and stated in its closing note.
   * - 9
     - Supply-range stretch row at VDD = 2.4 V, slow and cold. VCM = 1.2 V lies outside
       the ranges of the comparator's NMOS pair and the OTA's PMOS pair.
     - stretch row
     - Stated as not expected to hold. No change to the binding design.
     - ``supply`` bench, not written yet (``stretch:supply_range`` is pending).

Second review
-------------

These cases came from a second reading of the plan and the specification, without
simulation. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Case
     - What changes
     - State
   * - 6.1
     - The start-up row compares the reference current with its own final value. A
       reference that never starts settles at a few nA, its final value is the same few
       nA, and the ratio is 1, so the row passes on a dead block. No other bench ramps VDD.
     - The start-up bench divides the current at a fixed time (1 ms) after the ramp by the
       current of a separate run at the same corner that starts in the conducting state.
       That conducting current is held to the 1 uA design value by its own row, and
       release from power-down is run too.
     - Fixed on the schematic. The ``bias`` cell and ``benches/startup.sp`` meet rows
       ``startup``, ``startup_current`` and ``startup_release`` at every corner, and the
       fault ``startup_removed`` (start-up device disconnected) fails ``startup`` at both
       cold corners. On the extracted bias layout the rows hold at every corner, and
       the layout fault ``startup_removed_layout`` fails ``startup`` and
       ``startup_release``.
   * - 6.2
     - The copy mismatch was budgeted with the g_m/I_D of 27 C. At -40 C (21 to 23 per
       volt) the negative path's sigma rises to 0.89 % to 0.97 %, so 3 sigma plus
       systematic reaches 3.0 % to 3.2 % against 3 %, and the 90 budgeted Monte Carlo runs
       sample one condition only.
     - Both paths are sized for 3 sigma plus systematic below 3 % at 100 nA and -40 C. The
       mirror instances carry mismatch rows at both cold corners, and the block has a row
       of 30 copy-error samples at ss_cold and fs_cold.
     - Fixed on the schematic: the mirror rows at both cold corners hold in
       ``signoff/primitives.toml``, and the block's row ``copy_error_mc_cold`` gives 2.26 %
       at fs_cold on its schematic. The row is pending until the block has a layout.
   * - 6.3
     - Leaving power-down in auto mode. The comparator loses its bias in power-down and its
       output may rest at the positive level, so after four samples the filter holds the
       positive path. On return to auto the NMOS path is enabled at once with POL = 1,
       although V_cell is negative, until the comparator recovers and four more samples
       pass. Pulsing RSTN is not enough at 1 MHz.
     - The filter is held in reset during power-down and until a bias-ready signal shows
       that the comparator works. The selection bench adds a power-down to auto sequence
       in both polarities.
     - Built in the mode logic. ``rtl/mode_logic.v`` clears its filter while PD is set
       and while its ``bias_ok`` input is low, and ``tests/mode_logic_tb.v`` (``make
       rtl-test``, on the RTL and on the synthesised gates) leaves power-down in auto
       mode in both polarities with the comparator resting at the wrong level and
       ``bias_ok`` late, and finds no path enabled before four good samples. On the
       block's schematic the comparator's READY drives ``bias_ok``, and the ``wake`` bench
       leaves power-down in auto mode in both polarities with no wrong sample at any corner
       (row ``wake_selection``) and the held polarity's path on for at least seven samples
       of each 20 us window (row ``wake_selected``). The rows are pending until the block
       has a layout. The wake sequence is a bench of its own rather than part of
       ``select``, because only ``select`` runs over 30 samples and CI time is short.
