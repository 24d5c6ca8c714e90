* primitive test cells under mismatch
* At the default gmin of 1e-12 the extracted mirror_ncas fell back to gmin stepping at every point of the
* code sweep below, 40 s a sample; at 1e-15 each point converges from the last, with the same figures
.option gmin=1e-15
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

* bwarray_p5 at OUT = 1.5 V, swept over the 32 codes, the other cells read at the first point
iin_bw in_bw 0 1u
vout_bw force_bw 0 1.5
vmeas_bw out_bw force_bw 0
vcode_bw code_bw 0 0
btrim0_bw trim0_bw 0 v = v(vdd) * (floor((v(code_bw) + 0.5) / 1) - 2 * floor((v(code_bw) + 0.5) / 2))
btrim1_bw trim1_bw 0 v = v(vdd) * (floor((v(code_bw) + 0.5) / 2) - 2 * floor((v(code_bw) + 0.5) / 4))
btrim2_bw trim2_bw 0 v = v(vdd) * (floor((v(code_bw) + 0.5) / 4) - 2 * floor((v(code_bw) + 0.5) / 8))
btrim3_bw trim3_bw 0 v = v(vdd) * (floor((v(code_bw) + 0.5) / 8) - 2 * floor((v(code_bw) + 0.5) / 16))
btrim4_bw trim4_bw 0 v = v(vdd) * (floor((v(code_bw) + 0.5) / 16) - 2 * floor((v(code_bw) + 0.5) / 32))
xbwarray_p5 in_bw out_bw trim0_bw trim1_bw trim2_bw trim3_bw trim4_bw vdd vss bwarray_p5

* resarray_x8 at 10 uA from A to B
iab_rx8 vdd a_rx8 10u
vb_rx8 b_rx8 0 0
xresarray_x8 a_rx8 mid_rx8 b_rx8 vss resarray_x8

.control
set num_threads=1
dc vcode_bw 0 31 1
let current = i(vmeas_bw)
let lsb = (current[31] - current[0]) / 31
let steps = current[1,31] - current[0,30]
let bwarray_p5_dnl_lsb = vecmax(abs(steps / lsb - 1))
let mirror_n4_ratio = i(vmeas_n4)[0] / (4 * 2.5e-6)
let mirror_ncas_ratio1 = i(vmeas1_ncas)[0] / 2.5e-6
let mirror_ncas_ratio2 = i(vmeas2_ncas)[0] / 2.5e-6
let mirror_pcas_ratio = i(vmeas_pcas)[0] / 4e-6
let mirror_nlong_ratio = i(vmeas_nlong)[0] / (2 * 0.6e-6)
let ccpair_n_offset_mv = (v(da_cc)[0] - v(db_cc)[0]) * 1000
let resarray_x8_half_ratio = (v(a_rx8)[0] - v(mid_rx8)[0]) / (v(mid_rx8)[0] - v(b_rx8)[0])
print mirror_n4_ratio mirror_ncas_ratio1 mirror_ncas_ratio2 mirror_pcas_ratio mirror_nlong_ratio ccpair_n_offset_mv
print bwarray_p5_dnl_lsb resarray_x8_half_ratio
.endc
.end
