Dousamp output noise in hold
.param range=0
.include holdloop.spice

* read the simulation temperature back for kT
btemp temp_c 0 v=temper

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

* Sampling capacitance at this corner, 16 MIM units each side, and the
* summing-node parasitic: the OTA input device, the bottom-plate switch
* drain, and the 8 fF wire. The kit's MIM model has no plate parasitic.
let c_unit = @c.xsampler.xcp1.c1[capacitance]
let c_sample = 16*c_unit
let c_gate = @m.xota.xminn.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xota.xminn.msky130_fd_pr__pfet_01v8_lvt[cgso] + @m.xota.xminn.msky130_fd_pr__pfet_01v8_lvt[cgdo]
let c_switch = @m.xsampler.xmbsp.msky130_fd_pr__nfet_01v8[capbd] + @m.xsampler.xmbsp.msky130_fd_pr__nfet_01v8[cgdo]
let c_parasitic = c_gate + c_switch + 8f
let kelvin = v(temp_c) + 273.15
let c_sample_ff = c_sample*1e15
let c_parasitic_ff = c_parasitic*1e15
echo "c_sample_ff = $&c_sample_ff"
echo "c_parasitic_ff = $&c_parasitic_ff"

* Estimate only: ngspice has no periodic noise analysis. The OTA term is
* .noise of the hold loop at its DC point, the sampled term is the charge
* kT(C + Cp) frozen on each summing node when the bottom-plate switch
* opens, seen through C in hold and doubled for the differential output.
let sampled_v2 = 2*1.380649e-23*kelvin*(c_sample + c_parasitic)/c_sample^2
noise v(outp,outn) vxp dec 20 1e3 1e10
setplot noise2
let ota_uv = onoise_total*1e6
let sampled_uv = sqrt(op1.sampled_v2)*1e6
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
