Design review
=============

The plan was reviewed before design work, from the requirements and the plan
alone. R1 to R12 are the findings of that review, S1 and S2 the cases of a
second reading of the plan against the specification. Each row gives the case
that fails, its severity, the fix taken into the plan, and the test or run
that covers it now. The figures in the failing cases are the review's own estimates
from the plan, not simulation results; the runs that now cover each case are
in the last column.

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
     - Bench ``sequencer`` (row ``logic_bench``): reset with ``sleep`` high,
       ``sleep`` raised after each edge of both counts, and range changes
       while running.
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
     - The fault ties a bootstrap capacitor's lower plate to ``vss``. It is
       caught by ``switch_input`` on the transistors and by the own row
       ``model_floor`` on the model.
     - The faults ``bootstrap_to_vss_switch`` and ``bootstrap_to_vss_model``.
       With the fault the model's ``sfdr_db`` is 19.99 dB at ``tt``.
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
     - ``model`` at ``tt``. Once the records started in steady state (F2),
       ``sfdr_delta_db`` met its 3 dB limit.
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
     - The routed sequencer's sleep current at the fast corner is added to
       ``pd.idd_ua``.
     - Row ``pd_current``, whose bench simulates the routed sequencer asleep
       with ``clk`` running (see E5).

Review of the first whole circuit
---------------------------------

The landed circuit, on schematic netlists with every transistor row met, was
read as at a design review, and the plan for the drawn core, the model and the
sequencer was read after it. D1 to D6 are the findings on the circuit, E1 to
E5 those on the plan. "The whole run" below is ``signoff run
signoff/dousamp.toml`` on the tree that carries this file, with the sampler
extracted from its layout.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ``noise`` was 242.8 µV at ``ff_hot`` against 250 µV, a 3% margin, and
       any added summing-node or output parasitic, such as the drawn core's,
       could tip it.
     - risks
     - The noise bench prints its OTA term by device group. The NMOS sinks
       gave most of it, so the OTA runs at 1.6 times its current, with a
       128/0.75 input pair and a 1.75 pF output capacitor. Three attempts are
       in the design notes.
     - ``noise`` at every corner, with its groups: 207.5 µV at ``ff_hot`` in
       the whole run, within the 225 µV aimed at.
   * - D2
     - All nine output capacitor units had ``outn`` on the bottom plate, so a
       drawn OTA would load only ``outn`` with the plate parasitic.
     - remark
     - Two groups of seven units with opposite plates.
     - ``sfdr`` and ``function`` at every corner. The OTA is still a
       schematic, whose MIM model has no plate parasitic, so no run shows the
       balance yet.
   * - D3
     - ``benches/switches.sp`` repeated the same measurement lines for every
       instance and side, some 300 of its 471 lines.
     - remark
     - Loops over instances, sides and switches.
     - ``signoff sim signoff/dousamp.toml switches --corner
       tt,ss_cold,ss_hot --samples 0`` before and after gave identical
       figures.
   * - D4
     - ``noise`` and ``loop`` read capacitances and devices by instance name,
       which the extracted sampler renumbers.
     - blocks
     - ``noise`` measures C and Cp with two AC runs on the summing nodes. Both
       decks read only labelled nets of the sampler.
     - ``noise`` and ``loop`` at every corner in the whole run, on the
       extracted core.
   * - D5
     - A full-scale step at 10 MS/s on the full range left 0.95 mV at the end
       of hold at ``ss_hot``, against the 0.78 mV step of the converter that
       follows, and no row judged it.
     - risks
     - The own figure ``settle_high``, printed at every corner, and the
       noise attempts judged on it.
     - ``settle_high`` in the whole run: 0.417 mV at ``ss_hot``.
   * - D6
     - ``wake`` reads 397.1 ns at every corner because the bench holds
       precharge for three cycles, so the figure measures the bench.
     - risks
     - Runs of ``wake`` with one to four cycles of precharge, from which the
       sequencer's counts are chosen.
     - ``make wake-counts``: ``wake_counts`` and ``wake_counts_low`` with one
       to four cycles of precharge at ``ss_cold``, ``ss_hot`` and ``ff_hot``
       on the extracted core, recorded in the design notes. The sequencer
       holds precharge one cycle above the shortest count that settles.
   * - E1
     - The input and flip-around switches differ in size, so one switch
       placed four times cannot match the schematic.
     - blocks
     - One Magic procedure draws a bootstrapped switch from its sizes and is
       called twice for each pair, mirrored.
     - ``signoff run signoff/sampler.toml``: LVS matches 98 devices and 14
       ports.
   * - E2
     - With the precharge count one cycle above the shortest that settles, a
       logic fault that releases precharge a cycle early still settles, and
       the logic fault is never caught.
     - blocks
     - The sequencer bench compares its cycle counts with counts written
       into the bench, and the model responds to ``enable`` and
       ``precharge``.
     - The fault ``precharge_early`` on ``logic_bench``, caught by the counts
       written into bench ``sequencer``.
   * - E3
     - A noise deck that reads devices by name cannot run inside the model's
       bench on the extracted core.
     - risks
     - C and Cp are measured electrically, so one deck runs on both netlists.
     - ``noise`` on the extracted core in the whole run, and inside the
       ``model`` bench at ``tt``.
   * - E4
     - A clock gate enabled by ``!sleep`` stops the clock before the
       registers see ``sleep``, so the circuit stays awake.
     - risks
     - The gate closes from the registered power-down state, and reset is
       asynchronous.
     - Bench ``sequencer``: exactly one edge passes the gate after ``sleep``
       rises and none after reset in sleep (``logic_bench``), and the Icarus
       reset test finds no unknown output (``logic_reset``).
   * - E5
     - The flow's power report uses the typical library and reads the
       sequencer's leakage about 3000 times low at 85 °C.
     - risks
     - The routed sequencer is simulated with the kit's cell netlists inside
       ``pd`` at ``ff_hot``.
     - Row ``pd_current``. ``make flow`` writes the routed netlist before
       ``signoff`` runs.

Review of the specification as built
------------------------------------

The built circuit was read again as at a design review, with its wake-up and
``sfdr`` waveforms at every corner, and the plan for settled records was then
read against it. F1 to F4 are the findings on the circuit, G1 to G4 those on
that plan. "The whole run" is ``signoff run signoff/dousamp.toml`` on the tree
that carries this file.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Precharge did not hold the outputs. In ``wake`` at ``tt`` both outputs
       rose to 1.75 V while the bias came up, and at ``ready`` the output
       common mode was 0.98 V against 0.890 V final. ``wake`` read 597.1 ns
       at every corner, which is the sequencer's count and not the circuit.
     - risks
     - Precharge holds both outputs at ``vcm`` in both phases and the CMFB
       control node at a replica of its balanced level, the cascode lines
       are parked near their levels in power-down, and the sink line comes
       up ahead of the top sources. ``enable`` rises as ``sleep`` falls.
       A stiffer ``vcmi`` and four switched CMFB units a side let the common
       mode recover from the first track phase, and ``ready`` rises once it
       has settled (design notes, common mode settled at ready).
     - Own rows ``wake_precharge`` and ``wake_ready_cm`` (bench ``wake``) at
       every corner, and ``wake``, which now reads 397.1 ns.
   * - F2
     - The ``sfdr`` record started while the common mode settled, so the
       harmonics moved with the input's phase (98.9 dB at 0°, 95.3 dB at
       37°) and ``model_sfdr`` missed by 4.85 dB.
     - blocks
     - Every judged record starts at the 24th read after the release, where
       the common mode stays within 0.1 mV of its steady part at every
       corner, and so do the model's records and hold-step levels. The own
       row ``sfdr_settled`` holds the record's drift within 0.1 mV.
       ``make accuracy`` adds the record with the input 37° later.
     - ``sfdr_settled`` at every corner, ``model_sfdr`` at ``tt`` in the
       whole run, and ``make accuracy`` (transient accuracy notes).
   * - F3
     - The output common mode moves with mismatch, since the CMFB steers only
       6 of the 23 sink units a side, and no figure gave its range.
     - remark
     - The datasheet gives the range over the mismatch samples. It lies well
       inside the output swing that the OTA's rows are judged over, so the
       CMFB's share of the sinks is left as it is.
     - ``cm_error_mv`` of the eight ``sfdr_mismatch`` samples in the whole
       run.
   * - F4
     - At 60 % duty (40 ns hold) with all four leaves drawn, SFDR fails 62 dB
       at ``ss_hot``; the datasheet allowed 60 %.
     - risks
     - Duty cycle limited to 50 %.
     - Not run: ``make conditions`` uses three schematic leaves.
   * - G1
     - A combinational path from ``sleep`` to ``enable`` under the 20 ns input
       and 90 ns output delays of a 100 ns clock has about -10 ns of setup
       slack, and an OR with the registered ``enable`` can glitch.
     - blocks
     - ``enable`` = ``rst_n`` · not(``sleep`` · ``asleep``), one gate, with
       maximum delays from ``sleep`` and from the clock in the constraints.
       The testbench expects the rise as ``sleep`` falls.
     - ``logic_setup``, ``logic_hold`` and ``logic_bench`` in the whole run,
       and the Icarus reset test (``logic_reset``).
   * - G2
     - With ``precharge`` low in sleep, an ``enable`` that rises before the
       next edge opens run for a cycle with the bias at ``vss``.
     - blocks
     - ``precharge`` is high in reset and in sleep. Every device on
       ``precharge`` acts only together with ``enable``, and ``pd`` runs at
       that level.
     - ``pd_current``, ``stress`` and ``wake`` in the whole run.
   * - G3
     - A clock-input gate alone leaves ``phi1_n``, ``phi2_n`` and ``phi1e``
       taking ``run`` directly, so the fall of ``enable`` and every range
       change still cut a started track phase.
     - blocks
     - The fall of ``run`` and of ``enable`` acts only while ``clk`` is low,
       their rise at once. ``stress`` adds ``precharge`` rising from run just
       after an edge. The kicks that were left at -40 °C are mended in the
       sampler, the clock generator and the OTA (design notes, over-voltage
       at -40 °C).
     - ``stress_pair`` and ``stress_pair_cold``, and both junction rows, in
       the whole run.
   * - G4
     - The ties cannot hold the outputs while the sink line lags the
       top-source line: about 240 µA through the 5 kΩ ties is 0.6 V a side at
       ``ss_cold``.
     - risks
     - The sink line is fed with 40 µA into four diodes and the top-source
       line with 20 µA into two, so the sinks lead. ``wake`` prints the
       excursion of the outputs from ``vcm`` and of the ``vcm`` pin.
     - ``wake_precharge`` at every corner in the whole run.
