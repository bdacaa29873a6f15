Real-number model
=================

``model/dousamp_model.sv`` models the whole track-and-hold in real numbers, one
side at a time, for records too long to simulate on transistors. Each input
side charges its sampling capacitor through the 100 Ω source and the
bootstrapped switch, whose on-resistance is looked up against the plate's
level. The sample is taken at the fall of ``phi1e``, and in hold the OTA
slews and settles towards the held level plus its end-of-hold error, which
carries the gain compression. Every parameter comes from block runs at the
corner being judged, made by the ``model`` bench in the same run.

Ports
-----

=============  =========  ==============================================
Port           Direction  Function
=============  =========  ==============================================
``clk``        input      sampling clock, high is track
``enable``     input      1 runs the bias
``precharge``  input      1 holds the common-mode loop in precharge
``range``      input      0 is the 10 MS/s range, 1 the 2.5 MS/s range
``inp``        input      real, source voltage ahead of the 100 Ω
``inn``        input      real, source voltage ahead of the 100 Ω
``outp``       output     real, V
``outn``       output     real, V
=============  =========  ==============================================

=================  ===========================================================
Plusarg            Use
=================  ===========================================================
``+params=FILE``   parameter file, one ``name value`` a line, ``#`` for comments
``+seed=N``        seed of the noise generator (default 1)
``+noise=0|1``     sampled and OTA noise off or on (default on)
=================  ===========================================================

A missing or unreadable parameter stops the simulation with ``$fatal``.

Operation
---------

With ``enable`` low both outputs sit at 0 V, as the power-down pull-downs
hold them. When ``enable`` rises the bias starts, and it is taken as up after
``bias_start_ns``. While ``precharge`` is high the outputs are tied to
``vcm`` and nothing is sampled.

In run the first track phase starts at the next rising edge of ``clk``, or at
once if ``precharge`` falls while ``clk`` is high, as the clock generator
does. Each plate starts from the output that it held and follows its input
through a first-order lag of (100 Ω + Ron) C, where Ron is interpolated in
the table for that side at the plate's own level. The model takes each change
of an input as a ramp from its last value, for which the lag is exact, so a
testbench should drive the inputs on a grid that divides the clock period.

The sample is taken ``sample_delay_ns`` after ``clk`` falls. With noise on,
each side then gets a Gaussian step of sqrt(kT (C + Cp)) / C, so that the
differential sampled noise is 2kT (C + Cp) / C². The OTA leaves reset
``hold_delay_ns`` after the fall of ``clk`` (at the rise of ``phi2``), or when
the bias comes up if that is later. The differential output slews at
``slew_v_per_ns`` and then settles with ``tau_ns`` towards an asymptote that
is chosen so that the output reaches the end-of-hold value exactly
``hold_read_ns`` after the start of hold. The end-of-hold value is the held
level x plus the polynomial error c0 + c1 x + ... + cN x^N of the hold-step
run, plus the OTA's hold noise when noise is on. The outputs are updated every
nanosecond, 1 ps ahead of the whole nanosecond, so a read on the nanosecond
grid sees the settling curve at its own instant.

The output common mode is ``vcm + cm_offset_v`` plus a decaying part that
starts at ``cm_first_v`` in the first sampled cycle after precharge and falls
by ``cm_ratio`` at every later rising edge of ``clk``. This is the decay
that the whole circuit shows after precharge. The record testbench reads its
first sample where the ``sfdr`` bench does, at the 24th read after the
release (``+skip``), by which the decay is gone.

Note that the differential output is right from the first hold after the
bias is up, whatever the precharge. The whole circuit's first sample within
1 mV comes 397 ns after ``enable`` at 10 MS/s with one to three cycles of
precharge (``make wake-counts``), which is later than the model's after one
cycle of precharge.

Parameters
----------

Names with the prefix ``high_`` belong to the 10 MS/s range, ``low_`` to the
2.5 MS/s range. The bench writes them to ``model.params`` in its run folder.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Block run
   * - ``temperature_c``, ``vcm_v``, ``source_ohm``
     - corner temperature, common mode, source resistance
     - the corner and the bench harness
   * - ``switch_level_v_K``, ``ron_p_ohm_K``, ``ron_n_ohm_K``
     - input switch on-resistance of each side at 0.6 to 1.2 V in 100 mV steps
     - ``benches/model_switch.sp``
   * - ``c_sample_f``, ``*_c_parasitic_f``
     - C and Cp on the summing nodes
     - ``benches/noise.sp``
   * - ``*_ota_noise_uv``
     - OTA hold noise, integrated
     - ``benches/noise.sp``
   * - ``*_bias_start_ns``
     - bias settled to 0.1% after ``enable``
     - ``benches/biasrun.sp``
   * - ``*_sample_delay_ns``, ``*_hold_delay_ns``
     - fall of ``clk`` to the fall of ``phi1e`` and to the rise of ``phi2``
     - ``benches/model_hold.sp``, ``benches/model_hold_low.sp``
   * - ``*_hold_read_ns``
     - rise of ``phi2`` to the read 1 ns before ``clk`` rises
     - the same
   * - ``*_tau_ns``, ``*_slew_v_per_ns``
     - settling of the largest step
     - the same
   * - ``*_hold_error_order``, ``*_hold_error_cK``
     - end-of-hold error against held level
     - the same
   * - ``*_cm_offset_v``, ``*_cm_first_v``, ``*_cm_ratio``
     - output common mode after precharge
     - the same

``model_switch.sp`` is the ``switches`` deck's input-switch measurement at
seven levels. ``model_hold.sp`` and ``model_hold_low.sp`` run the whole circuit
from power-down through precharge, hold zero input until the common mode has
settled (24 cycles after the release on the 10 MS/s range, 16 on the
2.5 MS/s range), and then sample one level a cycle over ±0.4 V differential, 16 levels
on the 10 MS/s range and 8 on the 2.5 MS/s range. The levels alternate in
sign, as samples near fs/2 do, and each is read at the end of its hold against
the input at the fall of ``phi1e``. A third-order polynomial is fitted to these
errors, and its largest residual is written into the parameter file.

The model bench
---------------

``model`` is a command bench (``model/bench.tcl``) that runs at ``tt``. It
writes each deck under the corner's header and the configured cells (the
drawn sampler's extraction and the schematics of the other leaves) and runs
it in its own folder, one ngspice run at a time. It then runs the
transistors' ``sfdr`` deck, measures it with ``measure/held.tcl`` as the
``sfdr`` bench does, builds the model with Icarus and records it three times.
Any ngspice error line, a failed fit, a missing figure or a short record makes
it exit non-zero.

============================  ============================================================================
Figure                        What it is
============================  ============================================================================
``sfdr_db``                   model SFDR with noise off, 10 MS/s, input in bin 31 of 64, read as ``sfdr``
``transistor_sfdr_db``        the transistors' ``sfdr`` deck, run inside the bench
``sfdr_delta_db``             difference of the two, as a magnitude
``hd3_db``                    the model's third harmonic in the same record
``sndr_high_db``              model SNDR with noise on, 4096 points, input in bin 1983, 10 MS/s range
``sndr_low_db``               the same on the 2.5 MS/s range
``sfdr_high_db``              SFDR of the 10 MS/s 4096-point record
``sfdr_low_db``               SFDR of the 2.5 MS/s 4096-point record
============================  ============================================================================

The spectra go to ``sfdr.spectrum`` (transistors), ``model_sfdr.spectrum``,
``model_high.spectrum`` and ``model_low.spectrum`` in the run folder, as
``bin dBc`` tables for the datasheet's plots.

Run it alone with ``make model``, which calls ``signoff sim
signoff/dousamp.toml model --corner tt``.

Last run
--------

The figures below come from the bench at ``tt`` on the extracted sampler core,
in the CI run on a clean clone that the README's table comes from (``signoff
run signoff/dousamp.toml``), on the tree with the stiffer ``vcmi`` and four
switched CMFB units a side.

=========================  ===========
Figure                     Value
=========================  ===========
``transistor_sfdr_db``     92.395 dB
``sfdr_db``                92.367 dB
``sfdr_delta_db``          0.028 dB
``hd3_db``                 -92.367 dBc
``sndr_high_db``           64.343 dB
``sndr_low_db``            65.200 dB
=========================  ===========

The model meets ``model_sfdr`` (at most 3 dB) with 2.97 dB to spare. In both
records the largest spur is the third harmonic. The hold-step run gives a
cubic end-of-hold error of -6.01e-4 V/V³ on the 10 MS/s range, from 16 levels
with a fit residual of at most 1.51 µV. The runs overlap, and the
transistors' ``sfdr`` deck, the longest, took 248 s and the hold-step runs
150 s each, with the rest of the CI run sharing the machine.

The run before the wake-up changes gave 93.331 dB on the transistors and
93.963 dB from the model, 0.632 dB apart, with a cubic of -5.00e-4 V/V³.

Earlier miss
------------

Until the records were settled, the transistors' ``sfdr`` deck read its first
sample eight reads after the release, while the output common mode still
settled, and gave 98.875 dB against the model's 94.025 dB, 4.85 dB apart.
The difference was first taken for a model error, and three attempts were
made on the model before its cause was found. None was kept:

==============================================================  ===============
Attempt                                                         Cubic term
==============================================================  ===============
bench as it stood, 16 levels at rest                            -4.97e-4 V/V³
previous sample added to the fit as a further term              -4.95e-4 V/V³
hold-step deck at ``reltol`` 1e-5 and a 10 ps step              -4.97e-4 V/V³
input moving in track (a 0.4 V sine at 29/64 of the clock in    -6.58e-4 V/V³
the hold-step deck), fitted with a term in its slope
==============================================================  ===============

The third row ran on an earlier circuit, against -4.88e-4 at the bench's
accuracy. The last ran ``benches/model_hold.sp`` with the sine in place of the
stepped levels, outside the bench, and its slope term came out as a timing
offset of 0.32 ns. The unsettled record left a skirt beside the tone that
added to or cancelled the third harmonic with the input's phase (95.3 dB with
the input 37° later), and the transistors' figure came down to the model's
once the record started in steady state (transient accuracy notes).

With the planted fault ``bootstrap_to_vss`` applied to a copy of the tree,
the p input switch's on-resistance rises from 139 Ω at 0.6 V to 83 kΩ at
1.2 V, against 60 to 65 Ω on the n side, and the model's ``sfdr_db`` falls to
19.99 dB (the transistors' 19.05 dB), so ``model_floor`` fails, while
``sfdr_delta_db`` (0.95 dB) still meets ``model_sfdr``. This was run with
``signoff sim`` on the patched copy, not through the fault check of a whole
``signoff run``. With only the faulty on-resistance table in an otherwise
sound parameter file (on the earlier circuit), the model gives 20.7 dB.
