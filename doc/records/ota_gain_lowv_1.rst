OTA gain at 1.62 V: longer cascodes and input pair
==================================================

Change
  PMOS cascodes 480/1.5, NMOS cascodes 200/2 and input pair 145/0.85, on the
  OTA of the first over-voltage fixes.

Runs
  ``ota_dc`` at ``ff_hot`` with 1.62 V on a copy of the netlist, then the
  whole configuration (``signoff run signoff/dousamp.toml -j 7``).

Result
  ======================  ==========================  ============
  Figure                  With the change             Limit
  ======================  ==========================  ============
  ``ota_gain_lowv``       67.16 dB                    at least 66
  ``stress_pair``         2.214 V at ``ff_hot``       at most 2.08
  ``wake_400`` (stretch)  697.1 ns at ``ss_cold``     at most 400
  ``noise``               220.3 µV                    at most 250
  ======================  ==========================  ============

  The larger cascode gates load their bias lines, which then come up late
  after power-down and let the outputs and boosted switches swing past the
  pair limit. The change was not kept.
