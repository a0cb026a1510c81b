* dac8 unit probe for the hand calculation
.include corner.inc
.include ../netlist/dac8_unit.spice
.include ../netlist/dac8_switch.spice

* source and cascode sizes alone, drains at 0.5 V
XS ds g 0 0 sg13_lv_nmos w=1.4u l=2u ng=1 m=1
Vds ds 0 0.5
XC dc g 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Vdc dc 0 0.5
Vg g 0 0.5

* unit with its drain swept
Xunit d vbias vcas 0 dac8_unit
Vb vbias 0 0.524
Vc vcas 0 1.0
Vd d 0 dc 0.8 ac 1

* switch half fully on at 1.08 V, one LSB through it
Xsw 0 on 0 o 0 0 dac8_switch
Vsw on 0 1.08
Is 0 o 10u

.control
set num_threads=1
op
let vds_switch = v(o)
let rds_switch = 1 / @n.xsw.xm1.nsg13_lv_nmos[gds]
print vds_switch rds_switch

dc Vg 0.2 1.0 1m
let is = -i(Vds)
let ic = -i(Vdc)
let gmis = deriv(is) / is
let gmic = deriv(ic) / ic
meas dc vgs_source when is=10u
meas dc gm_over_i_source find gmis when is=10u
meas dc vgs_cascode when ic=10u
meas dc gm_over_i_cascode find gmic when ic=10u

alter Vb dc = vgs_source
dc Vd 0 1.08 1m
let id = -i(Vd)
let rout = 1 / deriv(id)
meas dc unit_current find id at=0.8
meas dc rout_unit find rout at=0.8
meas dc v_mid find v(xunit.mid) at=0.8
let limit = unit_current * 0.99
meas dc d_compliance when id=limit rise=1

* small-signal output resistance at the same point
alter Vd dc = 0.8
ac lin 1 1k 1k
let rout_ac = 1 / mag(i(Vd))
print rout_ac
.endc
.end
