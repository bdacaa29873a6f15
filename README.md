# Dousamp

Dousamp is a differential bootstrapped track-and-hold for the diagnostics ADC of
a burst-mode optical receiver, on SKY130 with 1.8 V devices only. It samples a
0.8 Vpp differential input at 10 MS/s, or at 2.5 MS/s on a quarter of its bias,
holds each sample on a flip-around capacitor pair for the ADC that follows, and
powers down to leakage between bursts. It works from 1.62 to 1.98 V and from
-40 to 85 °C, and every figure is untrimmed.

## Block diagram

```
 vcm  iref  range  enable  precharge                        clk
  |     |     |      |        |                              |
  |   +-----------------------------+              +-------------------+
  |   | bias                        |              | clockgen          |
  |   | cascode mirrors x1 or x1/4, |              | gated input,      |
  |   | vcmi = 0.35 V               |              | non-overlap,      |
  |   +-----------------------------+              | early phi1e,      |
  |        | four bias currents, vcmi              | boosted phases    |
  +--------|--------------------------------------+-------------------+
           v                                            | phi1 phi1e phi2, boosted and CMFB phases
      +-------------------------------+   sump/sumn +-----------------------+
 inp -| sampler                       |------------>| ota                   |
 inn -| bootstrapped input and        |<------------| folded cascode,       |--> outp
      | flip-around switches,         |  outp/outn  | PMOS input, SC-CMFB,  |--> outn
      | 2 x 1 pF MIM (16 units each), |             | output reset and      |   0.5 pF each
      | bottom-plate switches         |             | vcm ties              |
      +-------------------------------+             +-----------------------+
```

In track (`clk` high) each bootstrapped input switch joins its input to the
input-side plate of a 1 pF capacitor while bottom-plate switches hold the other
plate at `vcmi`. The fall of `phi1e` is the sampling instant. In hold the
flip-around switches join each input-side plate to the output of the same sign,
so `outp - outn` equals the sampled `inp - inn`.

## Results

The figures below come from one run of `.ci/run` (which runs `make check`,
and with it `signoff run signoff/dousamp.toml` over every corner) on a clean
clone of this tree. Every whole-circuit bench simulates the sampler as
extracted from its drawn layout (`layout/sampler.tcl`, capacitance only), under
the hand-written top with the schematic netlists of `bias`, `clockgen` and
`ota`. Those three leaves are drawn too (below), but `signoff/dousamp.toml`
does not simulate their extractions yet, so that run's table marks every
whole-circuit row "on the schematic". The Netlist column below says which
netlist each figure comes from. "Worst" is the worst value over the corners
that the row names, and "corner" is where it was seen. The datasheet
(`doc/datasheet.rst`) gives the same table as a user guide.

Nothing here is signed off. The run ends in `SIGNOFF OPEN`, because the own
row `ota_gain_lowv` misses at its crossing corner. It is marked out of reach
with three recorded attempts (`doc/records/`) and stands in `signoff/pending`
with its best figure. Every other row is met. `signoff/pending` also lists
the three drawn leaves that the whole circuit does not simulate yet.

| Row | Limit | Worst | Corner | Netlist |
|---|---|---|---|---|
| `function_tt`, held output against sampled input | at most 5 mV | 0.588 mV | tt | extracted core |
| `function`, the same at every corner | at most 5 mV | 1.165 mV | ss_hot | extracted core |
| `sfdr`, 10 MS/s, input at 31/64 fs, 64 points | at least 62 dB | 76.58 dB | ss_cold | extracted core |
| `sfdr_mismatch`, 8 fixed-seed samples | at least 62 dB | 89.11 dB | tt, sample 3 | extracted core |
| `sfdr_68`, stretch | at least 68 dB | 92.40 dB | tt | extracted core |
| `sfdr_settled` (own row), common-mode drift over the record | at most 0.1 mV | 0.0035 mV | ff_hot | extracted core |
| `power` at 10 MS/s | at most 1.2 mW | 1.143 mW | tt | extracted core |
| `noise`, held differential output noise at 85 °C (estimate) | at most 250 µV | 206.7 µV | ff_hot | extracted core in the hold loop |
| `pm`, differential hold loop, both ranges | at least 55° | 81.9° | ff_hot, 2.5 MS/s range | extracted core in the hold loop |
| `pm_cm`, common-mode loop, both ranges | at least 45° | 70.7° | ss_cold, 10 MS/s range | extracted core in the hold loop |
| `settle_low`, 0.8 V step at 2.5 MS/s, low range | at most 0.5 mV | 0.0145 mV | ss_hot | extracted core |
| `wake`, fall of `sleep` to first sample within 1 mV | at most 1000 ns | 397.1 ns | every corner | extracted core, sequencer co-simulated |
| `wake_400`, stretch | at most 400 ns | 397.1 ns | every corner | extracted core, sequencer co-simulated |
| `wake_precharge` (own row), outputs from `vcm` in precharge | at most 100 mV | 99.34 mV | ss_cold | extracted core, sequencer co-simulated |
| `wake_ready_cm` (own row), common mode at `ready` | at most 1 mV | 0.375 mV | ss_hot | extracted core, sequencer co-simulated |
| `pd_current`, power-down supply current | at most 2 µA | 0.772 µA | ff_hot | extracted core and routed sequencer |
| `startup`, 1 µs supply ramp to first good sample | at most 2000 ns | 309.1 ns | every corner | extracted core, sequencer co-simulated |
| `settle_high` (own, no limit), 0.8 V step at 10 MS/s, full range | printed only | 0.609 mV | ss_hot | extracted core |
| `switch_input` (own row), bootstrapped input switch | at most 150 Ω | 97.1 Ω | ss_hot | extracted core |
| `switch_flip` (own row), bootstrapped flip-around switch | at most 500 Ω | 266.6 Ω | ss_hot | extracted core |
| `ota_gain` (own row), OTA DC gain over ±0.2 V | at least 66 dB | 66.35 dB | ss_hot | schematic |
| `ota_gain_lowv` (own row), the same at 1.62 V | at least 66 dB | 65.11 dB, missed, out of reach | ff_hot at 1.62 V | schematic |
| `clock_gap` (own row), phi1 to phi2 non-overlap | at least 0.5 ns | 0.699 ns | ff_hot | schematic |
| `clock_lead` (own row), phi1e ahead of phi1 | at least 0.3 ns | 0.361 ns | ff_hot | schematic |
| `stress_pair` (own row), largest pair voltage | at most 2.08 V | 2.064 V | ff_hot (1.98 V) | extracted core |
| `stress_junction` (own row), largest forward bias | at most 0.3 V | 0.251 V | ff_hot (1.98 V) | extracted core |
| `stress_pair_cold` (own row), the same at -40 °C | at most 2.08 V | 2.069 V | ff_hot at -40 °C | extracted core |
| `stress_junction_cold` (own row), the same at -40 °C | at most 0.3 V | 0.253 V | ff_hot at -40 °C | extracted core |
| `model_sfdr`, model SFDR against the transistors, 64 points | at most 3 dB | 0.028 dB | tt | model against the extracted core |
| `model_floor` (own row), model SFDR, noise off | at least 62 dB | 92.37 dB | tt | model |
| `model_sndr_high`, stretch, 4096 points at 10 MS/s | printed only | 64.34 dB | tt | model |
| `model_sndr_low`, stretch, 4096 points at 2.5 MS/s | printed only | 65.20 dB | tt | model |
| `logic_bench`, sequencer bench failures | at most 0 | 0 | none | RTL and model |
| `logic_reset`, unknown outputs after reset in Icarus | at most 0 | 0 | none | RTL |
| `logic_setup`, worst setup slack, slow and fast | at least 0 ns | 6.776 ns | slow library | routed sequencer |
| `logic_hold`, worst hold slack, slow and fast | at least 0 ns | 0.166 ns | fast library | routed sequencer |
| `logic_route`, routing and antenna violations | at most 0 | 0 | none | routed sequencer |

`settle_high` is printed because the 10-bit converter that follows has a 0.78 mV
step. The `sfdr` bench also prints the second and third harmonics in dBc, and
the output common mode against `vcm`. Over the eight mismatch samples at `tt`
the worst `hd2_db` is -108.6 dBc (sample 1), `hd3_db` ranges from -93.1 to
-89.1 dBc, and the output common mode lies from 22.4 mV below to 6.1 mV above
`vcm`.

The same run catches the four planted faults: `crossed_flip_outputs` (the
sampler's flip-around outputs crossed in the top) by `function_tt`;
`bootstrap_to_vss`, which ties the p input switch's bootstrap capacitor to
`vss` in the schematic and the layout alike, by `switch_input` on the
transistors (`bootstrap_to_vss_switch`) and by `model_floor` through the
model's on-resistance table (`bootstrap_to_vss_model`); and `precharge_early`
(the sequencer releasing precharge a cycle early) by `logic_bench`.

The drawn core is judged on its own by `signoff run signoff/sampler.toml`, which
ends in `SIGNOFF PASS` in the same CI run. KLayout and Magic find no DRC error,
LVS matches 102 devices and 14 ports, the cell is 198.0 by 108.7 µm, and
`switch_input` on the extracted core is 64.1 Ω at `tt`, 70.2 Ω at `ss_cold`,
97.1 Ω at `ss_hot` and 60.8 Ω at `ff_hot`. The planted
layout fault `unit_to_other_side` fails LVS there.

![Sampler layout](doc/sampler_layout.png)

The bias leaf is drawn too, by `layout/bias.tcl`, and is judged on its own by
`signoff run signoff/bias.toml`, which ends in `SIGNOFF PASS`. Its mirror units
are interdigitated in rows with a dummy at each end, the `vcmi` resistor is a
four-segment poly snake between its two MIM capacitors, and every net is
labelled on its m2 spine. KLayout and Magic find no DRC error, LVS matches 94
devices and 10 ports, and the cell is 140.9 by 127.7 µm. The own row
`sink_line` (the `ibias_n1` current from `biasrun` on full bias, 36 to 44 µA)
reads from 36.2 µA at `ss_cold` to 40.6 µA at `ff_hot` on the extracted leaf in
the CI run that the tables here come from.
`signoff/dousamp.toml` has no layout key for the bias yet, so the whole-circuit
rows still simulate its schematic.

![Bias layout](doc/bias_layout.png)

The OTA leaf is drawn by `layout/ota.tcl` and is judged on its own by
`signoff run signoff/ota.toml`, which ends in `SIGNOFF PASS`. The input pair is
a common-centroid array of two rows, each of four units with a dummy at each
end, and the sinks and the top sources are interdigitated between dummies. The
cascodes, the reset, the ties and the CMFB switches are mirrored about the
cell's vertical axis. The output capacitor is 14 MIM units in one row, with
`outp` on the top plate of the seven to the west and `outn` on the seven to the
east, and the CMFB capacitors form mirrored pairs in the row above. The inputs,
which are the summing nodes in hold, take short spines beside the pair, and the
phase lines stay in the channel of the switch row. Every other net runs to its
own labelled m2 spine west of the rows, with the folding nodes nearest. KLayout
and Magic find no DRC error, LVS matches 94 devices and 20 ports, and the cell
is 227.5 by 258.8 µm. The own row `ota_gain` (from `ota_dc`, at least 66 dB)
reads 70.3 dB at `tt`, 71.4 dB at `ss_cold`, 66.5 dB at `ss_hot` and 66.9 dB at
`ff_hot` on the extracted leaf, against 70.3, 71.4, 66.3 and 66.9 dB on the
schematic (`ota_dc` under `signoff/dousamp.toml`), both in the same CI run. `signoff/dousamp.toml` has no layout key for the OTA yet, so the
whole-circuit rows still simulate its schematic.

![OTA layout](doc/ota_layout.png)

The clock generator is drawn by `layout/clockgen.tcl` and is judged on its own
by `signoff run signoff/clockgen.toml`, which ends in `SIGNOFF PASS`. Its
devices stand in seven rows, each gate with its p-channel devices beside
its n-channel devices, from the clock gate, the run and enable holds and the
mode decode in the south, through the non-overlap latch with its RC delays
and the phase drivers, to the three boosters in the north. Each row carries
its own capacitors and resistors above it. Nets that stay in one row are joined across the
row in the gaps between devices, so `early_b` runs only between the early
gate and the `phi1e` driver, and nets that leave their row run on m2 spines
at the west side. The ports are labelled on the outermost spines, with
`phi1` and `phi1e` side by side, and the probed nets `tap1`, `tap2`,
`charge1`, `charge2`, `sink1` and `sink2` are labelled on their tracks. No
p-channel device of this leaf touches a boosted node, so every n-well is on
`vdd`. KLayout and Magic find no DRC error, netgen matches the layout to the
schematic uniquely with its 16 ports, and the cell is 136.7 by 319.9 µm.

The own rows run `clocks` on the extracted leaf, in the same CI run:

| Corner | `clock_lead`, at least 0.3 ns | `clock_gap`, at least 0.5 ns | Clock to phase edges (`delay_ns`) |
|---|---|---|---|
| tt | 0.786 ns | 1.790 ns | 4.01 ns |
| ss_cold | 1.156 ns | 2.844 ns | 6.06 ns |
| ss_hot | 1.047 ns | 2.613 ns | 5.93 ns |
| ff_hot | 0.593 ns | 1.482 ns | 3.17 ns |

On the schematic (`clocks` under `signoff/dousamp.toml`, same run) the bench
gives a lead of 0.487 ns at `tt` and 0.361 ns
at `ff_hot`, a gap of 0.829 and 0.699 ns, and a delay of 1.88 and 1.48 ns.
The wiring of the extracted leaf (17 to 108 fF on each net of the clock
gate, latch, delays and drivers) slows the `phi1` path more than the
`phi1e` path, so the lead and the gap grow, and the delay from `clk` to the phases roughly
doubles. `signoff/dousamp.toml` has no layout key for the clock generator
yet, so the whole-circuit rows still simulate its schematic.

![Clock generator layout](doc/clockgen_layout.png)

## Using it

You need the tools of the machine's kit image: ngspice 45, xschem, Magic,
Netgen, KLayout, Icarus Verilog 13, Yosys, OpenROAD with its stock flow under `$FLOW_HOME`, the
SKY130 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. `signoff` is not part of this repository, but the
project cannot be signed off without it. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`.

Run the main job, the `sfdr` bench at the typical corner, on the extracted core:

    make sim

Build everything and pass the tests, which is what CI runs:

    make check

CI (`.ci/run`, which runs `make check`) took 1577 s on this machine's 8 cores,
from a clean clone with an empty `HOME`, with no other job started meanwhile.
It ended in
`SIGNOFF OPEN` for `signoff/dousamp.toml` (only the out-of-reach
`ota_gain_lowv` open, the four planted faults caught) and in `SIGNOFF PASS`
for `signoff/sampler.toml`, `signoff/bias.toml`, `signoff/ota.toml` and
`signoff/clockgen.toml`, with the figures of the tables above. The whole-circuit
benches take most of it. The `model` bench runs its block runs and the
transistors' `sfdr` deck side by side, and again for the
`bootstrap_to_vss_model` fault.

`make check` draws and netlists the leaves, draws the layouts, compiles
the sequencer, runs the Tcl tests, routes the sequencer (`make flow`), runs
`signoff run` on `signoff/dousamp.toml` over every
corner and on `signoff/sampler.toml`, `signoff/bias.toml`, `signoff/ota.toml` and `signoff/clockgen.toml`, and prints the open items. Other targets:

| Target | What it does |
|---|---|
| `make layout` | Draws the four leaves in Magic from `layout/sampler.tcl`, `layout/bias.tcl`, `layout/ota.tcl` and `layout/clockgen.tcl` into `build/layout/` |
| `make layout-png` | Draws `doc/sampler_layout.png`, `doc/bias_layout.png`, `doc/ota_layout.png` and `doc/clockgen_layout.png` from those GDS files with KLayout (`layout/picture.py`) |
| `make crossings` | Runs each block's shortest bench at the crossing corners of `benches/crossings.toml`; the results are in `doc/crossings.rst` |
| `make flow` | Routes the sequencer through the stock OpenROAD flow into `build/flow/run` and writes its transistor netlist, `build/flow/sequencer.spice`, for the `pd` bench |
| `make accuracy` | Runs the `sfdr` bench at `tt` as it is, with the input 37° later, and at `reltol` 1e-5 with a 10 ps step, and checks that the three agree within 1 dB |
| `make model` | Runs the `model` bench at `tt`: the model's block runs, the transistors' `sfdr` deck and the model's records (`doc/model.rst`) |
| `make rtl` | Compiles the sequencer for the co-simulated `wake` and `startup` decks |
| `make sequencer` | Runs the sequencer's testbench with the model and its Icarus reset test |
| `make wake-counts` | Runs `wake` with one to four cycles of precharge at `ss_cold`, `ss_hot` and `ff_hot` on both ranges (design notes) |
| `make conditions` | Runs `sfdr` at `ss_hot` at both ends of the duty cycle, reference current and input common-mode ranges (datasheet) |
| `make plots` | Draws the datasheet's plots from the last `signoff run` (`PLOT_RUN`, default `build/signoff/dousamp`); needs gnuplot (Debian's `gnuplot-nox`) |

The last `make -j 3 accuracy` run at `tt`, on the present circuit before the
bias, OTA and clock generator were drawn, agrees: `sfdr_db` is 92.395 dB at the
project's settings, 91.956 dB with the input 37° later and 92.158 dB at
`reltol` 1e-5 with a 10 ps step, 0.439 dB apart against the 1 dB allowed
(notes on transient accuracy under `doc/`).

## Layout of the repository

| Path | Contents |
|---|---|
| `rtl/` | The wake-up sequencer in SystemVerilog |
| `flow/` | The sequencer's OpenROAD configuration, constraints, figures script and SPICE writer |
| `xschem/` | Leaf schematics (`bias`, `clockgen`, `sampler`, `ota`), drawn from the device lists in `xschem/draft/` by `xschem/draft/sch.tcl` |
| `layout/` | The Magic scripts of the four leaves, the device procedures that they share (`devices.tcl`) and the script that draws their pictures |
| `spice/dousamp.spice` | Top level, written by hand, with the estimated wire loads of the routes between the leaves |
| `benches/` | ngspice decks, one for each bench, and the crossing corners |
| `model/` | The real-number SystemVerilog model, its record testbench and the `model` bench's script |
| `measure/` | Tcl measurements: raw-file reader, sampling, spectra, settling, hold-step parameters, least-squares fits, noise groups, over-voltage |
| `tb/` | The sequencer's self-checking testbench, its reset test and the script that runs both |
| `tests/` | tcltest cases for the measurements and the model, their inputs, and the planted faults |
| `signoff/` | The two signoff configurations, the locked limits and the open items |
| `doc/` | Datasheet, design review, design notes, the model, crossing runs, transient accuracy, and the plots with their generator (`doc/plots/`) |
