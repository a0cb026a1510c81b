* sadl_mirror: 10 uA into REF, OUT held at the reference's drain voltage
.include bench.inc

Xdut ref out 0 sadl_mirror
Iref 0 feed 10u
Vref feed ref 0
Ehold hold 0 ref 0 1
Vout hold out 0

.control
set num_threads=1
op
let ratio = i(Vout) / i(Vref)
let error_pct = (ratio / 4 - 1) * 100
print ratio error_pct
.endc
.end
