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
