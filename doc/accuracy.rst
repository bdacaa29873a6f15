Transient accuracy
==================

The benches run with a maximum step near 0.5 ns, breakpoints at the clock
edges and ``reltol`` 1e-4. ``make accuracy`` checks that these settings do not
move the main figure: it runs the ``sfdr`` bench at ``tt`` with the project's
settings and again as ``sfdr_fine`` (the same deck at ``reltol`` 1e-5 and a
10 ps maximum step), and ``measure/agree.tcl`` fails unless the two
``sfdr_db`` figures lie within 1 dB.

Last run
--------

``make accuracy`` at ``tt`` on the present design, with the sampler extracted
from its layout, nominal devices (``--samples 0``):

.. list-table::
   :header-rows: 1

   * - Run
     - ``sfdr_db``
     - ``sndr_db``
     - ``cm_error_mv``
     - ``power_mw``
   * - ``signoff sim signoff/dousamp.toml sfdr --corner tt --samples 0``
     - 98.875
     - 91.232
     - -7.116
     - 0.96338
   * - ``signoff sim signoff/dousamp.toml sfdr_fine --corner tt``
     - 97.564
     - 92.529
     - -7.156
     - 0.96343

The two ``sfdr_db`` figures are 1.311 dB apart, against the 1 dB allowed, so
``make accuracy`` fails (``ACCURACY FAIL``). In both runs the largest spur is
the third harmonic, near -98 dBc, where the held samples differ from a pure
tone by about 10 µV. At the corner that sets the ``sfdr`` row (83.46 dB at
``ss_hot``) the margin over 62 dB is 21 dB, so the settings do not decide that
row, but they do move the comparison with the model, whose ``sfdr_delta_db``
would be 3.54 dB against the tight run. The miss stands in
``signoff/pending``. The fine run took 58 minutes on one core while the other
cores ran CI, the normal run about 4 minutes. Only ``tt`` was rerun.

Earlier run
-----------

On the schematic netlists of the four leaves with the first OTA (1.25 times its
first sizing), the same target gave 89.775 dB at the project's settings and
90.489 dB at the tight settings, 0.714 dB apart (``ACCURACY AGREES``).
