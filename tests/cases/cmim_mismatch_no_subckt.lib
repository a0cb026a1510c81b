* cap_cmim left out
