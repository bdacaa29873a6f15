OTA gain at 1.62 V: longer input pair
=====================================

Change
  Input pair 154/0.9 in place of 128/0.75, after the faster bias lines of the
  wake-up changes, with the OTA benches fed as the bias block feeds the OTA
  (65.12 dB without the change).

Runs
  ``signoff sim signoff/dousamp.toml sfdr function settle settle_high wake
  startup pd stress noise loop ota_dc switches clocks --corner
  tt,ss_cold,ss_hot,ff_hot --samples 0``, and ``ota_dc`` at ``ff_hot`` with
  1.62 V.

Result
  ======================  ==========================  ==================
  Figure                  With the change             Limit
  ======================  ==========================  ==================
  ``ota_gain_lowv``       66.31 dB                    at least 66
  ``settle_high``         0.81 mV at ``ss_hot``       converter's 0.78 mV
  ``sfdr``                76.1 dB at ``ss_hot``       at least 62
  ======================  ==========================  ==================

  The longer pair loads the summing nodes and slows the hold, so the 10 MS/s
  step error rose from 0.46 mV to above the step of the converter that
  follows. The change was not kept.
