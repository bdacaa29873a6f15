Crossing corners
================

The four locked corners pair slow transistors with a low supply and high
passives, and fast transistors with a high supply and low passives. The
specification's ranges also allow the crossings below, and each block's
shortest bench was run once at each of them, outside CI. The whole circuit was
run as well where a block bench pointed at a risk.

``make crossings`` writes ``build/crossings/dousamp.toml``, which is
``signoff/dousamp.toml`` with the corners of ``benches/crossings.toml``
appended, and runs ``biasrun``, ``clocks``, ``switches``, ``ota_dc`` and
``loop`` (both ranges) at every crossing, two corners at a time. Every figure
below comes from that target, with the sampler extracted from its layout and
the other leaves as schematics, unless its own command is given. The runs were
made before the OTA's folding nodes were clamped in power-down and the
switches' hold capacitors and release PMOS were enlarged, and ``make
crossings`` has not been rerun since.

====================  =========  =======  ============  ==================
Crossing              Process    Supply   Temperature   Resistors and MIM
====================  =========  =======  ============  ==================
``ff_hot_lowv``       ff         1.62 V   85 °C         low
``ff_cold``           ff         1.98 V   -40 °C        low
``ss_cold_lowrc``     ss         1.62 V   -40 °C        low
``ss_hot_lowrc``      ss         1.62 V   85 °C         low
``ff_hot_highrc``     ff         1.98 V   85 °C         high
``ff_cold_highrc``    ff         1.98 V   -40 °C        high
====================  =========  =======  ============  ==================

Bias
----

===================  =========  ==========  ==========  =============
Crossing             ``vcmi``   OTA line    Supply      Settling
===================  =========  ==========  ==========  =============
``ff_hot_lowv``      0.318 V    9.46 µA     34.1 µA     130 ns
``ff_cold``          0.297 V    9.22 µA     33.7 µA     111 ns
``ss_cold_lowrc``    0.262 V    9.18 µA     32.9 µA     341 ns
``ss_hot_lowrc``     0.289 V    9.47 µA     33.8 µA     112 ns
``ff_hot_highrc``    0.405 V    9.50 µA     34.5 µA     132 ns
``ff_cold_highrc``   0.373 V    9.22 µA     33.7 µA     111 ns
===================  =========  ==========  ==========  =============

``vcmi`` comes from a mirrored current into a ``res_high_po`` resistor, so it
follows the resistor corner. At ``ss_cold_lowrc`` it is 0.262 V, 25% below its
nominal 0.35 V and outside the ±20% that the plan gives it (at ``ss_cold`` it
is 0.331 V, from ``signoff sim signoff/dousamp.toml biasrun --corner
tt,ss_cold,ss_hot,ff_hot``). No row judges ``vcmi``. The hold loop still has
its operating point and 81.3° of margin there (below), and ``sfdr`` at that
crossing is given under "Whole circuit". The bias settles in 341 ns at
``ss_cold_lowrc``, as at ``ss_cold``, against the plan's 250 ns, and the wake-up
row still holds because precharge lasts three cycles.

Clock generator
---------------

===================  ===============  ==========  ==========  ================
Crossing             Non-overlap      Lead        Delay       Boosted phase
===================  ===============  ==========  ==========  ================
``ff_hot_lowv``      0.845 ns         0.416 ns    1.80 ns     2.23 V
``ff_cold``          0.641 ns         0.347 ns    1.43 ns     2.53 V
``ss_cold_lowrc``    0.930 ns         0.529 ns    2.30 ns     2.23 V
``ss_hot_lowrc``     0.906 ns         0.481 ns    2.20 ns     2.23 V
``ff_hot_highrc``    0.894 ns         0.488 ns    1.82 ns     2.53 V
``ff_cold_highrc``   0.843 ns         0.493 ns    1.81 ns     2.53 V
===================  ===============  ==========  ==========  ================

``clock_gap`` (at least 0.5 ns) and ``clock_lead`` (at least 0.3 ns) are met at
every crossing. The smallest values are at ``ff_cold``.

Sampler switches
----------------

===================  ===========  ============  ==========  ===========
Crossing             Input        Flip-around   Vgs/vdd     Pair volts
===================  ===========  ============  ==========  ===========
``ff_hot_lowv``      77.5 Ω       204.2 Ω       0.893       1.736 V
``ff_cold``          40.0 Ω       110.1 Ω       0.898       2.085 V
``ss_cold_lowrc``    74.0 Ω       193.3 Ω       0.899       1.901 V
``ss_hot_lowrc``     102.0 Ω      278.7 Ω       0.896       1.871 V
``ff_hot_highrc``    59.0 Ω       153.5 Ω       0.909       2.083 V
``ff_cold_highrc``   38.9 Ω       106.6 Ω       0.913       2.077 V
===================  ===========  ============  ==========  ===========

``switch_input`` (at most 150 Ω) and ``switch_flip`` (at most 500 Ω) are met
at every crossing. The last column is the bench's own largest terminal-pair
voltage, with its inputs and outputs driven by ideal sources. It reaches 2.085 V
at ``ff_cold`` and 2.083 V at ``ff_hot_highrc``. The over-voltage rows judge
the whole circuit instead (below).

OTA
---

===================  ==================  ===================  ===================
Crossing             ``ota_gain``        ``pm``, worst        ``pm_cm``, worst
===================  ==================  ===================  ===================
``ff_hot_lowv``      65.45 dB, missed    81.7°                83.1°
``ff_cold``          71.17 dB            81.0°                83.5°
``ss_cold_lowrc``    70.99 dB            81.3°                79.7°
``ss_hot_lowrc``     66.91 dB            81.6°                81.5°
``ff_hot_highrc``    66.79 dB            82.7°                80.5°
``ff_cold_highrc``   71.17 dB            82.3°                81.5°
===================  ==================  ===================  ===================

The phase margins hold with more than 25° to spare. The DC gain over the
output swing misses the plan's 66 dB with fast transistors at 85 °C and 1.62 V.
The gain there is low over the whole swing (67.2 dB at the centre), because the
fold nodes carry the input pair's and the sinks' output conductance, and the
top sources run at L = 0.5. The case is kept as the own row ``ota_gain_lowv``
(``ff_hot`` with the supply at 1.62 V), which stands in ``signoff/pending``.
The attempt to mend it is in the design notes.

Whole circuit
-------------

These runs use the whole-circuit benches at the crossing where a block bench
pointed at a risk.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Command
     - Result
   * - ``signoff sim signoff/dousamp.toml sfdr --corner ff_hot --at vdd=1.62 --samples 0``
     - ``sfdr_db`` 87.72, ``hd3_db`` -87.72
   * - ``signoff sim build/crossings/dousamp.toml stress --corner ff_cold,ff_hot_highrc --samples 0``
     - ``ff_cold``: 2.1227 V pair and 0.3338 V junction, both missed.
       ``ff_hot_highrc``: 2.0738 V and 0.2308 V.
   * - ``signoff sim build/crossings/dousamp.toml sfdr --corner ss_cold_lowrc,ff_hot_highrc --samples 0``
     - ``ss_cold_lowrc``: ``sfdr_db`` 101.73, ``hd3_db`` -102.43.
       ``ff_hot_highrc``: ``sfdr_db`` 82.96, ``hd3_db`` -82.96.

The lower gain at ``ff_hot_lowv`` costs nothing that the output shows: SFDR
there is 87.7 dB. The low ``vcmi`` at ``ss_cold_lowrc`` costs nothing either
(101.7 dB), and the fast transistors with high capacitors give 83.0 dB, about
the figure of ``ss_hot``. The over-voltage rule fails at ``ff_cold``. The largest pair
is on the input switches' hold-release PMOS (``MIinp``), whose hold node is
kicked below ``vss`` at -40 °C, and the largest forward bias is on the OTA's
NMOS sink drain (``MSINKN``) at power-down. Both cases are kept as own rows,
``stress_pair_cold`` and ``stress_junction_cold`` (``ff_hot`` at -40 °C, which
is this crossing). Both are now met in the whole run, after the hold kick,
the phase-rail coupling and the kicks in the clock generator and the OTA
were mended (design notes, over-voltage at -40 °C: hold kick, phase coupling
and ``run_request``).
