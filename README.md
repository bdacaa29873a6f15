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

RESULTS_TABLE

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

`make check` draws and netlists the leaves, runs the Tcl measurement tests, runs
`signoff run signoff/dousamp.toml` over every corner, and prints the open items.
`make accuracy` reruns the `sfdr` bench at `reltol` 1e-5 with a 10 ps step.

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
