* mirror_ncas ratio over Vout = 0.8 V to VDD - 0.3 V
vsup vdd 0 {vdd}
vss vss 0 0
iin vdd in 2.5u
vcas vcas 0 1.5
vout force 0 1.65
vmeas1 force out1 0
vmeas2 force out2 0
xdut in out1 out2 vcas vss mirror_ncas

.control
set num_threads=1
op
let top = v(vdd) - 0.3
dc vout 0.8 $&top 0.05
let error1 = abs(i(vmeas1) / 2.5e-6 - 1) * 100
let error2 = abs(i(vmeas2) / 2.5e-6 - 1) * 100
let worst1 = vecmax(error1)
let worst2 = vecmax(error2)
let ratio_err_pct = max(worst1, worst2)
print ratio_err_pct
.endc
.end
