* delay_bias stand-in that starts a set time after VDD reaches 90 %
.subckt delay_bias vdd vss trim0 trim1 trim2 trim3 trim4 iref ibias ptrim0 ptrim1 ptrim2 ptrim3 vc1 vc2 smp
+ start1 start2 out1 out2

* Decode the trim code
bunits units vss v = 36 + (v(trim4, vss) > v(vdd, vss) / 2 ? 16 : 0) + (v(trim3, vss) > v(vdd, vss) / 2 ? 8 : 0)
+ + (v(trim2, vss) > v(vdd, vss) / 2 ? 4 : 0) + (v(trim1, vss) > v(vdd, vss) / 2 ? 2 : 0)
+ + (v(trim0, vss) > v(vdd, vss) / 2 ? 1 : 0)

* Count microseconds from the 90 % point
* It counts only once VDD is past 90 % before the window closes, then holds itself on.
bclock vss clock i = 1u * ((v(vdd, vss) > 0.9 * {vdd} - 1m && time < {start_window}) || v(clock, vss) > 0.01 ? 1 : 0)
cclock clock vss 1p
rclock clock vss 1e12

* Rise exponentially after the delay
bon on vss v = v(clock, vss) > {start_delay_us} ? 1 - exp(-(v(clock, vss) - {start_delay_us}) / {start_tau_us}) : 0
bsr sr vss v = {start_core_mv} / 1000 * v(on)
bout vdd iref i = 40n * v(units) * v(on)

* Load IBIAS like the distribution diode, 2 uA at about 1.13 V, and hold both outputs low
bdiode ibias vss i = 18.4u * pow(max(v(ibias, vss) - 0.8, 0), 2) + v(ibias, vss) / 10meg
bout1 out1 vss v = 0
bout2 out2 vss v = 0
.ends
