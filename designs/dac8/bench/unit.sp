* dac8 unit cell and its switch at the full-scale output level
.include bench.inc

* cell, one LSB, load scaled so that one unit drops the full-scale voltage
Xunit s vbias vcas 0 dac8_unit
Xsw s swp swn outp outn 0 dac8_switch
Vbias vbias 0 {vbias}
Vcas vcas 0 {vcas}
Vswp swp 0 {vdd}
Vswn swn 0 0
Vlp vlp 0 {vdd}
Vln outn 0 {vdd}
Rload vlp outp {rfull}
* holds OUTP at its level while the cell is steered away
Ihold outp 0 0
* carries fs/2 into the control section, which does not expand parameters
Rfhalf fhalf 0 {fhalf}

* shadow devices at the cell's own terminal voltages, for V_DS - V_DSAT
Bsource_d sd1 0 V = v(xunit.mid)
XS1 sd1 vbias 0 0 sg13_lv_nmos w={w1} l={l1} ng=1 m=1
Bcascode_d sd2 0 V = v(s)
Bcascode_s ss2 0 V = v(xunit.mid)
XS2 sd2 vcas ss2 0 sg13_lv_nmos w={w2} l={l2} ng=1 m=1
Bswitch_d sd3 0 V = v(outp)
Bswitch_s ss3 0 V = v(s)
XS3 sd3 swp ss3 0 sg13_lv_nmos w={w3} l={l3} ng=1 m=1

.control
set num_threads=1
let vdd_level = @vlp[dc]
let rfull = @rload[resistance]
let fhalf = @rfhalf[resistance]
set vdds = "$&vdd_level"
set rfulls = "$&rfull"
set fhalfs = "$&fhalf"

* full-scale output level
op
let current = -i(Vlp)
let current_ua = current * 1e6
let v_ol = v(outp)
let s_level = v(s)
let x_level = v(xunit.mid)
let margin_source_mv = @n.xs1.nsg13_lv_nmos[vsat] * 1000
let margin_cascode_mv = @n.xs2.nsg13_lv_nmos[vsat] * 1000
let margin_switch_mv = @n.xs3.nsg13_lv_nmos[vsat] * 1000
print current_ua v_ol s_level x_level margin_source_mv margin_cascode_mv margin_switch_mv
set currents = "$&current"

* output resistance at the full-scale level, and the cell's admittance at fs/2
alter Vlp ac = 1
ac lin 3 1k $fhalfs
let y_on = -i(Vlp)
let z_load_on = 1 / y_on - $rfulls
let rout_mohm = mag(z_load_on[0]) / 1e6
print rout_mohm
let y_on_half = 1 / z_load_on[2]
let yr_on = real(y_on_half)
let yi_on = imag(y_on_half)
set yr_ons = "$&yr_on"
set yi_ons = "$&yi_on"

* the same with the cell steered to OUTN and OUTP held at its level
alter Vswp dc = 0
alter Vswn dc = $vdds
alter Ihold dc = $currents
ac lin 3 1k $fhalfs
let z_load_off = 1 / (-i(Vlp)) - $rfulls
let y_off_half = 1 / z_load_off[2]
let y_cell = $yr_ons + j($yi_ons) - y_off_half
let zhalf_kohm = 1 / mag(y_cell) / 1e3
print zhalf_kohm
alter Vlp ac = 0
alter Ihold dc = 0
alter Vswp dc = $vdds
alter Vswn dc = 0

* output at VDD
alter Rload = 1m
op
let top_current = -i(Vlp)
let top_current_ua = top_current * 1e6
let compression_pct = (1 - $currents / top_current) * 100
print top_current_ua compression_pct
.endc
.end
