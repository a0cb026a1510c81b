.LIB cap_typ
.param cap_cpara  = 1.0
.include capacitors_mod.lib
.ENDL cap_typ
