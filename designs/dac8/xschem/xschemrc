# The shell may export PDK for another kit (sky130A on the shared machines)
# and the kit rc builds its library and model paths from it, so pin it here.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
