Dousamp output noise in hold
.param range=0
.include holdloop.spice

* read the simulation temperature back for kT
btemp temp_c 0 v=temper

* current probes on the summing nodes, idle except in the capacitance runs
iprobep 0 sump dc 0 ac 0
iproben 0 sumn dc 0 ac 0

.control
set noaskquit
op

* check the operating point and the shunts
let op_cm_mv = ((v(outp) + v(outn))/2 - v(vcm))*1000
let sum_p = abs(v(sump) - v(vcmi))
let sum_n = abs(v(sumn) - v(vcmi))
let op_sum_mv = 1000*sum_p
if sum_n > sum_p
  let op_sum_mv = 1000*sum_n
end
echo "op_cm_mv = $&op_cm_mv"
echo "op_sum_mv = $&op_sum_mv"
let op_bad = (abs(op_cm_mv) gt 20) + (op_sum_mv gt 20)
if op_bad > 0
  set op_failed
end
let kelvin = v(temp_c) + 273.15

* Estimate only: ngspice has no periodic noise analysis. The OTA term is
* .noise of the hold loop at its DC point. The summary count of 1 keeps each
* device's integrated noise in the plot, which measure/noise.tcl groups.
noise v(outp,outn) vxp dec 20 1e3 1e10 1
set noise_plot = $curplot
write noise.raw

* Take C and Cp from the summing nodes at 1 MHz, where the switches and the
* 1 TH ties drop out. With the output driven, no current enters a summing
* node, so Cp/C = v(top)/v(sum) - 1. With a current driven into it,
* i = jw (C (v(sum) - v(top)) + Cp v(sum)), which then gives C.
alter @vxp[acmag]=1
alter @vxn[acmag]=1
alter @vxn[acphase]=180
ac lin 1 1e6 1e6
set ratio_plot = $curplot
let ratio_p = real(v(xsampler.topp)/v(sump)) - 1
let ratio_n = real(v(xsampler.topn)/v(sumn)) - 1
alter @vxp[acmag]=0
alter @vxn[acmag]=0
alter @vxn[acphase]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
alter @iproben[acphase]=180
ac lin 1 1e6 1e6
let omega = 2*pi*frequency
let c_p = real(1/j(omega*(v(sump)*(1 + {$ratio_plot}.ratio_p) - v(xsampler.topp))))
let c_n = real(-1/j(omega*(v(sumn)*(1 + {$ratio_plot}.ratio_n) - v(xsampler.topn))))
let c_sample = (c_p + c_n)/2
let c_parasitic = (c_p*{$ratio_plot}.ratio_p + c_n*{$ratio_plot}.ratio_n)/2
alter @iprobep[acmag]=0
alter @iproben[acmag]=0
alter @iproben[acphase]=0
let c_sample_ff = c_sample*1e15
let c_parasitic_ff = c_parasitic*1e15
echo "c_sample_ff = $&c_sample_ff"
echo "c_parasitic_ff = $&c_parasitic_ff"

* The sampled term is the charge kT(C + Cp) frozen on each summing node
* when the bottom-plate switch opens, seen through C in hold and doubled
* for the differential output.
let sampled_v2 = 2*1.380649e-23*op1.kelvin*(c_sample + c_parasitic)/c_sample^2
let ota_uv = {$noise_plot}.onoise_total*1e6
let sampled_uv = sqrt(sampled_v2)*1e6
let total_uv = sqrt(ota_uv^2 + sampled_uv^2)
echo "ota_uv = $&ota_uv"
echo "sampled_uv = $&sampled_uv"
if $?op_failed
  echo "operating point off by more than 20 mV, so total_uv is not printed"
else
  echo "total_uv = $&total_uv"
end
.endc
.end
