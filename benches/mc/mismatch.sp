* primitive test cells under mismatch
vsup vdd 0 {vdd}
vss vss 0 0

* mirror_n4 at Vout = Vin
iin_n4 vdd in_n4 2.5u
eout_n4 force_n4 0 in_n4 0 1
vmeas_n4 force_n4 out_n4 0
xmirror_n4 in_n4 out_n4 vss mirror_n4

.control
op
let mirror_n4_ratio = i(vmeas_n4) / (4 * 2.5e-6)
print mirror_n4_ratio
.endc
.end
