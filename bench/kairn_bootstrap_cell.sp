KAIRN bootstrap cell, out6 settling after a full-scale step at the start of the track window

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* input step through the 1 kohm source resistor, as track rises
.param low={vcm - 0.45}
.param high={vcm + 0.45}
vsource source 0 pwl(0 {low} 10n {low} 10.1n {high})
xrsource source vin vss sky130_fd_pr__res_high_po w=1.41 l=3.13

* track, one 25 ns window from 10 ns
vtrack trackin 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
xbuftrack trackin vss vss vdd vdd track sky130_fd_sc_hd__buf_2

* strip loads, 64-unit cells about 15 fF, the rest 8 fF or less
xcload6 out6 vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcload7 out7 vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcload8 out8 vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcload5 out5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcload4 out4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcload3 out3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcload2 out2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcload1 out1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcload0 out0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcload9 out9 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

xbootstrap vin track out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 vdd vss kairn_bootstrap

* distance of out6 from the source, for the measure only
berror error 0 v=abs(v(out6) - v(source))

.control
set num_threads=1
save source track out6 error
tran 10p 34n
let half = v(track)[length(v(track)) - 1] / 2
meas tran opened when v(track)=half rise=1
meas tran settled when v(error)=3.516m fall=last
let settle = (settled - opened) * 1e9
if settle > 0
  echo "out6_settle_ns = $&settle"
end
.endc
.end
