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

All figures below come from one run of `signoff run signoff/dousamp.toml`
(what `make check` runs), on the schematic netlists of the four leaves under the
hand-written top, with no layout extracted. "Worst" is the worst value over the
corners that the row names, and "corner" is where it was seen. Nothing here is
signed off: that run ends in `SIGNOFF OPEN`, because the model and sequencer rows
are not built yet (see `signoff/pending`).

| Row | Limit | Worst | Corner | Netlist |
|---|---|---|---|---|
| `function_tt`, held output against sampled input | at most 5 mV | 0.638 mV | tt | schematic |
| `function`, the same at every corner | at most 5 mV | 1.366 mV | ss_hot | schematic |
| `sfdr`, 10 MS/s, input at 31/64 fs, 64 points | at least 62 dB | 75.05 dB | ss_hot | schematic (the row asks for the extracted core, not drawn yet) |
| `sfdr_mismatch`, 8 fixed-seed samples | at least 62 dB | 87.00 dB | tt, sample 2 | schematic |
| `sfdr_68`, stretch | at least 68 dB | 89.78 dB | tt | schematic |
| `power` at 10 MS/s | at most 1.2 mW | 0.659 mW | tt | schematic |
| `noise`, held differential output noise at 85 °C | at most 250 µV | 242.8 µV | ff_hot | schematic |
| `pm`, differential hold loop, both ranges | at least 55° | 82.2° | ff_hot, 10 MS/s range | schematic |
| `pm_cm`, common-mode loop, both ranges | at least 45° | 70.9° | ss_cold, 2.5 MS/s range | schematic |
| `settle_low`, 0.8 V step at 2.5 MS/s, low range | at most 0.5 mV | 0.018 mV | ss_hot | schematic |
| `wake`, release to first sample within 1 mV | at most 1000 ns | 397.1 ns | every corner | schematic, enable from the bench |
| `wake_400`, stretch | at most 400 ns | 397.1 ns | every corner | schematic, enable from the bench |
| `pd_current`, power-down supply current | at most 2 µA | 0.183 µA | ff_hot | schematic, sequencer share not added |
| `startup`, 1 µs supply ramp to first good sample | at most 2000 ns | 409.1 ns | every corner | schematic, enable from the bench |
| `switch_input` (own row), bootstrapped input switch | at most 150 Ω | 98.0 Ω | ss_hot | schematic |
| `switch_flip` (own row), bootstrapped flip-around switch | at most 500 Ω | 268.1 Ω | ss_hot | schematic |
| `ota_gain` (own row), OTA DC gain over ±0.2 V | at least 66 dB | 66.67 dB | ss_hot | schematic |
| `clock_gap` (own row), phi1 to phi2 non-overlap | at least 0.5 ns | 0.664 ns | ff_hot | schematic |
| `clock_lead` (own row), phi1e ahead of phi1 | at least 0.3 ns | 0.356 ns | ff_hot | schematic |
| `stress_pair` (own row), largest pair voltage | at most 2.08 V | 2.070 V | ff_hot, 1.98 V + 5% | schematic |
| `stress_junction` (own row), largest forward bias | at most 0.3 V | 0.255 V | ff_hot, 1.98 V + 5% | schematic |
| `model_sfdr`, `logic_*` | see the specification | not measured | | model and sequencer not built |

The planted fault `crossed_flip_outputs` is caught by `function_tt` in the same run.

## Using it

You need the tools of the machine's kit image: ngspice 45, xschem, the SKY130
kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff`
is not part of this repository, but the project cannot be signed off without it.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the main job, the `sfdr` bench at the typical corner, on the schematic:

    make sim

Build everything and pass the tests, which is what CI runs:

    make check

CI (`.ci/run`, which runs `make check`) took 415 s on this machine's 8 cores,
from a clean clone with an empty `HOME`, and ended in `SIGNOFF OPEN` with the
same figures as the table above.

`make check` draws and netlists the leaves, runs the Tcl measurement tests, runs
`signoff run signoff/dousamp.toml` over every corner, and prints the open items.
`make accuracy` reruns the `sfdr` bench at `reltol` 1e-5 with a 10 ps step; its
last result (0.714 dB from the normal run at `tt`) is in the notes on transient
accuracy under `doc/`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | Leaf schematics (`bias`, `clockgen`, `sampler`, `ota`), drawn from the device lists in `xschem/draft/` by `xschem/draft/sch.tcl` |
| `spice/dousamp.spice` | Top level, written by hand, with the estimated wire loads |
| `benches/` | ngspice decks, one for each bench |
| `measure/` | Tcl measurements: raw-file reader, sampling, spectra, settling, over-voltage |
| `tests/` | tcltest cases for the measurements, and the planted faults |
| `signoff/` | The signoff configuration, the locked limits and the open items |
| `doc/` | Design review and design notes |
