Transient accuracy
==================

The benches run with a maximum step near 0.5 ns, breakpoints at the clock
edges and ``reltol`` 1e-4. ``make accuracy`` checks that these settings do not
move the main figure: it runs the ``sfdr`` bench at ``tt`` with the project's
settings, again with the input sine starting 37° later, and again as
``sfdr_fine`` (the same deck at ``reltol`` 1e-5 and a 10 ps maximum step).
``measure/agree.tcl`` fails unless the three ``sfdr_db`` figures lie within
1 dB. A record in steady state gives the same harmonics at any input phase.

Last run
--------

``make -j 3 accuracy`` at ``tt``, with the sampler extracted from its layout
and nominal devices (``--samples 0``), on the tree with the stiffer ``vcmi``
and four switched CMFB units a side (design notes, common mode settled at
ready), before the other three leaves were drawn. The three runs went side by
side, one core each, and the fine run took about 48 minutes while a CI run
and the layout work shared the machine.

.. list-table::
   :header-rows: 1

   * - Run
     - ``sfdr_db``
     - ``hd3_db``
     - ``cm_drift_mv``
   * - ``signoff sim signoff/dousamp.toml sfdr --corner tt --samples 0``
     - 92.395
     - -92.395
     - 0.0009
   * - the same with ``--at phase=37``
     - 91.956
     - -91.956
     - 0.0012
   * - ``signoff sim signoff/dousamp.toml sfdr_fine --corner tt``
     - 92.158
     - -92.158
     - 0.0001

The three ``sfdr_db`` figures lie within 0.439 dB (``ACCURACY AGREES``). In
every run the largest spur is the third harmonic. The run before the wake-up
changes gave 93.331, 93.259 and 93.709 dB, 0.450 dB apart.

Before the records were settled, the same deck gave 98.875 dB at the project's
settings and 97.564 dB at the tight ones, 1.311 dB apart, and 95.3 dB with the
input 37° later. The record then started eight reads after the release, while
the common mode settled, and the skirt that this left beside the tone added to
or cancelled the third harmonic according to the input's phase.

Earlier run
-----------

On the schematic netlists of the four leaves with the first OTA (1.25 times its
first sizing), the same target gave 89.775 dB at the project's settings and
90.489 dB at the tight settings, 0.714 dB apart (``ACCURACY AGREES``).
