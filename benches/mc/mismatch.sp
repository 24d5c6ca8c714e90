* primitive test cells under mismatch
vsup vdd 0 {vdd}
vss vss 0 0

* mirror_n4 at Vout = Vin
iin_n4 vdd in_n4 2.5u
eout_n4 force_n4 0 in_n4 0 1
vmeas_n4 force_n4 out_n4 0
xmirror_n4 in_n4 out_n4 vss mirror_n4

* mirror_ncas with both outputs at 1.65 V
iin_ncas vdd in_ncas 2.5u
vcas_ncas vcas_ncas 0 1.5
vout_ncas force_ncas 0 1.65
vmeas1_ncas force_ncas out1_ncas 0
vmeas2_ncas force_ncas out2_ncas 0
xmirror_ncas in_ncas out1_ncas out2_ncas vcas_ncas vss mirror_ncas

* mirror_pcas with its output at 1.65 V
iin_pcas in_pcas 0 4u
vcas_pcas vcas_pcas 0 {vdd - 1.9}
vout_pcas force_pcas 0 1.65
vmeas_pcas out_pcas force_pcas 0
xmirror_pcas in_pcas out_pcas vcas_pcas vdd mirror_pcas

* mirror_nlong with its output at 1.65 V
iin_nlong vdd in_nlong 0.6u
vcas_nlong vcas_nlong 0 1.5
vout_nlong force_nlong 0 1.65
vmeas_nlong force_nlong out_nlong 0
xmirror_nlong in_nlong out_nlong vcas_nlong vss mirror_nlong

* ccpair_n with both sides diode-connected at 5 uA
ia_cc vdd da_cc 5u
ib_cc vdd db_cc 5u
xccpair_n da_cc db_cc da_cc db_cc vss vss ccpair_n

.control
set num_threads=1
op
let mirror_n4_ratio = i(vmeas_n4) / (4 * 2.5e-6)
let mirror_ncas_ratio1 = i(vmeas1_ncas) / 2.5e-6
let mirror_ncas_ratio2 = i(vmeas2_ncas) / 2.5e-6
let mirror_pcas_ratio = i(vmeas_pcas) / 4e-6
let mirror_nlong_ratio = i(vmeas_nlong) / (2 * 0.6e-6)
let ccpair_n_offset_mv = (v(da_cc) - v(db_cc)) * 1000
print mirror_n4_ratio mirror_ncas_ratio1 mirror_ncas_ratio2 mirror_pcas_ratio mirror_nlong_ratio ccpair_n_offset_mv
.endc
.end
