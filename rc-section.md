## Wiring resistance

Signoff simulates the block with capacitance only. `make rc-check` adds the wiring resistance, which CI does not
check, and runs the benches on both netlists. It reads `build/gds/delay_bias.gds`, so you run `make` first, and it
pins its runs to the cores in `RC_CORES` (4,5 unless you give others). It is not part of `make test`.

### Method

`benches/delay_bias/rcx.py` runs three extractions of the same GDS. `signoff extract` writes the capacitance-only
netlist that signoff signs off. Magic 8.3 then flattens the block and extracts it twice with
`benches/delay_bias/rcx.tcl`, each time with `extresist all`.

| netlist | resistance on | left out |
|---|---|---|
| signal | every net but VDD and VSS (`extresist ignore`) | VDD and VSS stay lumped |
| supply | VDD and VSS only (`extresist include`) | the n-well and p-well layers (`extresist skip`), so the device bodies sit on the port node |

Two steps make the networks usable.

- extresist meshes the long poly gates of the trim arrays finely, 22 208 resistors on AIN and 9 489 on TN. An iref
  run on that netlist had covered 0.7 us of its 134 us after 90 s. The check therefore eliminates every node that is
  neither a device terminal nor a named net (star-mesh elimination, exact at DC). The resistance between the kept
  nodes does not change. In the DC run with both sinks on, the full supply netlist (146 508 resistors, 6 min) and
  the reduced one (3 s) gave the same worst VSS drop within 0.3 nV, and the same VDD drop within the 1 uV that the
  full run printed.
- With `ext2spice extresist on`, Magic 8.3.629 keeps each extracted net's lumped capacitance on the net's node and
  adds more on the nodes of its network. That raised the block from 6.27 to 10.35 pF, X1 to VSS from 72.9 to
  107.6 fF and DONE1 from 45 to 77 fF, and in a first run it lengthened the delay at 2.5 V by 0.10 us. The networks
  therefore take their capacitors from the lumped netlist of the same Magic run. It equals the capacitance-only
  netlist (6.2697 pF), and the check fails if the two differ by more than 1 %.

The networks keep the schematic's port order and the top-level net names (SR, X1, X2 and the others that the benches
probe), so `iref.sp`, `vcdu.sp` and the calibration run on them unchanged. Nets inside a subcell keep Magic's names
(`delay_bias_trim_0.B4` where the capacitance-only netlist has `xtrim_b4`).

| network | net | extracted | reduced |
|---|---|---|---|
| signal | AIN | 22 208 | 3 658 |
| signal | TN | 9 489 | 757 |
| signal | NG | 2 226 | 121 |
| signal | VCN | 2 157 | 87 |
| signal | VCASP | 1 468 | 64 |
| signal | PG | 1 419 | 142 |
| signal | IBIAS | 691 | 27 |
| signal | DA | 250 | 6 |
| signal | SR | 203 | 37 |
| signal | 108 other nets | 1 416 | 631 |
| signal | total | 41 527 | 5 530 |
| supply | VSS | 81 532 | 5 112 |
| supply | VDD | 64 976 | 4 133 |

### Comparison at tt_3v30

The table comes from `make rc-check` on the layout of the first placement. iref and vcdu run with their decks, and cal
runs the calibration of the first mismatch sample (seed 1, the seed of signoff's tt_3v30_sample_1), each with one
ngspice thread. The difference is RC minus C only.

| figure | C only | RC | RC - C |
|---|---|---|---|
| iref.iref_ua | 2.02063 | 2.01332 | -0.00731 |
| iref.code | 12 | 12 | 0 |
| iref.core_mv | 84.4401 | 84.3172 | -0.123 |
| vcdu.lin_err_pct_fs | 0.109826 | 0.122249 | +0.0124 |
| vcdu.gain_us_per_v, unit 1 | 0.46219 | 0.463877 | +0.00169 |
| vcdu.gain_us_per_v, unit 2 | 0.462162 | 0.463718 | +0.00156 |
| vcdu.gain_match_pct | 0.00611 | 0.0342 | +0.0281 |
| vcdu.idd_avg_ua | 11.9136 | 11.8683 | -0.0453 |
| vcdu.crosstalk_pct_fs | 0.241926 | 0.241876 | -0.00005 |
| vcdu.hold_err_mv | 18.6365 | 18.6267 | -0.0098 |
| vcdu.delay_2v5_us | 0.827203 | 0.829786 | +0.00258 |
| cal.code | 6 | 6 | 0 |
| cal.offset_untrimmed_lsb | -2.11175 | -2.11548 | -0.0037 |
| cal.residual_lsb | 0.441565 | 0.465801 | +0.0242 |
| cal.lsb_ns | 4.08478 | 4.08584 | +0.0011 |

The wiring lowers Iref by 0.36 % and leaves the searched code at 12. The gains rise by 0.37 and 0.34 %, because
the sinks are copies of Iref and discharge X more slowly. Every figure stays inside the limit of its row, and the
calibration keeps pcode 6. The core resistor's own wiring does not explain the Iref shift. SR adds
26.7 Ohm between the eight M2 sources and the resistor's head (from the reduced network), which would lower the core
current by 0.03 % in weak inversion (26.7 Ohm against 89.2 kOhm) and 0.06 % in strong inversion. Where the rest of
the shift comes from was not traced.

### Supply drop

Two DC operating points at tt_3v30 run on the supply netlist, with trim code 12, pcode 8, Vc = 2.5 V and SMP low.
START low leaves the units idle, and START high sends both sinks on. The drop is the largest difference between the
VDD or VSS port and any device terminal on that supply.

| state | supply current | VDD | VSS |
|---|---|---|---|
| idle | 11.680 uA | -134.6 uV | +157.8 uV |
| both sinks on | 11.679 uA | -262.9 uV | +157.8 uV |

The worst VDD terminal with both sinks on is the drain of unit 1's steering switch on DONE1, which takes the sink
current once the detector has switched. The reduced network puts 106.8 Ohm between the VDD port and that terminal,
and the drop needs 262.9 uV / 106.8 Ohm = 2.46 uA through it. The delay gives about the same sink current,
(1.0 pF + 0.11 pF on X1) / 0.462 us/V = 2.40 uA. Idle, the sink current divides between two of the three steering
switches, and the drop is about half. The worst VSS terminal is the same in both states, because the VSS currents
do not change with START.

### Run time

`make rc-check` took 4 min 36 s on two cores (9 min 3 s of CPU), pinned with `taskset -c 4,5` while other runs,
among them a signoff run, shared the machine. The supply extraction took 138 s and the signal extraction 30 s. vcdu
took 201 s on RC against 68 s on C only, cal 39 s against 17 s and iref 22 s against 9 s. Two earlier runs of the
flow gave the same table, in 4 min 53 s and 5 min 48 s.
