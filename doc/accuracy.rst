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

``make accuracy`` at ``tt``, on the schematic netlists of the four leaves,
nominal devices (``--samples 0``), with the first OTA (1.25 times its first
sizing). The sampler has since been drawn and the OTA resized, and ``make
accuracy`` has not been rerun on the extracted core and the present OTA, so
this record speaks for the earlier design only:

.. list-table::
   :header-rows: 1

   * - Run
     - ``sfdr_db``
     - ``sndr_db``
     - ``cm_error_mv``
     - ``power_mw``
   * - ``signoff sim signoff/dousamp.toml sfdr --corner tt --samples 0``
     - 89.775
     - 88.306
     - -1.629
     - 0.65911
   * - ``signoff sim signoff/dousamp.toml sfdr_fine --corner tt``
     - 90.489
     - 89.012
     - -1.725
     - 0.6592

The two ``sfdr_db`` figures are 0.714 dB apart, within the 1 dB allowed
(``ACCURACY AGREES``). The fine run took 23 minutes on one core, the normal run
2 minutes. Only ``tt`` was rerun; the other corners and the mismatch samples
were not rerun at the tight settings.
