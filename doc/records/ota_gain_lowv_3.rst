OTA gain at 1.62 V: longer cascodes alone
=========================================

Change
  PMOS cascodes 480/1.5 and NMOS cascodes 200/2, with the input pair at
  128/0.75, after the faster bias lines of the wake-up changes.

Runs
  ``signoff sim signoff/dousamp.toml settle_high wake stress --corner
  tt,ss_cold,ss_hot,ff_hot --samples 0``, and ``ota_dc`` at ``ff_hot`` with
  1.62 V.

Result
  ======================  ==========================  ============
  Figure                  With the change             Limit
  ======================  ==========================  ============
  ``ota_gain_lowv``       66.01 dB                    at least 66
  ``wake_precharge``      220 mV at ``ss_cold``       at most 100
  ======================  ==========================  ============

  Without the change the same run gave 124 mV. The heavier cascode gate lines
  come up late within precharge, so the outputs leave ``vcm``. The change was
  not kept.
