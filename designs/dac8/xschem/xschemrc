# The machine's environment sets PDK to sky130A, and the kit's rc builds its library and
# model paths from PDK, so it is set here first.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
