* bwarray_p5 output current over the 32 trim codes at OUT = 1.5 V
vsup vdd 0 {vdd}
vss vss 0 0
iin in 0 1u
vout force 0 1.5
vmeas out force 0
vcode code 0 0
btrim0 trim0 0 v = v(vdd) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
btrim1 trim1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
btrim2 trim2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
btrim3 trim3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
btrim4 trim4 0 v = v(vdd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
xdut in out trim0 trim1 trim2 trim3 trim4 vdd vss bwarray_p5

.control
set num_threads=1
dc vcode 0 31 1
let current = i(vmeas)
let lsb = (current[31] - current[0]) / 31
let steps = current[1,31] - current[0,30]
let dnl_lsb = vecmax(abs(steps / lsb - 1))
let monotonic = vecmin(steps) gt 0
let i0_na = current[0] * 1e9
let i31_na = current[31] * 1e9
let vin = v(in)[0]
print dnl_lsb monotonic i0_na i31_na vin
.endc
.end
