* Clock generator phases, boost levels and power-down current

* Feed vdd, and vcm as the top does
vvdd vdd 0 {vdd}
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k
cvcm vcm 0 10p

* Drive the clock at 10 MHz, high is track
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
rclk clk_src clk 50

* Hold power-down to 400 ns, precharge for three cycles, run, power down at 1500 ns
venable enable_src 0 pulse(0 {vdd} 400.5n 0.2n 0.2n 1099.8n 10u)
renable enable_src enable 50
vprecharge precharge_src 0 pulse({vdd} 0 700.5n 0.2n 0.2n 10u 20u)
rprecharge precharge_src precharge 50

xdut vdd 0 clk enable precharge vcm phi1 phi1_n phi1e phi2 phi2_n phi1b phi2b phi1c phi2c phi2p clockgen

* Load the outputs as the next stages do
cphi1 phi1 0 60f
cphi2 phi2 0 60f
cphi1_n phi1_n 0 40f
cphi2_n phi2_n 0 40f
cphi1e phi1e 0 30f
* boosted phases: 15 fF of wire plus the OTA switch gates
cphi1b phi1b 0 20f
cphi2b phi2b 0 17f
cphi1c phi1c 0 15f
cphi2c phi2c 0 15f
* precharge hold phase: 15 fF of wire plus the two OTA hold ties
cphi2p phi2p 0 20f

.control
save v(vdd) v(clk) v(phi1) v(phi2) v(phi1e) v(phi1_n) v(phi2_n) v(phi1b) v(phi2b) v(phi1c) v(phi2c) v(vcm) i(vvdd) i(vvcm)
save v(xdut.tap1) v(xdut.tap2) v(xdut.charge1) v(xdut.charge2) v(xdut.sink1) v(xdut.sink2)
tran 20p 1700n 0 0.2n

* Take thresholds from the supply
meas tran vdd_v find v(vdd) at=100n
let half = vdd_v/2
let vcm_v = v(vcm)[length(v(vcm))-1]
let bmid = vcm_v + 0.45*vdd_v

* Measure one run cycle, clk rising at 1200 ns
meas tran clk_r when v(clk)=$&half rise=1 td=1195n
meas tran clk_f when v(clk)=$&half fall=1 td=1195n
meas tran p1_r when v(phi1)=$&half rise=1 td=1195n
meas tran p1_f when v(phi1)=$&half fall=1 td=1195n
meas tran p2_f when v(phi2)=$&half fall=1 td=1195n
meas tran p2_r when v(phi2)=$&half rise=1 td=1195n
meas tran e_f when v(phi1e)=$&half fall=1 td=1195n
meas tran e_r when v(phi1e)=$&half rise=1 td=1195n
meas tran c1_r when v(phi1c)=$&half rise=1 td=1195n
meas tran c1_f when v(phi1c)=$&half fall=1 td=1195n
meas tran c2_f when v(phi2c)=$&half fall=1 td=1195n
meas tran c2_r when v(phi2c)=$&half rise=1 td=1195n
meas tran b1_r when v(phi1b)=$&bmid rise=1 td=1195n
meas tran b1_f when v(phi1b)=$&bmid fall=1 td=1195n
meas tran b2_f when v(phi2b)=$&bmid fall=1 td=1195n
meas tran b2_r when v(phi2b)=$&bmid rise=1 td=1195n

* Report gaps, lead and delay
let gap_a = p2_r - p1_f
let gap_b = p1_r - p2_f
let nonoverlap_ns = 1e9*(gap_a + gap_b - abs(gap_a - gap_b))/2
let gap_c = c2_r - c1_f
let gap_d = c1_r - c2_f
let nonoverlap_c_ns = 1e9*(gap_c + gap_d - abs(gap_c - gap_d))/2
let gap_e = b2_r - b1_f
let gap_f = b1_r - b2_f
let nonoverlap_b_ns = 1e9*(gap_e + gap_f - abs(gap_e - gap_f))/2
let lead_ns = 1e9*(p1_f - e_f)
let e_lag_ns = 1e9*(e_r - p1_r)
let rise_edges = vector(5)
let rise_edges[0] = p1_r - clk_r
let rise_edges[1] = p2_f - clk_r
let rise_edges[2] = e_r - clk_r
let rise_edges[3] = c1_r - clk_r
let rise_edges[4] = b1_r - clk_r
let fall_edges = vector(5)
let fall_edges[0] = p1_f - clk_f
let fall_edges[1] = p2_r - clk_f
let fall_edges[2] = e_f - clk_f
let fall_edges[3] = c2_r - clk_f
let fall_edges[4] = b2_r - clk_f
let delay_ns = 1e9*vecmax(rise_edges)
if vecmax(fall_edges) > vecmax(rise_edges)
  let delay_ns = 1e9*vecmax(fall_edges)
end
let delay_sample_ns = 1e9*(e_f - clk_f)
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "nonoverlap_c_ns = $&nonoverlap_c_ns"
echo "nonoverlap_b_ns = $&nonoverlap_b_ns"
echo "lead_ns = $&lead_ns"
echo "e_lag_ns = $&e_lag_ns"
echo "delay_ns = $&delay_ns"
echo "delay_sample_ns = $&delay_sample_ns"

* Report boost levels
meas tran b1_high max v(phi1b) from=1210n to=1245n
meas tran b1_low min v(phi1b) from=1260n to=1295n
meas tran b2_high max v(phi2b) from=1260n to=1295n
meas tran b1_first max v(phi1b) from=400n to=460n
meas tran b2_first max v(phi2b) from=440n to=540n
let boost_high_v = b1_high
let boost_low_v = b1_low
let boost2_high_v = b2_high
let boost_first_v = b1_first
let boost2_first_v = b2_first
let boost_swing_ratio = (b1_high - b1_low)/vdd_v
echo "boost_high_v = $&boost_high_v"
echo "boost_low_v = $&boost_low_v"
echo "boost2_high_v = $&boost2_high_v"
echo "boost_swing_ratio = $&boost_swing_ratio"
echo "boost_first_v = $&boost_first_v"
echo "boost2_first_v = $&boost2_first_v"

* Check terminal pairs of the booster devices
let pairs = vector(12)
let pairs[0] = vecmax(abs(v(phi1b) - v(xdut.tap1)))
let pairs[1] = vecmax(abs(v(phi1b) - v(vdd)))
let pairs[2] = vecmax(abs(v(vdd) - v(xdut.tap1)))
let pairs[3] = vecmax(abs(v(xdut.tap1) - v(vcm)))
let pairs[4] = vecmax(abs(v(xdut.charge1) - v(xdut.tap1)))
let pairs[5] = vecmax(abs(v(xdut.sink1) - v(xdut.tap1)))
let pairs[6] = vecmax(abs(v(phi2b) - v(xdut.tap2)))
let pairs[7] = vecmax(abs(v(phi2b) - v(vdd)))
let pairs[8] = vecmax(abs(v(vdd) - v(xdut.tap2)))
let pairs[9] = vecmax(abs(v(xdut.tap2) - v(vcm)))
let pairs[10] = vecmax(abs(v(xdut.charge2) - v(xdut.tap2)))
let pairs[11] = vecmax(abs(v(xdut.sink2) - v(xdut.tap2)))
let vmax_pair_v = vecmax(pairs)
let lows = vector(4)
let lows[0] = vecmin(v(phi1b))
let lows[1] = vecmin(v(phi2b))
let lows[2] = vecmin(v(xdut.tap1))
let lows[3] = vecmin(v(xdut.tap2))
let vmin_node_v = vecmin(lows)
echo "vmax_pair_v = $&vmax_pair_v"
echo "vmin_node_v = $&vmin_node_v"

* Report supply current in power-down and in run
meas tran i_pd avg i(vvdd) from=100n to=400n
meas tran i_run avg i(vvdd) from=1000n to=1400n
let pd_ua = -1e6*i_pd
let run_ua = -1e6*i_run
echo "pd_ua = $&pd_ua"
echo "run_ua = $&run_ua"

* Report what the boosters draw from vcm
meas tran ivcm_pd avg i(vvcm) from=100n to=400n
meas tran ivcm_run avg i(vvcm) from=1000n to=1400n
meas tran vcm_top max v(vcm) from=1000n to=1400n
meas tran vcm_bottom min v(vcm) from=1000n to=1400n
let pd_vcm_ua = -1e6*ivcm_pd
let run_vcm_ua = -1e6*ivcm_run
let vcm_ripple_mv = 1e3*(vcm_top - vcm_bottom)
echo "pd_vcm_ua = $&pd_vcm_ua"
echo "run_vcm_ua = $&run_vcm_ua"
echo "vcm_ripple_mv = $&vcm_ripple_mv"

* Check the idle phases in precharge and after power-down
meas tran pre_phi1 max v(phi1) from=400n to=700n
meas tran pre_phi2 max v(phi2) from=400n to=700n
meas tran pre_phi1e min v(phi1e) from=400n to=700n
meas tran release_phi2c max v(phi2c) from=400n to=449n
meas tran b1_end max v(phi1b) from=1520n to=1700n
meas tran b2_end max v(phi2b) from=1520n to=1700n
meas tran b_drop when v(phi1b)=0.1 fall=last
let drop_ns = 1e9*(b_drop - 1500.6e-9)
let pd_boost_v = (b1_end + b2_end + abs(b1_end - b2_end))/2
echo "drop_ns = $&drop_ns"
echo "pd_boost_v = $&pd_boost_v"
meas tran idle_phi1 find v(phi1) at=1690n
meas tran idle_phi1e find v(phi1e) at=1690n
meas tran idle_phi2 find v(phi2) at=1690n
meas tran idle_phi1_n find v(phi1_n) at=1690n
meas tran idle_phi2_n find v(phi2_n) at=1690n
meas tran idle_phi1c find v(phi1c) at=1690n
meas tran idle_phi2c find v(phi2c) at=1690n
.endc

.end
