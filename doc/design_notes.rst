Design notes
============

Each entry is a failure met while the design was built, with its cause and the
fix now in the sources.

Bias: no current at start
-------------------------
The first bias drew no current at all. The cascode gate line ``vnc`` came from
a branch whose own cascode was biased by ``vnc``, which made a self-biased loop
with a stable zero-current state. The branches that make ``vnc`` and ``vpc``
now mirror ``vn`` directly, without a cascode.

Bias: no room for PMOS cascodes
-------------------------------
With ``pfet_01v8`` mirrors the PMOS gate line sat near 0.6 V at 5 µA, because
the plain PMOS threshold is close to 1 V, and the full-range units got only a
quarter of their current through a weak PMOS pass gate. The PMOS mirror units,
cascodes and the range pass gate are ``pfet_01v8_lvt``.

Bias: ``vcmi`` at a third of its value
--------------------------------------
``vcmi`` came out at 0.1 V. The kit's ``res_high_po`` is about 350 Ω a square,
not the value first assumed, so the resistor is now 0.35 µm by 70 µm (70 kΩ at
5 µA).

Sampler: bootstrap plate below ``vss`` at turn-on
-------------------------------------------------
When the lower-plate discharge device released, the gate charge pulled the
floating bootstrap capacitor's lower plate to -0.47 V, which broke both the
junction and the over-voltage rules. A hold device (``MH``) keeps the lower
plate at ``vss`` until the gate is up. It is driven from the discharge cascode
node, so it draws no static current.

Clock generator: cross-coupled precharge overstressed
-----------------------------------------------------
A cross-coupled NMOS pair that precharges each boost capacitor to ``vcm`` put
about 2.7 V across one device of the pair at ``ff_hot``, once the other plate
had been boosted. Each booster now precharges through an NMOS cascode with its
gate at ``vdd``, enabled by a latch only after the plate's own first pulse, so
the first pulse after power-down starts from ``vss`` and reaches only about
0.9 ``vdd``.

Clock generator: overlap when precharge falls in hold
-----------------------------------------------------
Releasing ``precharge`` while ``clk`` is low starts the fall of ``phi1e`` and
the rise of ``phi2`` from the same gate, with a possible overlap of about
100 ps. The controls change only just after a rising ``clk`` edge, as logic
clocked on that edge would drive them, and the benches release them so.

OTA: PMOS cascode gate out of the bias range
--------------------------------------------
The PMOS cascode gate sits near 0.18 V at ``ss_cold``, where the bias block's
sinks cannot work. The OTA makes its cascode gate voltages from internal
diodes fed by mirrored currents, at a cost of about 20 µA.

OTA: cascode source above its n-well at power-down
--------------------------------------------------
At power-down the PMOS cascode sources rose 0.32 V above their n-well. Pull-ups
on ``enable`` now hold them at ``vdd``.

Measurement: first phi1e fall before the first clock rise
---------------------------------------------------------
The function measurement paired each fall of ``phi1e`` with the clock rise
before it, which does not exist for a track cut short by the release. It now
pairs each fall with the first rise after it.

Sampler: outputs drawn to ``vss`` at each flip-around turn-on
-------------------------------------------------------------
At ``ss_cold`` the held error was 13.65 mV (``signoff sim signoff/dousamp.toml
function --corner ss_cold``). At the start of each hold the output common mode
fell to about 0.1 V and the summing nodes to -0.54 V, so the bottom-plate
switches conducted and took signal charge. The flip-around bootstraps join
their lower plates to the outputs while the hold device ``MH``, slow at the
cold corner, still held those plates at ``vss``. The hold sense ``MJ`` is now
low-Vt and twice as wide, so ``MH`` lets go before ``MB`` conducts; small
capacitors on the hold and cascode nodes keep them within the rails. The same
run then gave 1.43 mV.

Boosted phases: high level set by the load
------------------------------------------
With the real gate load of a few switches, each boost capacitor lifted its
phase by about 0.96 ``vdd``, to 2.8 V at ``ff_hot``, so the OTA's boosted
switches saw 2.27 V (a run at ``ff_hot`` whose command line was not
recorded). A capacitor from each boosted phase to ``vss`` now forms a
divider with the boost capacitor, so the swing is about 0.85 ``vdd`` whatever
the load.

Power-down: kicks below ``vss``
-------------------------------
``signoff sim signoff/dousamp.toml stress --corner ff_hot`` found 2.26 V
across four devices, all from
fast edges coupling into nodes that float at that moment: the bias cascode
sources (``s1``, ``s2``) pulled to -0.29 V as the cascode gate fell, the OTA
delay node pulled to -0.27 V through the gate of its long delay device at
wake-up, the CMFB control node pulled to -0.15 V through the sense capacitors
as the outputs fell, and the bias ``pd`` node pulled to -0.14 V through its
own inverter. The fixes: 150 fF on each cascode source, a small switch in
series with a long delay device whose gate sits at ``vdd``, a slower output
pull-down with a stronger control-node pull-down, and 20 fF loads on the
power-down nodes. The same run then gave 2.07 V.

OTA: hold noise above the limit
-------------------------------
The first OTA gave more than 250 µV of integrated output noise in hold at
85 °C (``signoff sim signoff/dousamp.toml noise``; which corner was worst was
not recorded). The NMOS sinks were made four times longer, which lifts their
overdrive and cuts their transconductance, and a 1.125 pF differential
capacitor across the outputs narrows the noise bandwidth. ``signoff sim
signoff/dousamp.toml noise --corner tt`` then gave 216.7 µV.

OTA: hold unsettled at ``ss_cold`` after the output capacitor
-------------------------------------------------------------
The output capacitor that brought the noise within its limit also tripled the
load of each output, so slew fell to about 20 V/µs and the hold no longer
settled: SFDR fell from 100.7 dB to 77.7 dB at ``tt`` and to 63.1 dB at
``ss_cold``, with one mismatch sample at 60.0 dB (``signoff sim
signoff/dousamp.toml sfdr --corner ss_cold``). More OTA current settles the
hold but raises the noise, since the sinks and top sources grow with it. Runs
of ``sfdr --corner ss_cold --samples 0`` and ``noise --corner ff_hot``:

===============================================  ========  =========
OTA currents against the first sizing            SFDR, dB  Noise, µV
===============================================  ========  =========
1 (first sizing)                                 63.1      236.3
1.25                                             77.4      242.8
1.5                                              89.6      251.0
2, input pair 1.5 times wider                    88.8      259.4
2, input pair twice as wide                      87.9      260.3
===============================================  ========  =========

The OTA now runs at 1.25 times its first currents (150 µA tail, 75 µA in
each output branch), the largest step that keeps the noise within 250 µV.
