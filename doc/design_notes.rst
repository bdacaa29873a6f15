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

Noise bench: capacitances read by instance name
-----------------------------------------------
The noise bench read the sampling capacitance and the summing-node parasitic
from device parameters (``@c.xsampler.xcp1...``, ``@m.xsampler.xmbsp...``).
Extraction renumbers the sampler's devices, so the bench could not run on the
drawn core. It now takes both from the summing nodes in two AC runs at 1 MHz
inside the same deck. With the outputs driven, no current enters a summing
node, which gives Cp/C from ``v(xsampler.topp)`` and ``v(sump)``. With a
current driven into each summing node, the same node equation gives C. Only
nets that the layout labels are read. Against the old reads, on the schematic
(``signoff sim signoff/dousamp.toml noise --corner tt`` and ``--corner
ff_hot``):

==================  ===================  ===================
Figure              tt, old / new        ff_hot, old / new
==================  ===================  ===================
``c_sample_ff``     999.939 / 999.947    859.954 / 859.963
``c_parasitic_ff``  294.259 / 294.100    303.611 / 303.517
``sampled_uv``      113.140 / 113.132    124.741 / 124.735
``total_uv``        222.347 / 222.343    242.762 / 242.759
==================  ===================  ===================

The electrical Cp is 0.05% lower because it includes the Miller part of the
input pair's gate-drain overlap and leaves out nothing else. The bench also
writes the integrated noise of every device and ``measure/noise.tcl`` prints
it by group. The run fails when the groups do not add up to the total within
1%.

OTA: hold noise margin
----------------------
The OTA above left 3% between the hold noise and the specification's 250 µV,
and the drawn core will add summing-node and output parasitics. The breakdown
(``signoff sim signoff/dousamp.toml noise --corner ff_hot``, in µV) showed
where the noise came from:

================  ===========  ============
Group             First OTA    Attempt 2
================  ===========  ============
input pair        66.8         57.8
NMOS sinks        171.6        128.2
top sources       77.2         63.0
cascodes          55.6         54.4
CMFB              6.7          6.8
flip-around       19.0         17.9
rest              0.1          0.1
OTA term          208.3        164.6
sampled term      124.7        130.2
total             242.8        209.8
================  ===========  ============

The NMOS sinks carry twice the input pair's current, and the kit's NMOS has a
thermal noise of about 2.3 (4kT gm) against 0.9 for its PMOS. The 64/1 input
pair ran in strong inversion (gm/Id 7.8 at ``ff_hot``), so its gm was less
than half that of the sinks. At a fixed hold time constant the OTA's noise
power goes as the fold-node noise current over the square of (feedback factor
x input gm). Each attempt therefore raised the input gm per unit of gate
capacitance, raised every OTA current by 1.6 and grew the output capacitor
with the gm. Higher sink overdrive was tried at block level and dropped,
because a fold node high enough for it took the gain over the output swing
below 66 dB at ``ss_hot``. An input pair at L=0.5 gave 183 µV at the same time
constant but only 63 to 64 dB of gain, even with ``vcmi`` raised to 0.45 V.

Attempt 1 took the input pair to 128/0.75 at 120 µA, the tail and top sources
to 24 and 12 units at L=0.75, the fixed sinks to 17 units of 6/3 (so that
their bias line still charges within precharge), the CMFB sinks to 6 units of
4/2 with two flying capacitors a side, the NMOS and PMOS cascodes wider, and
the output capacitor to 14 units (1.75 pF). Attempt 2 is attempt 1 with the
tail, top sources, their diode and the replica back at L=0.5. In attempt 1
their gate line was heavy enough that the top sources came up late after
power-down, the outputs fell to ``vss`` under a boosted ``phi2b``, and
``MFLYOUTN`` saw 2.47 V. Attempt 3 is attempt 2 with 16 output units (2 pF).

Each attempt was judged by one run on the schematic netlists,
``signoff sim signoff/dousamp.toml noise sfdr settle_high settle ota_dc loop
wake function stress -j 2 --samples 0 --out build/attempts/aN`` with N the
attempt, which runs each bench at every corner of its rows. Worst figures and
their corners:

==================  ==============  ==============  ==============  ==============
Row                 First OTA       Attempt 1       Attempt 2       Attempt 3
==================  ==============  ==============  ==============  ==============
noise, µV           242.8 ff_hot    210.7 ff_hot    209.8 ff_hot    202.9 ff_hot
sfdr, dB            75.05 ss_hot    85.73 ss_hot    88.31 ss_cold   80.92 ss_hot
power, mW           0.659 tt        0.969 tt        0.947 tt        0.947 tt
ota_gain, dB        66.67 ss_hot    67.12 ff_hot    66.79 ff_hot    66.79 ff_hot
pm, deg             82.2 ff_hot     81.4 ff_hot     80.9 ff_hot     81.7 ff_hot
pm_cm, deg          70.9 ss_cold    74.5 ss_cold    75.7 ss_cold    75.7 ss_cold
settle_low, mV      0.018 ss_hot    0.0082 ff_hot   0.0081 ff_hot   0.0138 ss_hot
settle_high, mV     0.954 ss_hot    0.217 ss_hot    0.229 ss_hot    0.519 ss_hot
function, mV        1.366 ss_hot    0.996 ss_hot    0.995 ss_hot    1.107 ss_hot
wake, ns            397.1           497.1 tt        397.1           397.1
stress_pair, V      2.070 ff_hot    2.465 ff_hot    2.070 ff_hot    2.070 ff_hot
stress_junction, V  0.255 ff_hot    0.203 ff_hot    0.231 ff_hot    0.231 ff_hot
==================  ==============  ==============  ==============  ==============

The first column comes from the whole run recorded in the README, except
``settle_high`` (``signoff sim signoff/dousamp.toml settle_high --corner
ss_hot``) and noise (``signoff sim signoff/dousamp.toml noise --corner
ff_hot``), run on the same sources. Attempt 1 missed ``stress_pair`` and the
``wake_400`` stretch figure (497.1 ns at ``tt`` and ``ss_hot``). Attempt 3
lowered the noise by 7 µV but doubled the end-of-hold error at 10 MS/s and
lost 7 dB of SFDR at ``ss_hot``. Attempt 2 is kept: 209.8 µV at ``ff_hot``,
within the 225 µV aimed at, with a ``settle_high`` error of 0.23 mV against
the 0.78 mV step of the 10-bit converter that follows. The mismatch rows ran
only in the whole run that follows the final change.

Sampler: SFDR lower on the extracted core
-----------------------------------------
With the drawn sampler in place of its schematic, and the first OTA, SFDR fell
from 89.8 to 83.5 dB at ``tt`` and from 75.05 to 69.4 dB at ``ss_hot``
(``signoff sim signoff/dousamp.toml sfdr --corner tt,ss_hot --samples 0``).
HD3 sets both, so the hold settles less far. The extraction adds about 20 fF
from each summing node to ``vss``, 20 fF between the summing nodes and 34 fF
between the input-side plates, which lower the feedback factor and load the
outputs. A first array routing gave 63 fF between the summing nodes; routing
the top-plate strips in channels between the columns brought it to 20 fF. The
OTA of the noise attempts settles faster, and the whole run on the extracted
core (``signoff run signoff/dousamp.toml``) gives 84.06 dB at ``ss_hot`` and
207.5 µV of noise at ``ff_hot``.

OTA: gain below 66 dB, fast and hot at 1.62 V
---------------------------------------------
``make crossings`` found the OTA's lowest gain over the output swing at
65.45 dB with fast transistors at 85 °C and 1.62 V, against the plan's 66 dB.
The gain is low over the whole swing there (67.2 dB at the centre). At a
1.1 V output the fold node sees 43 µS from the input pair and 23 µS from the
sinks, and the top sources at L = 0.5 give 32 µS, which sets about 1.6 MΩ of
output resistance. Block runs of ``ota_dc`` at that crossing, on copies of
the netlist:

==========================================================  ============
Change                                                      Lowest gain
==========================================================  ============
none                                                        65.38 dB
PMOS cascodes 480/1.5                                       66.13 dB
NMOS cascodes 200/2                                         65.51 dB
both cascodes                                               66.26 dB
both cascodes, input pair 145/0.85                          67.16 dB
NMOS cascodes, input pair 145/0.85                          66.34 dB
both cascodes, top sources, tail and their diode at L=0.6   66.44 dB
NMOS cascode diode 1.3 wide, to lower the fold nodes        65.62 dB
==========================================================  ============

The fourth change from the bottom was taken to a whole run (``signoff run
signoff/dousamp.toml -j 7``). It missed ``stress_pair`` (2.214 V at
``ff_hot``) and the ``wake_400`` stretch figure (697.1 ns at ``ss_cold``),
because the larger cascode gates load their bias lines, which then come up
late after power-down, as the heavier ``ibias_p1`` line did in the first noise
attempt. Its noise was 220.3 µV. It was not kept. The case stands as the own
row ``ota_gain_lowv`` in ``signoff/pending``. SFDR at that crossing is
87.7 dB on the extracted core (``signoff sim signoff/dousamp.toml sfdr
--corner ff_hot --at vdd=1.62 --samples 0``), so the shortfall does not show
at the output.

After the faster bias lines of the wake-up changes and with the OTA benches
fed as the bias block feeds the OTA, ``ota_dc`` gives 65.12 dB at that
crossing. Two more attempts were taken to whole-circuit runs (``signoff sim
signoff/dousamp.toml sfdr function settle settle_high wake startup pd stress
noise loop ota_dc switches clocks --corner tt,ss_cold,ss_hot,ff_hot --samples
0`` for the first, and ``settle_high wake stress`` at the same corners for
the second):

=========================================  ===========  ================================================
Change                                     Lowest gain  What else moved
=========================================  ===========  ================================================
input pair 154/0.9 (128/0.75 before)       66.31 dB     ``settle_high`` 0.81 mV at ``ss_hot`` (0.46 mV
                                                        before), above the converter's 0.78 mV step;
                                                        ``sfdr`` 76.1 dB at ``ss_hot``
PMOS cascodes 480/1.5, NMOS cascodes       66.01 dB     ``wake_precharge`` 220 mV at ``ss_cold``
200/2                                                   (124 mV without it), as the heavier cascode gate
                                                        lines come up late
=========================================  ===========  ================================================

A longer input pair loads the summing nodes and slows the hold, and longer
cascodes load bias lines that must come up within precharge, so each gain
step moves another figure past its limit. Neither was kept, and the row is
marked out of reach with these records.

Over-voltage with fast transistors at -40 °C
--------------------------------------------
The ``stress`` bench at the crossing of fast transistors, -40 °C and 1.98 V
(``signoff sim build/crossings/dousamp.toml stress --corner ff_cold``) gives
2.1227 V on the input switches' hold-release PMOS (``MIinp``), whose hold node
is kicked below ``vss``, and 0.334 V of forward bias on the OTA's NMOS sink
drain (``MSINKN``) at power-down. At ``ff_hot`` the same bench gives 2.074 V
and 0.259 V. The kicks grow at low temperature, where the switches are faster.

The junction case came from the falling outputs, which pull the OTA's folding
nodes below ``vss`` through the cascodes once the bias is off. NMOS clamps from
each folding node to ``vss``, gated by the power-down signal, now hold them,
and the same run gives 0.254 V.

The pair case comes from the power-down itself. The sequencer lowers
``enable`` just after a rising edge, so the gated clock cuts the track phase
short. While the runt ``phi1`` falls, the lower plate falls from the input
level to ``vss`` and couples through the hold device's gate overlap and the
routing into the hold node, which reaches -0.143 V before the release PMOS
(``MI``) pulls it up. The schematic gives 2.064 V at the same crossing, so the
extra coupling of the drawn routing makes the difference. Three attempts, each
with ``signoff sim signoff/dousamp.toml stress --corner ff_hot --samples 0
--at temp=-40`` on the extracted core:

==============================================================  ============
Change                                                          Pair voltage
==============================================================  ============
none                                                            2.1227 V
hold capacitor 3 by 3 µm (2 by 2 before)                        not drawn
hold capacitor 3 by 2 µm                                        2.1103 V
hold capacitor 3 by 2 µm, release PMOS 2 µm wide (1.5 before)   2.1099 V
==============================================================  ============

The 3 by 3 capacitor does not fit over the first row of the switch, where
KLayout and Magic report MIM spacing errors (capm.2b, capm.11) and LVS finds it
shorted to ``vdd``. It gave 2.064 V on the schematic, the same as 2 by 2, which
shows that the hold capacitor is not the lever. The last change is kept, with
2.074 V at ``ff_hot`` itself. Keeping the hold node above ``vss`` would need a
clock gate that lets a started track phase finish, which changes the clock
generator and every whole-circuit run. The case stands as the own row
``stress_pair_cold`` in ``signoff/pending`` with its best figure, 2.1099 V.

Over-voltage at -40 °C: hold kick, phase coupling and ``run_request``
---------------------------------------------------------------------
With ``run`` falling only while ``clk`` is low, ``signoff sim
signoff/dousamp.toml stress --corner ff_hot`` still gave 2.1246 V at -40 °C on
``MIinp`` and 2.0821 V at 85 °C on the clock generator's ``MPRUN1``. Three
separate kicks lay behind them, and each one hid the next.

The hold node of every switch went 0.08 to 0.145 V below ``vss`` at each
turn-off, the most at the stops from run. The complement phase rises before
the phase falls, so ``MX`` discharges the gate while ``MT`` still joins it to
the upper plate, and the lower plate falls by about 1 V in 0.15 ns. That edge
couples into the hold node through ``MH`` while ``MJ`` lets go and before
``MI`` turns on. Reordering the clock generator's drivers so that each phase
falls before its complement rises kept the hold node within 5 mV of ``vss``,
but it cut the time from one boosted gate falling through 1.2 V to the other
rising through it from 1.24 ns to 0.36 ns at -40 °C, so it was dropped. Each
switch now has a minimum-size NMOS diode (``MF``) from its complement phase
to its hold node. It conducts only while the complement is above the hold
node, which happens at turn-off, and holds the node up while the lower plate
falls. At turn-on the complement falls first, so the diode stays off. It sits
above ``MJ`` and takes the complement from the top gate contact of ``MX``.

With the hold node fixed, ``MIfap`` read 2.0857 V, because ``phi2`` rose
0.105 V above ``vdd`` at each of its turn-offs (``phi1`` 0.091 V). The
extracted sampler had 18.8 fF between ``phi2`` and ``phi2_n`` and 14.9 fF
between ``phi1`` and ``phi1_n``, mostly from the phase rails that run side by
side across the cell above the switches. The rising complement lifted its
phase while it also turned off that phase's pull-up. A ``vdd`` shield now lies
between each pair of phase rails, and the risers are ordered so that no phase
runs beside its own complement. No phase line now leaves the rails by more
than 30 mV, and the cell is 4.2 µm taller.

``run_request`` dipped to -0.108 V at -40 °C when ``precharge`` fell. The
node carries only two gates, and ``MN2`` pulls it down through its channel
charge and gate overlap before ``MP2`` turns on. A 3 by 3 µm capacitor now
loads it, and the dip is 26 mV.

The same command, before and after:

========================  ========  ========
Row                       Before    After
========================  ========  ========
``stress_pair``           2.0821 V  2.0738 V
``stress_junction``       0.2582 V  0.2511 V
``stress_pair_cold``      2.1246 V  2.0887 V
``stress_junction_cold``  0.2538 V  0.2531 V
========================  ========  ========

Both pair figures that remain come from the OTA's precharge hold inverter
(``MPCHN3``). Its output ``hold`` drives only the gate of ``MCMTIE``, and the
fast rise of ``hold_n`` when ``precharge`` falls lifts it 0.109 V above
``vdd`` at -40 °C before it falls. Every other device stays within 2.07 V at
85 °C and 2.062 V at -40 °C. A 3 by 3 µm capacitor from ``hold`` to ``vss``,
tried in a copy of the generated deck at -40 °C, brought the pair figure to
2.061 V.

That capacitor (``CHOLD``) is now in the OTA. The same run then read 2.0813 V
at -40 °C on the output reset ``MRESET``. One cycle after ``enable`` rises the
second ``phi1b`` pulse reaches 2.38 V while both outputs are still near 0.3 V
on their way up. ``CF1``, the divider capacitor of the ``phi1b`` booster, is
now 8.3 µm square instead of 8 µm, which lowers every ``phi1b`` pulse by
about 1%. ``signoff sim signoff/dousamp.toml stress --corner ff_hot
--samples 0`` gives 2.0638 V at 85 °C and 2.0628 V at -40 °C, with
``stress_junction`` 0.2512 V and 0.2529 V, and the clock rows read as before.

The clock rows and ``switch_input`` on the drawn core read as before, and the
held error of ``function`` moves by less than 2 µV at every corner. SFDR at
``tt`` reads 97.2 dB against 98.1 dB before. With ``reltol`` at 1e-5 in a copy
of the deck it reads 98.5 dB now and 98.6 dB before, and 93.7 dB in both when
the sine starts 40° later, so in either version the figure moves by 5 dB with
the input's phase. ``sfdr_mismatch`` reads 92.2 dB at its worst sample against
97.2 dB before. The added devices change the mismatch draws, so the samples
are not the same circuits, and that sample still reads 92.7 dB at ``reltol``
1e-5.

Sequencer: precharge counts from the wake runs
----------------------------------------------
The precharge count was first set from the bench, which held precharge for
three cycles, so ``wake`` measured the bench rather than the circuit. The
counts now come from ``make wake-counts``, which runs ``wake_counts`` (10 MS/s)
and ``wake_counts_low`` (2.5 MS/s) with one to four cycles of precharge at
``ss_cold``, ``ss_hot`` and ``ff_hot`` on the extracted core. Each run releases
power-down just after a rising edge and prints the time from the release to
the first sample that stays within 1 mV of its steady value, and the output
common mode at the first sample after precharge against its steady value.
The table gives both, from the runs on the tree with four switched CMFB units
(wake-up, common mode settled at ready, below).

=========  ======  ===================  ===================  ===================
Range      Cycles  ``ss_cold``          ``ss_hot``           ``ff_hot``
=========  ======  ===================  ===================  ===================
10 MS/s    1       outputs not up       outputs not up       outputs not up
10 MS/s    2       297.1 ns, 26.18 mV   297.1 ns, 6.35 mV    297.1 ns, 4.28 mV
10 MS/s    3       397.1 ns, 11.24 mV   397.1 ns, 2.43 mV    397.1 ns, 8.63 mV
10 MS/s    4       497.1 ns, 1.71 mV    497.1 ns, 1.82 mV    497.1 ns, 8.78 mV
2.5 MS/s   1       797.1 ns, 32.05 mV   797.1 ns, 47.67 mV   797.1 ns, 144.12 mV
2.5 MS/s   2       1197.1 ns, 0.61 mV   1197.1 ns, 6.91 mV   1197.1 ns, 2.67 mV
2.5 MS/s   3       1597.1 ns, 0.65 mV   1597.1 ns, 6.96 mV   1597.1 ns, 2.69 mV
2.5 MS/s   4       1997.1 ns, 0.65 mV   1997.1 ns, 6.95 mV   1997.1 ns, 2.69 mV
=========  ======  ===================  ===================  ===================

With one cycle on the full bias the outputs never come within 100 mV of
``vcm`` before precharge ends, and the run stops there. From two cycles on,
the first sample after precharge is settled on both ranges. The sequencer
holds precharge for three cycles at 10 MS/s, one above the shortest, which
puts ``wake`` at 397.1 ns and meets the ``wake_400`` stretch figure. At
2.5 MS/s it keeps the three cycles chosen on the earlier tree, though one
would settle the differential output there.

The common mode at the end of precharge is off by up to 11 mV at 10 MS/s and
7 mV at 2.5 MS/s. A longer precharge does not bring it in, since the replica
level differs from the one that the loop settles to in run. It falls by about
half each cycle of run, so the sequencer raises ``ready`` five cycles after
precharge falls at 10 MS/s and three at 2.5 MS/s, at the 8th and 6th edge
after the fall of ``sleep``. At 2.5 MS/s three cycles leave at most 0.53 mV
(``ss_hot``) and two leave 1.33 mV. At 10 MS/s the co-simulated ``wake``
gives 0.74 mV at ``ss_hot`` after four cycles and 0.38 mV after five.
``enable`` rises with the fall of ``sleep``, so the co-simulated ``wake``
gives the bench's time. Earlier trees gave 397.1 ns
for up to three cycles at 10 MS/s, because the first samples after a short
precharge were still moving.

Sequencer: routing and power-down current
-----------------------------------------
``make flow`` takes the sequencer through the stock OpenROAD flow for
``sky130hd`` (``flow/sequencer.tcl``) into ``build/flow/run``, and
``flow/spice.tcl`` then writes the routed netlist with the kit's cell netlists
to ``build/flow/sequencer.spice``. The ``flow`` bench runs the same script
again in its own folder and prints the figures of the ``logic_setup``,
``logic_hold`` and ``logic_route`` rows. The flow repairs and times the slow
(``ss_100C_1v60``) and fast (``ff_n40C_1v95``) libraries with a 5 % derate,
on the final extraction. The clock is 100 ns, the rate of the 10 MS/s range,
and the outputs must settle within 10 ns of the rising edge, as the clock
generator expects them to change just after it. ``rst_n`` is asynchronous, so
it is held to 10 ns from the port instead of a recovery check.

The clock tree is built below the gate only, because ``clk`` keeps running in
power-down and every buffer on it would add to the sleep current. ``clk``
drives just the gate's latch and AND gate.

===================  ========  =====================================
Figure               Value     Where
===================  ========  =====================================
``setup_slack_ns``   7.521     slow library, ``precharge`` output
``hold_slack_ns``    0.162     fast library, the clock gate's check
``violations``       0         routing and antenna
===================  ========  =====================================

The die is 60 by 60 µm and holds 65 cells besides fill and taps, 12 of them
registers and one the gate's latch. The flow takes about 130 s on one thread.

The ``pd`` bench places the routed sequencer on ``vdd`` with ``sleep`` high,
``rst_n`` released after 50 ns and ``clk`` running, and its ``enable`` and
``precharge`` drive the core. At ``ff_hot``
(``signoff sim signoff/dousamp.toml pd --corner ff_hot``) ``pd.idd_ua`` is
0.336 µA against 0.183 µA without the sequencer, so the sequencer draws
0.153 µA, within the 0.3 µA that the plan gives it. Over the measured
microsecond ``enable``, ``precharge``, ``ready``, the gate's latch and the gated
clock stay within 1.2 mV of ``vss``, and the registered power-down state stays
high.

The kit's cell netlists carry no junction areas, and ``signoff`` simulates its
own copies of the kit's cells, so the cells' junction leakage is left out. The
same deck run outside ``signoff``, with each transistor given the junction area
and perimeter of one finger (0.29 µm of diffusion on each side), read
0.349 µA, which is 13 nA more.

Records: started while the common mode settled
----------------------------------------------
The ``sfdr`` record started eight cycles after the release, while the output
common mode was still settling, so the tone's amplitude differed between the
record's two halves and the skirt beside the tone moved the third harmonic
with the input's phase. The deck was run to 12.52 µs at every corner
(``signoff sim signoff/dousamp.toml sfdr --corner tt,ss_cold,ss_hot,ff_hot
--samples 0``) and the common mode read before each rise. Its steady part is
not flat, since the even-order error of the sampled sine moves it in bin 2 by
±0.3 mV at ``tt`` and ±1.3 mV at ``ss_cold``. Against the mean and even bins
of the last 64 reads, the common mode stays within 0.1 mV from the 9th read
after the release at ``tt``, ``ss_hot`` and ``ff_hot`` and from the 12th at
``ss_cold``.

Every judged record now starts at the 24th read after the release (``sfdr``,
``sfdr_fine``, ``function`` and the model's own records), and the hold-step
runs of the model put their first level in the 24th track phase on the high
range and the 16th on the low range. The row ``sfdr_settled`` holds the
drift of the common mode over the record within 0.1 mV at every corner.

===========  ===================  ===================
Corner       SFDR, first read 8   SFDR, first read 24
===========  ===================  ===================
``tt``       98.10 dB             93.33 dB
``ss_cold``  86.23 dB             85.75 dB
``ss_hot``   84.09 dB             79.61 dB
``ff_hot``   89.41 dB             88.88 dB
===========  ===================  ===================

The figures at the 8th read come from the 12.52 µs runs, read with
``measure/held.tcl``. Those at the 24th come from the same runs at ``ss_hot``
and ``ff_hot``, and from the committed 9.32 µs deck at ``tt`` and
``ss_cold``. All were made before the last changes to precharge. A settled
record gives a lower SFDR at ``tt`` and ``ss_hot``, since the skirt of the
unsettled one partly cancelled the third harmonic.

Model: first track phase after precharge skipped
------------------------------------------------
The sequencer bench first reported 16 failures, all of the held output at the
rise of ``ready``. The model started a track phase only at a rising ``clk``
edge with ``precharge`` already low. The sequencer lowers ``precharge`` just
after that edge, so the model skipped the track phase in which it falls,
which the clock generator does run (in the co-simulated ``wake``,
``precharge`` falls at 611 ns and the first settled sample is read at
709 ns). The model now starts tracking when ``precharge`` falls while ``clk``
is high, and the bench gives no failure.

Model: fits in integer arithmetic
---------------------------------
The polynomial fit of the end-of-hold error divided in integers when the
levels were whole numbers, and a test with whole-number levels caught it. The
fit now works in floating point throughout.

Wake-up: outputs pulled off ``vcm`` while the bias comes up
-----------------------------------------------------------
With the holds of the precharge in place, ``wake`` still gave a precharge
excursion of 310, 351, 307 and 176 mV at ``tt``, ``ss_cold``, ``ss_hot`` and
``ff_hot``, against the 100 mV that the precharge should hold. The waveforms at
``tt`` showed three causes. The PMOS cascode line was parked at ``vdd``, and
only its 40 µA sink pulled it down, so the cascodes blocked the top current
until about 350 ns while the sinks pulled both outputs to 0.6 V. The NMOS
cascode line was parked at ``vss`` and charged by 10 µA into about 3.8 pF.
The top-source line and the sink line each took some 150 ns to move, because
the bias's own ``vp`` line carried 5 µA into about 1.5 pF, which held back
every line behind it by about 100 ns.

The PMOS cascode line is now parked low and the NMOS cascode line high, each
with a switch that cuts its diode in power-down, so both lines start on their
own side of the final level and the diodes pull them in. The pull-ups on the
PMOS cascode sources went with the old parking, since the cascode gate no
longer rises at power-down. Parked at the rails themselves, the lines
overstressed their diodes. ``stress`` at ``ff_hot`` gave 2.176 V on the NMOS
cascode diode ``MNCBIAS``, whose gate and drain sat at ``vdd`` while its source
switch pulled the source to ``vss``. Each line is therefore parked a threshold
from its rail, through an NMOS follower from ``vdd`` and a PMOS follower to
``vss``.

The ``vp`` branch of the bias runs at 20 µA, the cascode gate branches at 5 µA,
the top-source line at 20 µA into two OTA diodes and the sink line at 40 µA
into four, which takes about 80 µA more from the supply (``sfdr`` at ``tt``
gives 1.118 mW against the 1.2 mW limit). The sink line must rise ahead of the
top-source line. When the top-source line led (30 µA into three diodes, at
``ss_cold``), the tail current lifted the folding nodes to 1.5 V, and their
fall then kicked the NMOS cascode line down and the outputs up to 1.3 V.

Parking the NMOS cascode line high joins the outputs to the folding nodes and
the tail from the start of precharge, so the first, unboosted tie pulses
charge more capacitance from the ``vcm`` pin, and the pin dips by more than
before (``vcm_excursion_mv`` below).

Wake-up: common-mode step at release
------------------------------------
At release the output common mode stepped by about -34 mV at ``tt`` and
recovered by a factor of about 0.55 a cycle, so the first sample after
``ready`` was 18.9 mV from its final value. The precharge holds the control
node at ``cmref``, but in run the loop settles the control node to a level
about 10 mV lower, set by the top sources, which run below their rating. The
control node's own gate capacitance, several times the sense and switched
capacitors, then takes its charge for that step from the sense capacitors, so
the outputs move by about 3.6 times the step. The replica sink ``MREFN`` is
now 10% wider, which brings ``cmref`` within a few mV of the level in run at
the four corners and the run's common mode near ``vcm``.

A replica cannot close the rest. The level that the loop settles to in run is
4 to 7 mV above the one a DC run of the OTA gives at the same bias (the same
DC run with the outputs at 0.9 V and the inputs at ``vcmi``), and that offset
differs between corners, so no fixed size puts ``cmref`` within the 0.5 mV
that a 1 mV error at ``ready`` would need. Closing it needs a precharge in
which the switched-capacitor loop itself settles the control node, with a
larger switched capacitor while precharge is high, or more cycles between the
end of precharge and ``ready``.

``signoff sim signoff/dousamp.toml wake --corner C --samples 0`` for each
corner, on the extracted sampler and the schematic of the other leaves. The
figures before the change at ``ss_hot`` and ``ff_hot`` come from the same
bench on the tree before it, with fewer digits:

===========================  =========  ===========  ==========  ==========
Figure                       ``tt``     ``ss_cold``  ``ss_hot``  ``ff_hot``
===========================  =========  ===========  ==========  ==========
excursion before, mV         310.17     351.15       307         176
excursion after, mV          121.26     124.09       98.77       99.16
``vcm`` pin before, mV       296.51     325.52       275         355
``vcm`` pin after, mV        442.44     355.06       351.62      365.13
ready error before, mV       -18.931    -27.373      -12.4       -20.3
ready error after, mV        -5.647     -4.330       1.857       -3.340
===========================  =========  ===========  ==========  ==========

The wake time stays at 497.1 ns at every corner, since the sequencer's
counts are unchanged. The excursion is still above 100 mV at ``tt`` and
``ss_cold``. With the lines parked at the rails it was 94.41 mV at ``tt`` and
263.22 mV at ``ss_cold``, so the threshold parking trades the two corners.
The outputs now rise above ``vcm`` while the PMOS cascode line falls to its
level through its 40 µA sink and the sink line is a few percent short of its
level.

``pd`` at ``ff_hot`` gives 0.595 µA, within the 2 µA limit but above the
0.336 µA recorded for the sequencer above. The tree before this change was
not rerun, so how much of the rise comes from the parking followers and diode
switches is not known.

Wake-up: common mode settled at ready
-------------------------------------
After the replica change above, the common mode at the first sample after
``ready`` was still -5.6, -4.3, +1.9 and -3.3 mV from its steady value at
``tt``, ``ss_cold``, ``ss_hot`` and ``ff_hot``, and the precharge excursion
was 120 mV at ``tt`` and 123 mV at ``ss_cold``. The sampling capacitors'
top plates sit at ``vcmi`` through precharge, so the first track phase after
release kicks ``vcmi`` from 0.34 V to about 0.6 V. The ``vcmi`` line took
5 µA into 70 kΩ with 0.8 pF of decoupling, so it recovered over several
cycles, and the OTA's input common mode and then its output common mode
followed it.

``vcmi`` now takes 20 µA, from eight mirror units, into 17.5 kΩ, and the CMFB
has four switched units a side in place of two, with their switches twice as
wide to keep the time constant. The common mode then falls by about half
each cycle after release, which is not enough for 1 mV at the first sample
after precharge, so ``ready`` now waits some cycles more (sequencer counts,
above). The differential output settles well before that.

The eight mirror units couple the rise of their gate line at power-down into
their common drain, which floated and was kicked 85 mV above ``vdd`` at -40 °C.
``stress`` then gave 2.106 V across the ``vcmi`` cascode. A pull-down on the
drain moved the case to wake-up, where the falling gate line kicked it below
``vss`` (2.114 V on a mirror unit). A PMOS switch now holds the drain at
``vdd`` in power-down, and ``stress`` at ``ff_hot`` gives 2.0637 V, and
2.0694 V at -40 °C. ``pd`` at ``ff_hot`` then gives 0.772 µA, against
0.610 µA with the pull-down, within the 2 µA limit. Which device leaks the
difference was not traced.

The switched units load each output at the start of hold, which costs SFDR
at ``ss_cold``, where the OTA is slowest. One wake run at each corner
(``signoff sim signoff/dousamp.toml wake --corner C``) and one ``sfdr`` run at
``ss_cold`` (``signoff sim signoff/dousamp.toml sfdr --corner ss_cold
--samples 0``), with four cycles of precharge and ``ready`` four cycles after
it:

==================================  ==========  ==============================  ==============================
Switched units a side, width        ``sfdr``    Precharge excursion, mV         Common mode at ready, mV
                                    ss_cold     tt / ss_cold / ss_hot / ff_hot  tt / ss_cold / ss_hot / ff_hot
==================================  ==========  ==============================  ==============================
2, 0.42 µm (as before)              88.57 dB    123.7 / 110.6 / 95.8 / 111.6    0.64 / 1.18 / 2.23 / 0.78
3, 0.63 µm                          82.87 dB    105.6 / 99.5 / 94.0 / 99.7      0.47 / 0.73 / 1.16 / 0.50
4, 0.42 µm                          72.18 dB    not rerun                       not rerun
4, 0.84 µm (kept)                   76.58 dB    93.9 / 99.3 / 93.6 / 90.6       0.36 / 0.53 / 0.71 / 0.35
==================================  ==========  ==============================  ==============================

Four units are the fewest that meet both wake-up rows at every corner. They
leave 14.6 dB of SFDR margin at ``ss_cold``, against 26.8 dB before the
change (88.85 dB), and raise ``settle_high`` at ``ss_hot``
from 0.46 mV to 0.61 mV. The excursion at ``ss_cold`` is within 0.7 mV of its
limit, and at that corner it follows the ``vcm`` pin, which the ties' current
pulls up by some 40 mV through the bench's 1 kΩ source. With the final
counts, three cycles of precharge and ``ready`` five cycles after it, ``wake``
gives 397.1 ns at every corner and a common mode at ``ready`` within 0.19,
0.32, 0.38 and 0.17 mV at ``tt``, ``ss_cold``, ``ss_hot`` and ``ff_hot``.

OTA benches: bias lines fed with one unit
-----------------------------------------
When the OTA's sink line took two diode units and then four, and its
top-source line two, ``ota_dc`` and ``ota_hold`` still fed each line with one
10 µA unit, so the sinks and sources ran at a half or a quarter of their
current in those benches. ``ota_dc`` then read 63.38 dB at ``ss_hot`` and
63.51 dB at ``ff_hot`` against the own row's 66 dB, while the whole circuit,
fed by the bias block, was not affected. Both benches now feed the top-source
line with two units and the sink line with four, as the bias block does, and
``signoff sim signoff/dousamp.toml ota_dc --corner tt,ss_hot,ff_hot
--samples 0`` gives 70.27, 66.35 and 66.90 dB, and 65.12 dB at ``ff_hot``
with 1.62 V.

Model: common mode settled at release
-------------------------------------
Once precharge held the outputs, the ``model`` bench failed on the 2.5 MS/s
hold-step run with "the common mode settles within 1 reads, too few to
fit". Its common mode first stepped up by 2.8 mV, stood still for a read and
only then decayed, while the fit took the sign of its first step and stopped
at the first step under 0.2 mV. The fit now starts at the first read after
which three or more steps keep one sign above 0.2 mV, and a common mode that
never steps that far is taken as settled, with a ratio of zero. The model
still matches the first read exactly, so only the shape of the first few
cycles after release is approximate, and every record starts long after
them.

Bias layout: MIM plates too close to other metal 3
--------------------------------------------------
The first bias layout failed DRC on every capacitor. Magic reported 110 places
under 1.34 µm from a MIM plate to unrelated metal 3 (``capm.11``), and KLayout
one place under 1.2 µm from a bottom plate to metal 3 (``capm.2b_a``). The
capacitors stood 0.85 µm above the top m3 track of their channel and 1.2 µm
from each other. ``layout/bias.tcl`` now leaves 1.6 µm between the channel and
the capacitors and 1.5 µm between neighbouring capacitors, and both decks find
no error.

Bias layout: ``vcmi`` 16% high from a segmented resistor
--------------------------------------------------------
The ``vcmi`` resistor was first drawn as four separate kit resistors of
4.375 µm in series, joined in m2 at alternate ends. LVS matched, since series
resistors are merged, but ``biasrun`` on the extracted leaf gave ``vcmi`` of
0.409 V at ``tt`` against 0.353 V on the schematic, and 0.456 V at ``ss_hot``,
above the 0.42 V end of the 0.35 V ± 20% range. The kit's ``res_high_po_0p35``
model adds an end resistance of about 590 Ω to every device, so four devices
carry three more than the schematic's one. Segments shortened to 3.65 µm gave
the schematic's ``vcmi`` within 0.5%, but LVS then failed, because it compares
the resistor's length (14.6 µm against 17.5 µm).

The resistor is now one device from the kit's generator, four segments in a
poly snake (``nx 4``, ``snake 1``), with one pair of contact heads as in the
schematic. The generator's ``l`` is 5.32 µm a segment, which Magic extracts as
a 17.51 µm body because the heads and bends are not counted. LVS matches, and
``vcmi`` on the extracted leaf is within 0.1% of the schematic at every corner
(0.354, 0.358, 0.396 and 0.336 V at ``tt``, ``ss_cold``, ``ss_hot`` and
``ff_hot``). The generator draws no metal on the heads of a snake, so the
script adds the contacts and m1 itself. If you change the segments, rerun
``biasrun`` as well as LVS.

Bias layout: dummies
--------------------
Each interdigitated mirror row has a dummy unit at each end, with its gate,
drain, source and body all on the row's rail (``vss`` for the NMOS units, ``vdd``
for the PMOS units). The kit's netgen setup merges parallel devices (widths
added, lengths critical) but has no rule for dummies. They are dropped as
shorted devices before the comparison, which then matches 94 devices and 10
ports.

Bias layout: narrower tracks rejected
-------------------------------------
The extracted leaf settles more slowly than its schematic in ``biasrun``
(``settle_ns`` 157 against 113 ns at ``tt``, 188 against 143 ns at
``ss_hot``). Removing the extracted wiring capacitance from the ``tt`` deck
gives 112.6 ns, and no single line accounts for more than about 11 ns of the
difference (``vp`` and ``vnc`` the most). Metal 3 tracks narrowed from 0.5 to
0.3 µm gained only 3 ns and left notches under 0.3 µm beside the 0.5 µm via
pads (``met3.2``), so the tracks stay 0.5 µm wide. At ``ss_cold`` the
schematic and the extracted leaf settle in 491 and 485 ns, above the 250 ns
that the plan gives the bias.

OTA layout: script error on the top-source row
----------------------------------------------
The first ``make layout`` of the OTA stopped with ``can't read
"device(MTOPP1)": no such element in array``. The row was built with the
procedure that places numbered units, while the top-source units are lettered
(``MTOPPa`` to ``MTOPPf``). The row is now written out by name, which also
places ``MP2BIAS`` and ``MNCSOURCE`` on the axis between its two halves.

OTA layout: minimum metal 1 area on the short gates
---------------------------------------------------
KLayout reported 25 errors of ``m1.6`` and Magic 75 marks of ``met1.6``. The
25 devices with 0.15 µm gates each have a north gate pad of 0.29 by 0.23 µm
from the kit's generator (0.067 µm², against 0.083 µm²) that nothing else
covers, while the south pads lie under the gate's via1 pad. The script now
paints 0.40 by 0.26 µm of metal 1 over the north pad of every device shorter
than 0.5 µm, 0.145 µm from the strips, and both decks find no error.

Clock generator layout: device table read as a list
---------------------------------------------------
The device table of ``layout/clockgen.tcl`` was first one ``array set`` with a
comment line above each group of devices. Inside the braces those lines are
list elements, so the table was shifted and Magic stopped with ``can't read
"device(MP1)": no such element in array``. The table is now one ``array set``
for each group, with its label outside the braces.

Clock generator layout: DRC on the 0.15 µm devices
--------------------------------------------------
The shared via procedure draws an m1 pad 0.32 µm wide, which fits the strips
of the longer devices in the sampler and the bias. At 0.15 µm the finger pitch
is 0.44 µm, so the pads on the source and drain strips were 0.12 µm apart
(``m1.2``, ``met1.2``). These strips now take a via1 whose pads are 0.26 µm
wide. The unused north gate pad of each 0.15 µm device was under the minimum
m1 area (``m1.6``, ``met1.6``) and is widened to 0.40 by 0.23 µm. Tracks
narrowed from 0.5 to 0.3 µm left notches beside their 0.5 µm via pads
(``m3.2``, ``met3.2``), so the tracks stay 0.5 µm wide.

Clock generator layout: LVS on the multi-finger plate drivers
-------------------------------------------------------------
At 0.15 µm the kit's generator puts the gate contacts of neighbouring fingers
on opposite sides of the diffusion, so the gate bar on the south side missed
every second finger of ``MP22``, ``MN22``, ``MP28``, ``MN28`` and ``MP60``, and
netgen found devices with floating gates. Multi-finger devices shorter than
0.5 µm are now drawn as single fingers in parallel, which netgen merges.

Clock generator layout: slower phases on the extracted leaf
-----------------------------------------------------------
No row failed, but the first arrangement put about 50 fF on ``clk_b`` and
90 fF on ``d2``, and ``clocks`` on the extracted leaf gave 4.98 ns from ``clk``
to the phases at ``tt``, against 1.88 ns on the schematic. The devices now
stand gate by gate, the gates that drive other rows sit next to the spines,
and the clock path takes the inner spines, which gives 4.01 ns. The channel
routing still roughly doubles the schematic's delay, and the extra load slows
``phi1`` more than ``phi1e``, so the lead grows from 0.361 to 0.593 ns at
``ff_hot``. The whole circuit does not simulate this extraction yet.

Whole circuit on four drawn leaves: first run
---------------------------------------------
With a layout key for the bias, the OTA and the clock generator as well as the
sampler, ``signoff run signoff/dousamp.toml`` (on a copy of the configuration,
nothing else running on the 8 cores) took 2272 s for its rows, against 803 s
with three leaves as schematics, and missed three rows that the schematics
meet. The faults were not run.

=======================  =====================  =====================
Row                      Three schematics       Four extractions
=======================  =====================  =====================
``sfdr``                 76.58 dB, ss_cold      69.51 dB, ss_hot
``settle_high``          0.609 mV, ss_hot       1.940 mV
``function``             1.165 mV, ss_hot       2.274 mV, ss_hot
``power``                1.143 mW               1.172 mW
``wake_precharge``       99.34 mV, ss_cold      329.8 mV, ss_cold
``wake_ready_cm``        0.375 mV, ss_hot       0.906 mV, ss_cold
``stress_pair``          2.064 V                2.222 V
``stress_pair_cold``     2.069 V                2.194 V
``noise``                206.7 µV               199.9 µV
``pm_cm``                70.7°                  78.4°
=======================  =====================  =====================

Both stress rows peak on a device of the extracted clock generator
(``xclock.x198``). The extracted clock generator takes 4.01 ns from ``clk`` to
its phases at ``tt``, against 1.88 ns on the schematic, and the extracted OTA
carries 3.7 pF of wiring, so the hold settles less far and the phases move
against the sampler's. The causes of each miss were not traced further, and
the configuration keeps the three leaves as schematics until they are.
