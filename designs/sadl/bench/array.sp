* sadl_array: every member of the 4 x 4 demo array held at the full-scale S level of the unit
.include bench.inc

Xarray oa ob oc od vbias vcas 0 sadl_array
Vbias vbias 0 {vbias}
Vcas vcas 0 {vcas}
Voa oa 0 {vs}
Vob ob 0 {vs}
Voc oc 0 {vs}
Vod od 0 {vs}

.control
set num_threads=1
op
let oa_ua = -i(Voa) * 1e6
let ob_ua = -i(Vob) * 1e6
let oc_ua = -i(Voc) * 1e6
let od_ua = -i(Vod) * 1e6
print oa_ua ob_ua oc_ua od_ua
.endc
.end
