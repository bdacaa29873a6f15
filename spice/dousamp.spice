* Dousamp track-and-hold

.subckt dousamp vdd vss inp inn outp outn vcm iref clk enable precharge range
xbias vdd vss iref range enable ibias_p1 ibias_p2 ibias_n1 ibias_n2 vcmi bias
xclock vdd vss clk enable precharge vcm phi1 phi1_n phi1e phi2 phi2_n phi1b phi2b phi1c phi2c phi2p clockgen
xsampler vdd vss inp inn outp outn sump sumn vcmi phi1 phi1_n phi1e phi2 phi2_n sampler
* the OTA's outp follows its inp, so the p capacitor's summing node goes to its inn
xota vdd vss sumn sump outp outn outp outn vcm ibias_p1 ibias_p2 ibias_n1 ibias_n2 enable phi1b phi2b phi1c phi2c precharge phi2p ota

* estimated wire loads of the routes between the leaves
* summing nodes: 60 um of metal 2 beside the OTA input pair
cw_sump sump vss 8f
cw_sumn sumn vss 8f
* outputs: the CMFB runs, 75 um each; the flip-around runs are in the drawn sampler
cw_outp outp vss 10f
cw_outn outn vss 10f
* phases: 200 um runs from clockgen to the sampler and OTA
cw_phi1 phi1 vss 25f
cw_phi1n phi1_n vss 25f
cw_phi1e phi1e vss 25f
cw_phi2 phi2 vss 25f
cw_phi2n phi2_n vss 25f
cw_phi1b phi1b vss 15f
cw_phi2b phi2b vss 15f
cw_phi1c phi1c vss 10f
cw_phi2c phi2c vss 10f
cw_phi2p phi2p vss 15f
* bias lines: 300 um from the bias to the OTA and the sampler
cw_vcmi vcmi vss 30f
cw_ibp1 ibias_p1 vss 30f
cw_ibp2 ibias_p2 vss 30f
cw_ibn1 ibias_n1 vss 30f
cw_ibn2 ibias_n2 vss 30f
.ends
