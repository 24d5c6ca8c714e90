* delay_bias stand-in with a behavioural reference
.subckt delay_bias vdd vss trim0 trim1 trim2 trim3 trim4 iref ibias ptrim0 ptrim1 ptrim2 ptrim3 vc1 vc2 smp
+ start1 start2 out1 out2

* Set the core voltage and decode the trim bits
bsr sr vss v = {ref_core_mv} / 1000
bbit0 bit0 vss v = v(trim0, vss) > v(vdd, vss) / 2 ? 1 : 0
bbit1 bit1 vss v = v(trim1, vss) > v(vdd, vss) / 2 ? 1 : 0
bbit2 bit2 vss v = v(trim2, vss) > v(vdd, vss) / 2 ? 1 : 0
bbit3 bit3 vss v = v(trim3, vss) > v(vdd, vss) / 2 ? 1 : 0
bbit4 bit4 vss v = v(trim4, vss) > v(vdd, vss) / 2 ? 1 : 0

* Weigh the bits and add a jump from one code up
bcode code vss v = v(bit0) + 2 * v(bit1) + 4 * v(bit2) + 8 * v(bit3) + 16 * v(bit4)
bunits units vss v = {ref_base} + {ref_w0} * v(bit0) + {ref_w1} * v(bit1) + {ref_w2} * v(bit2)
+ + {ref_w3} * v(bit3) + {ref_w4} * v(bit4) + (v(code) > {ref_jump_code} - 0.5 ? {ref_jump} : 0)

* Scale with the supply about 3.30 V
bsupply supply vss v = 1 + {ref_slope} * (v(vdd, vss) - 3.3) + {ref_curve} * (v(vdd, vss) - 3.3) * (v(vdd, vss) - 3.3)
bout vdd iref i = {ref_lsb} * v(units) * v(supply)

* Load IBIAS like the distribution diode, 2 uA at about 1.13 V, and hold both outputs low
bdiode ibias vss i = 18.4u * pow(max(v(ibias, vss) - 0.8, 0), 2) + v(ibias, vss) / 10meg
bout1 out1 vss v = 0
bout2 out2 vss v = 0
.ends
