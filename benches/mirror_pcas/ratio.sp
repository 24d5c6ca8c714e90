* mirror_pcas ratio over Vout = 0.3 V to VDD - 0.8 V
vsup vdd 0 {vdd}
iin in 0 4u
vcas vcas 0 {vdd - 1.9}
vout force 0 1.65
vmeas out force 0
xdut in out vcas vdd mirror_pcas

.control
set num_threads=1
op
let top = v(vdd) - 0.8
dc vout 0.3 $&top 0.05
let error = abs(i(vmeas) / 4e-6 - 1) * 100
let ratio_err_pct = vecmax(error)
print ratio_err_pct
.endc
.end
