Design review
=============

The plan was reviewed before design work, from the requirements and the plan
alone. R1 to R12 are the findings of that review, S1 and S2 the cases of a
second reading of the plan against the specification. Each row gives the case
that fails, its severity, the fix taken into the plan, and the test or run
that covers it now. The figures in the failing cases are the review's own estimates
from the plan, not simulation results; the runs that now cover each case are
in the last column. "Not yet covered" means that the part which carries the
test is not built, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ``ss_cold`` no plain NMOS or PMOS conducts between 0.7 and 1.1 V
       (threshold with body effect near 1 V against 0.72 or 0.9 V of drive),
       so flip-around gates, the output reset, the CMFB switches and the
       ``vcm`` ties were near 1 MΩ and the hold loop opened.
     - blocks
     - Flip-around switches are bootstrapped like the input switches. The
       reset, CMFB and ``vcm``-tie switches run on phases boosted to about
       ``vcm`` + 0.9 ``vdd``.
     - Rows ``switch_input`` and ``switch_flip`` (bench ``switches``) at
       ``ss_cold`` and ``ss_hot``, then ``function`` and ``sfdr`` at ``ss_cold``.
   * - R2
     - With 10 µA forced into ``iref`` in every state, opening the diode in
       power-down drives the pin towards 1e7 V. A PMOS switch on the pin sends
       the current into ``vdd`` instead.
     - blocks
     - The ``iref`` diode stays connected in every state. Power-down cuts and
       clamps only the mirror gate lines.
     - ``pd`` at ``ff_hot`` and ``startup`` from ``vdd`` = 0, both with the
       10 µA source on throughout.
   * - R3
     - A sequencer that enters power-down only on the rise of ``sleep`` wakes
       after ``rst_n`` with ``sleep`` already high and stays at about 420 µA.
     - blocks
     - ``sleep`` acts as a level and clears the counters, at reset too.
     - Not yet covered: the sequencer is not built.
   * - R4
     - A rule of ``vdd`` + 10% on every terminal pair forbids the bootstrapped
       switch itself, and a boosted PMOS with its n-well on ``vdd`` would
       forward-bias by 1 V.
     - risks
     - Gate-source, gate-drain and drain-source stay within 2.08 V at
       ``ff_hot``. Gate-to-bulk counts only while the channel is off, no
       junction is forward-biased by more than 0.3 V, and boosted PMOS have
       their n-well on the boosted node.
     - Rows ``stress_pair`` and ``stress_junction`` (bench ``stress``) at
       ``ff_hot``, over wake-up, run and power-down.
   * - R5
     - Benches that start at t = 0 leave the CMFB loop open in the operating
       point, and the outputs need about 29 cycles to reach 1 mV.
     - risks
     - Every whole-circuit bench starts in power-down, passes through
       precharge, and counts its cycles from the release.
     - ``sfdr`` and ``function`` print ``cm_error_mv`` at the start of the
       record.
   * - R6
     - A planted bootstrap fault moved model and transistors together, so the
       model comparison still passed.
     - blocks
     - The fault ties a bootstrap capacitor's lower plate to ``vss`` and is
       caught by the ``sfdr`` row.
     - Not yet covered: the fault comes with the model.
   * - R7
     - HD3 from tracking, gain compression and charge injection all land in
       bin 29 of 64 and add by amplitude, to about -64.9 dBc.
     - risks
     - The budget is per bin by amplitude, and the OTA's gain is at least
       66 dB over the output swing.
     - ``sfdr`` at every corner, and row ``ota_gain`` (bench ``ota_dc``).
   * - R8
     - Bottom-plate sampling freezes kT(C + Cp), so the held noise is
       kT(C + Cp)/C² on each side, 122 µV at ``ff_hot`` where the MIM is 11%
       low.
     - risks
     - The noise bench adds 2kT(C + Cp)/C², with the corner's C and Cp
       measured on the summing nodes, so the drawn core's parasitics count
       too. The OTA term is budgeted at 165 µV.
     - ``noise`` at every corner.
   * - R9
     - The transient budget gave about 50 minutes of CI on 2 cores, and the
       accuracy guard could not fail.
     - risks
     - A maximum step near 0.5 ns with the clock edges as breakpoints, and a
       recorded rerun of ``sfdr`` at ``reltol`` 1e-5 and a 10 ps step that
       must agree within 1 dB.
     - ``make accuracy``, recorded in the notes on transient accuracy;
       CI time in the README.
   * - R10
     - In hold both loops close only through capacitors, so a DC operating
       point runs the OTA open loop and the outputs go to a rail.
     - blocks
     - Each flip-around and CMFB capacitor is shunted by 1 TΩ in series with
       the voltage that it holds in hold, and the deck checks the operating
       point.
     - ``noise`` and ``loop`` print the operating-point check.
   * - R11
     - With the CMFB sense capacitors inside the OTA, a probe at the OTA
       outputs opened only the flip-around path, and ``pm_cm`` could not be
       measured.
     - blocks
     - The ``ota`` leaf brings out ``cmsense_p`` and ``cmsense_n``, joined to
       the outputs at the top and behind the probe in the loop deck.
     - ``loop`` at every corner and range.
   * - R12
     - The model comparison set a noisy model against a noiseless transient,
       and the model had no gain compression.
     - blocks
     - The comparison runs the model with its noise off, and the OTA enters
       the model as its end-of-hold error against held level.
     - Not yet covered: the model is not built.
   * - S1
     - At ``ff_hot`` the boosted phases can start at once when ``enable``
       rises with ``clk`` high. At ``vcm`` + 0.9 ``vdd`` (2.68 V) they would
       put 2.68 V from gate to an output still at ``vss``.
     - risks
     - The boost capacitors rest at ``vss`` in power-down, so the first pulse
       reaches only about 0.9 ``vdd`` and lifts the outputs before the first
       full boost. On power-down the phases drop before the OTA pull-downs
       act.
     - Row ``stress_pair``, whose bench releases just after a rising clock
       edge and powers down again.
   * - S2
     - ``pd_current`` reads only the analog circuit's ``vdd`` current, while
       the sequencer's gated clock and leakage also flow in power-down.
     - risks
     - The routed sequencer's sleep current at the fast corner is to be added
       to ``pd.idd_ua``.
     - Not yet covered: the sequencer is not built.
