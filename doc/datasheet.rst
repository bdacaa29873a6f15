Dousamp datasheet
=================

Dousamp is a differential bootstrapped track-and-hold for the diagnostics ADC
of a burst-mode optical receiver, on SKY130 with 1.8 V devices only. It samples
a 0.8 Vpp differential input at 10 MS/s, or at 2.5 MS/s on a quarter of its
bias, and holds each sample on a flip-around capacitor pair for the ADC that
follows. Between bursts it powers down to leakage, and a synthesised wake-up
sequencer brings it back. Every figure is untrimmed.

Design
------

Each input drives a bootstrapped NMOS switch, whose own capacitor holds its
gate-source voltage near ``vdd`` over the whole input range, into the
input-side plate of a 1 pF MIM capacitor (16 unit capacitors in a
common-centroid array). In track (``clk`` high) bottom-plate switches hold the
other plate at ``vcmi``, about 0.35 V, and the fall of the early phase
``phi1e`` is the sampling instant. In hold, bootstrapped flip-around switches
join each input-side plate to the output of the same sign, so ``outp - outn``
equals the sampled ``inp - inn``. A fully differential folded-cascode OTA with
a PMOS input pair and switched-capacitor common-mode feedback drives the
outputs, each loaded with 0.5 pF.

A cascode-mirror bias generator fed by ``iref`` sets every current and scales
the OTA and CMFB currents to a quarter on the low range. The clock generator
gates ``clk``, makes the non-overlapping phases and the early ``phi1e``, and
boosts the phases of the output reset, CMFB and ``vcm`` tie switches to about
``vcm`` + 0.9 ``vdd``, since no plain switch conducts near 0.9 V at the slow
and cold corner.

::

    sleep range rst_n clk
      |     |     |    |
    +-------------------+ enable, precharge
    | sequencer         |-------------------------+      ready
    | (SystemVerilog)   |-------------------------|------->
    +-------------------+                         |
     vcm  iref  range                             v        clk
      |     |     |                     +-------------------+
      |   +------------------+          | clockgen          |
      |   | bias             |--------->| gate, non-overlap,|
      |   | x1 or x1/4, vcmi |          | early phi1e, boost|
      |   +------------------+          +-------------------+
      |        | bias currents, vcmi        | phases
      v        v                            v
         +---------------------+ sump/sumn +------------------+
    inp -| sampler (drawn)     |---------->| ota              |--> outp
    inn -| bootstrapped input  |<----------| folded cascode,  |--> outn
         | and flip-around     | outp/outn | SC-CMFB          |
         | switches, 2 x 1 pF  |           |                  |
         +---------------------+           +------------------+

Every leaf is drawn in Magic by a script under ``layout/``, and each passes
KLayout's and Magic's DRC and matches its schematic in LVS on its own
(``signoff/sampler.toml``, ``signoff/bias.toml``, ``signoff/ota.toml``,
``signoff/clockgen.toml``). Every whole-circuit figure below is simulated on
the sampler's extraction, with the bias, the clock generator and the OTA from
their schematics and estimated wire loads. The sizes and the own rows below
come from the CI run of the results table (``make check`` on a clean clone),
worst over the four corners.

==================  ==================  =========================================
Leaf                Size                Own row on the extracted leaf
==================  ==================  =========================================
sampler             198.0 by 108.7 µm   ``switch_input`` 97.1 Ω at ``ss_hot``
bias                140.9 by 127.7 µm   ``sink_line`` 36.2 µA at ``ss_cold``
OTA                 227.5 by 258.8 µm   ``ota_gain`` 66.50 dB at ``ss_hot``
clock generator     136.7 by 319.9 µm   ``clock_lead`` 0.593 ns at ``ff_hot``
==================  ==================  =========================================

.. image:: sampler_layout.png
   :alt: Sampler layout, 198.0 by 108.7 um

.. image:: bias_layout.png
   :alt: Bias layout, 140.9 by 127.7 um

.. image:: ota_layout.png
   :alt: OTA layout, 227.5 by 258.8 um

.. image:: clockgen_layout.png
   :alt: Clock generator layout, 136.7 by 319.9 um

Ports
-----

Track-and-hold ``dousamp`` (``spice/dousamp.spice``):

=============  =========  ============================================================================
Port           Direction  Function
=============  =========  ============================================================================
``vdd``        supply     1.62 to 1.98 V
``vss``        supply     ground
``inp``        input      positive input, 0.8 Vpp differential around ``vcm``, from 100 Ω
``inn``        input      negative input
``outp``       output     held positive output, 0.5 pF load
``outn``       output     held negative output, 0.5 pF load
``vcm``        input      0.9 V common-mode reference from the ADC
``iref``       input      10 µA sunk into the pin in every state
``clk``        input      sampling clock, high is track
``enable``     input      1 runs the bias, from the sequencer
``precharge``  input      1 holds the common-mode loop in precharge, from the sequencer
``range``      input      0 is the 10 MS/s range on full bias, 1 the 2.5 MS/s range on a quarter of it
=============  =========  ============================================================================

Wake-up sequencer ``sequencer`` (``rtl/sequencer.sv``):

=============  =========  =====================================================
Port           Direction  Function
=============  =========  =====================================================
``clk``        input      the sampling clock
``rst_n``      input      asynchronous reset, active low
``sleep``      input      1 requests power-down, synchronous to ``clk``
``range``      input      as on ``dousamp``, synchronous to ``clk``
``enable``     output     to ``dousamp``
``precharge``  output     to ``dousamp``
``ready``      output     1 once the first settled sample has been held
=============  =========  =====================================================

Modes
-----

======  =========  ==========================================================
enable  precharge  Mode
======  =========  ==========================================================
0       any        Power-down. The bias is off, ``clk`` is gated, the outputs
                   are pulled to ``vss``.
1       1          Precharge. The bias runs and the outputs are tied to
                   ``vcm`` while the common-mode loop charges. No sample is
                   taken.
1       0          Run. The first track phase starts at the next rising
                   ``clk`` edge.
======  =========  ==========================================================

You control the modes through the sequencer. While ``sleep`` is high, at reset
too, it holds power-down with ``precharge`` high and clears its counters. In
power-down it gates its own clock, so it draws only leakage. ``enable`` rises
as soon as ``sleep`` falls, without waiting for an edge. The sequencer then
lowers ``precharge`` after a count that depends on ``range``, and raises
``ready`` once the output common mode has settled, five cycles later at
10 MS/s and three at 2.5 MS/s. A change of ``range`` while running starts the
precharge over. ``precharge`` and ``ready`` change just after a rising
``clk`` edge, as the clock generator expects, and the clock generator lets a
fall of ``enable`` or of run act only while ``clk`` is low, so a started
track phase always finishes.

==========  ==========  ==================  ================  ===========
Range       Clock       ``enable`` rises    ``precharge``     ``ready``
                                            falls             rises
==========  ==========  ==================  ================  ===========
0           10 MHz      with ``sleep``      3rd edge          8th edge
1           2.5 MHz     with ``sleep``      3rd edge          6th edge
==========  ==========  ==================  ================  ===========

The edges are rising ``clk`` edges after the fall of ``sleep``. In the
co-simulated ``wake`` run at 10 MS/s (``signoff sim signoff/dousamp.toml wake
--corner tt``) ``sleep`` falls at 112.1 ns, just after an edge, ``enable``
rises with it, ``precharge`` falls at 411.1 ns and ``ready`` rises at
911.1 ns. The differential output is settled within 1 mV from the first
sample after precharge (``wake``, 397.1 ns after the fall of ``sleep``), and
the common mode within 1 mV from the first sample after ``ready``. The
precharge count at 10 MS/s is one cycle above the shortest precharge whose
first sample settled within 1 mV at ``ss_cold``, ``ss_hot`` and ``ff_hot`` in
the wake-count runs (``make wake-counts``, recorded in the design notes). The
count to ``ready`` is the fewest cycles after which the common mode lies
within 1 mV of its steady value at those corners, and one cycle more at
10 MS/s, where four cycles left 0.74 mV at ``ss_hot``.

In precharge the OTA's outputs are tied to ``vcm`` in both clock phases and
its CMFB control node to a replica of its balanced level, while the bias
comes up. ``wake`` prints how far either output strays from ``vcm`` once
both are up (``precharge_excursion_mv``) and how far the output common mode
at the first sample after ``ready`` lies from its steady value
(``ready_cm_error_mv``). The results below give both.

.. image:: wake.png
   :alt: Wake-up with enable, precharge and ready

Operating conditions
--------------------

The figures hold over the conditions below. Each condition names the run that
shows it.

==========================  ==================  ==================================
Condition                   Range               Run
==========================  ==================  ==================================
Supply ``vdd``              1.62 to 1.98 V      every row at ``ss_cold``,
                                                ``ss_hot`` (1.62 V) and
                                                ``ff_hot`` (1.98 V)
Temperature                 -40 to 85 °C        the same corners
Clock                       10 MHz on range 0,  ``sfdr`` and ``settle`` at every
                            2.5 MHz on range 1  corner
Clock duty cycle            40 to 50 %          ``make conditions``
Reference current ``iref``  10 µA ± 10 %        ``make conditions``
Input common mode           0.8 to 1.0 V        ``make conditions``
Input source                100 Ω each side     every whole-circuit bench
Output load                 0.5 pF each side    every whole-circuit bench
==========================  ==================  ==================================

``make conditions`` runs ``sfdr`` at ``ss_hot`` on the extracted core with each
condition at both ends of its range (``signoff sim signoff/dousamp.toml sfdr
--corner ss_hot --samples 0 --at NAME=VALUES``):

=========================  ========  =========
Condition                  Value     SFDR
=========================  ========  =========
Duty cycle                 40 %      84.12 dB
Duty cycle                 60 %      68.12 dB
``iref``                   9 µA      77.37 dB
``iref``                   11 µA     85.20 dB
Input common mode          0.8 V     83.70 dB
Input common mode          1.0 V     83.38 dB
=========================  ========  =========

These runs simulate the OTA, bias and clock generator from their schematics.
At 60 % duty the hold phase is 40 ns, and with all four leaves drawn the SFDR
fails 62 dB at ``ss_hot``, so the duty cycle is limited to 50 %. Below 40 %
duty was not run.

Results
-------

Every figure below comes from one run of ``make check`` on a clean clone,
which runs ``signoff run signoff/dousamp.toml`` over the corners that each row
names. "Worst" is the worst value over those corners, and "Corner" is where it
was seen. Whole-circuit rows simulate the sampler as extracted from its
layout (capacitance only) with the bias, clock generator and OTA as
schematics. "Schematic" rows simulate the leaf named in the row from its
schematic, and the model rows come from the ``model`` bench.

==============================  ============  ===================  =======================  ================================
Row                             Limit         Worst                Corner                   Source
==============================  ============  ===================  =======================  ================================
``function_tt``                 ≤ 5 mV        0.588 mV             ``tt``                   extracted core
``function``                    ≤ 5 mV        1.165 mV             ``ss_hot``               extracted core
``sfdr``                        ≥ 62 dB       76.58 dB             ``ss_cold``              extracted core
``sfdr_mismatch``               ≥ 62 dB       89.11 dB             ``tt``, sample 3         extracted core
``sfdr_68`` (stretch)           ≥ 68 dB       92.40 dB             ``tt``                   extracted core
``sfdr_settled`` (own)          ≤ 0.1 mV      0.0035 mV            ``ff_hot``               extracted core
``power``                       ≤ 1.2 mW      1.143 mW             ``tt``                   extracted core
``noise`` (estimate)            ≤ 250 µV      206.7 µV             ``ff_hot``               hold loop, extracted
``pm``                          ≥ 55°         81.9°                ``ff_hot``, low range    hold loop, extracted
``pm_cm``                       ≥ 45°         70.7°                ``ss_cold``, high range  hold loop, extracted
``settle_low``                  ≤ 0.5 mV      0.0145 mV            ``ss_hot``               extracted core
``settle_high`` (own)           printed only  0.609 mV             ``ss_hot``               extracted core
``wake``                        ≤ 1000 ns     397.1 ns             every corner             extracted core, RTL
``wake_400`` (stretch)          ≤ 400 ns      397.1 ns             every corner             extracted core, RTL
``wake_precharge`` (own)        ≤ 100 mV      99.34 mV             ``ss_cold``              extracted core, RTL
``wake_ready_cm`` (own)         ≤ 1 mV        0.375 mV             ``ss_hot``               extracted core, RTL
``startup``                     ≤ 2000 ns     309.1 ns             every corner             extracted core, RTL
``pd_current``                  ≤ 2 µA        0.772 µA             ``ff_hot``               extracted core, routed sequencer
``switch_input`` (own)          ≤ 150 Ω       97.1 Ω               ``ss_hot``               extracted core
``switch_flip`` (own)           ≤ 500 Ω       266.6 Ω              ``ss_hot``               extracted core
``ota_gain`` (own)              ≥ 66 dB       66.35 dB             ``ss_hot``               schematic
``ota_gain_lowv`` (own)         ≥ 66 dB       65.11 dB, missed     ``ff_hot``, 1.62 V       schematic
``clock_gap`` (own)             ≥ 0.5 ns      0.699 ns             ``ff_hot``               schematic
``clock_lead`` (own)            ≥ 0.3 ns      0.361 ns             ``ff_hot``               schematic
``stress_pair`` (own)           ≤ 2.08 V      2.064 V              ``ff_hot``               extracted core
``stress_junction`` (own)       ≤ 0.3 V       0.251 V              ``ff_hot``               extracted core
``stress_pair_cold`` (own)      ≤ 2.08 V      2.069 V              ``ff_hot``, -40 °C       extracted core
``stress_junction_cold`` (own)  ≤ 0.3 V       0.253 V              ``ff_hot``, -40 °C       extracted core
``model_sfdr``                  ≤ 3 dB        0.028 dB             ``tt``                   model against extracted core
``model_floor`` (own)           ≥ 62 dB       92.37 dB             ``tt``                   model
``model_sndr_high``             printed only  64.34 dB             ``tt``                   model
``model_sndr_low``              printed only  65.20 dB             ``tt``                   model
``logic_bench``                 0 failures    0                    none                     RTL and model
``logic_reset``                 0 unknowns    0                    none                     RTL
``logic_setup``                 ≥ 0 ns        6.776 ns             slow library             routed sequencer
``logic_hold``                  ≥ 0 ns        0.166 ns             fast library             routed sequencer
``logic_route``                 0 violations  0                    none                     routed sequencer
==============================  ============  ===================  =======================  ================================

``wake`` and ``startup`` co-simulate the sequencer's RTL in Icarus with the
transistors, and the wake time counts from the fall of ``sleep``. ``noise`` is
an estimate from ``.noise`` of the hold loop plus the sampled kT/C term,
because ngspice has no periodic noise analysis. In the mismatch run at ``tt``
the second harmonic is at most -108.6 dBc (sample 1) and the third between
-93.1 and -89.1 dBc.

The output common mode moves with mismatch, because the CMFB steers only 6 of
the 23 sink units a side. Over the eight mismatch samples of that run it lies
from 22.4 mV below to 6.1 mV above ``vcm`` (``cm_error_mv``), well inside the
±0.2 V swing over which the OTA's gain rows are judged.

Not met and not run
-------------------

One row misses, and the run ends in ``SIGNOFF OPEN``. ``ota_gain_lowv`` is
marked out of reach with three recorded attempts and stands in
``signoff/pending`` with its best figure. The OTA's gain is 65.11 dB with fast
transistors at 85 °C and 1.62 V, 0.89 dB under the plan's 66 dB, set by the
folding node's conductance. Each attempt that raised it moved another row
past its limit (``stress_pair``, ``settle_high`` against the converter's
step, ``wake_precharge``). ``sfdr`` at that crossing was 87.7 dB on the
extracted core (``signoff sim signoff/dousamp.toml sfdr --corner ff_hot --at
vdd=1.62 --samples 0``, before the over-voltage changes to the switches and
the OTA), so the output did not show it.

``wake_precharge`` is met with 0.66 mV to spare at ``ss_cold``, where the
outputs follow the ``vcm`` pin as the ties' current pulls it through the
bench's 1 kΩ source.

The crossing corners (``make crossings``) were run once, outside CI, as
recorded in the crossing runs. The low range was not co-simulated with the
sequencer, which the ``sequencer`` bench checks on the model alone. The bias,
OTA and clock generator are drawn and each is signed off on its own
(``signoff/bias.toml``, ``signoff/ota.toml``, ``signoff/clockgen.toml``), but
the whole-circuit rows above still simulate their schematics with estimated
wire loads. A whole run on the four extractions is not
signed off yet. ``signoff run signoff/dousamp.toml`` on a copy of the
configuration with a layout key for each leaf, with nothing else running,
took 2272 s for its rows alone and missed ``wake_precharge`` (329.8 mV at
``ss_cold``), ``stress_pair`` (2.222 V at ``ff_hot``, on a clock generator
device) and ``stress_pair_cold`` (2.194 V). On it ``sfdr`` falls to 69.51 dB
at ``ss_hot``, ``settle_high`` rises to 1.94 mV, and ``power`` is 1.172 mW
(design notes, whole circuit on four drawn leaves).

Plots
-----

The 64-point spectrum on the extracted core at ``tt`` (``sfdr`` bench):

.. image:: sfdr_spectrum.png
   :alt: 64-point output spectrum, extracted core, tt

The model's 4096-point spectra on both ranges (``model`` bench, ``tt``, noise
on):

.. image:: model_spectra.png
   :alt: 4096-point model spectra, both ranges

Hold settling at 10 MS/s on the full range (``settle_high`` bench, ``tt``):

.. image:: settle.png
   :alt: Hold settling of a 0.8 V step

``make plots`` draws these from the run folders of the last ``signoff run
signoff/dousamp.toml`` with ``doc/plots/tables.tcl`` and
``doc/plots/plots.gp``. It needs gnuplot (Debian's ``gnuplot-nox``).
