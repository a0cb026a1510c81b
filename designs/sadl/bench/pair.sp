* pair cell: 20 uA tail from S, both gates at one level, drains held at VDD
.include bench.inc

* 0.8 V on the gates puts S near 0.45 V at every corner, room for a tail's V_DSAT,
* and leaves the pair over 0.6 V of V_DS
Xdut gate gate da db s 0 pair_dut
Vgate gate 0 0.8
Itail s 0 20u
Vda da 0 {vdd}
Vdb db 0 {vdd}

.control
set num_threads=1
op
let current_a = -i(Vda)
let current_b = -i(Vdb)
let imbalance_pct = (current_a - current_b) / ((current_a + current_b) / 2) * 100
let source_v = v(s)
print imbalance_pct source_v
.endc
.end
