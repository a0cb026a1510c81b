* cmim_core left out
