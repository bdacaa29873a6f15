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
that the whole circuit shows after its three-cycle precharge.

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
settled, and then sample one level a cycle over ±0.4 V differential, 16 levels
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

The figures below come from the bench at ``tt`` on the extracted sampler core
(``signoff sim signoff/dousamp.toml model --corner tt``).

=========================  ===========
Figure                     Value
=========================  ===========
``transistor_sfdr_db``     98.875 dB
``sfdr_db``                94.025 dB
``sfdr_delta_db``          4.850 dB
``hd3_db``                 -94.025 dBc
``sndr_high_db``           64.322 dB
``sndr_low_db``            65.156 dB
=========================  ===========

The model misses ``model_sfdr`` (at most 3 dB) by 1.85 dB. In both records the
largest spur is the third harmonic. The hold-step run gives a cubic
end-of-hold error of -4.97e-4 V/V³ on the 10 MS/s range, which puts the third
harmonic of the 0.4 V sine at -94.0 dBc, while the transistors' sine record
shows -98.9 dBc. A least-squares fit to the same 16 levels that adds the
previous sample as a further term leaves the cubic term at -4.95e-4, so the
difference is not a memory of the previous sample. A fit of the transistors'
64 held samples against the input at each sampling instant gives an in-phase
cubic term of -2.77e-4 and a quadrature one (on the cube of the input's slope,
at the same scale) of -0.64e-4. The transistors' third harmonic thus depends
on the moving input, which a hold-step run with its input at rest in each
track phase does not show. Because the two sides cancel every even term of a
side's error in level and slope, such a term must be odd in them, for
example an on-resistance that moves with the square of the slope, and the
model has no such term.

On the circuit before the enlarged hold capacitors of the switches and the
clamped folding nodes of the OTA, the same bench gave 97.244 dB for the
transistors, 94.182 dB for the model and 3.062 dB apart. There the 10 MS/s
hold-step deck was also run once at ``reltol`` 1e-5 with a 10 ps step (20.6
minutes on one core, outside the bench), and its cubic term was -4.97e-4
against -4.88e-4 at the bench's accuracy, so the static term does not come
from the transient accuracy. The transistors' ``sfdr`` deck was not rerun at
that accuracy.

Against the transistors' ``sfdr`` deck at ``reltol`` 1e-5 with a 10 ps step
(97.564 dB, ``make accuracy``) the gap is 3.54 dB, so the miss does not come
from the transient accuracy of the transistor run alone.

Three attempts were made to bring the model within 3 dB, and none was kept:

==============================================================  ===============
Attempt                                                         Cubic term
==============================================================  ===============
bench as it stands, 16 levels at rest                           -4.97e-4 V/V³
previous sample added to the fit as a further term              -4.95e-4 V/V³
hold-step deck at ``reltol`` 1e-5 and a 10 ps step              -4.97e-4 V/V³
input moving in track (a 0.4 V sine at 29/64 of the clock in    -6.58e-4 V/V³
the hold-step deck), fitted with a term in its slope
==============================================================  ===============

The third row ran on the earlier circuit, against -4.88e-4 at the bench's
accuracy. The last ran ``benches/model_hold.sp`` with the sine in place of the
stepped levels, outside the bench, on the composed deck of the model bench's
run at ``tt``. Its slope term is a timing offset of 0.32 ns, and what is left
of the cubic would put the model's third harmonic at about -91 dBc, further
from the transistors. For a single sine the cube of the level and the level
times the square of the slope cannot be told apart, so one moving-input run
cannot separate them, and no further model term was added. The row stands as
missed in ``signoff/pending`` with its best figure, 4.85 dB.

The bench took 8 min 34 s on one core, on a machine that was running other
simulations at the same time. The transistors' ``sfdr`` deck took 270 s, the
two hold-step runs 97 s and 85 s, the switch run 25 s, the noise and bias
runs 6 s, and the three model records 28 s.

With the planted fault ``bootstrap_to_vss`` applied to a copy of the tree,
the p input switch's on-resistance rises from 139 Ω at 0.6 V to 83 kΩ at
1.2 V, against 60 to 65 Ω on the n side, and the model's ``sfdr_db`` falls to
19.99 dB (the transistors' 19.05 dB), so ``model_floor`` fails, while
``sfdr_delta_db`` (0.95 dB) still meets ``model_sfdr``. This was run with
``signoff sim`` on the patched copy, not through the fault check of a whole
``signoff run``. With only the faulty on-resistance table in an otherwise
sound parameter file (on the earlier circuit), the model gives 20.7 dB.
